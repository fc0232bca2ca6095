Matched pair input offset: gate difference at equal drain current

* n pair, each side diode-connected on its own 10 uA source
xpn dn1 dn2 dn1 dn2 0 0 matched_pair_n_nf8_w4_l1
in1 0 dn1 10u
in2 0 dn2 10u

* p pair from 1.8 V, each side sinking 10 uA
xpp dp1 dp2 dp1 dp2 vp vp matched_pair_p_nf8_w4_l1
vp vp 0 1.8
ip1 dp1 0 10u
ip2 dp2 0 10u

.control
op
let offset_n = 1000 * (v(dn1) - v(dn2))
let offset_p = 1000 * (v(dp1) - v(dp2))
echo "offset_n_mv = $&offset_n"
echo "offset_p_mv = $&offset_p"
.endc

.end
