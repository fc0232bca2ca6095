Current mirror ratio error, 10 uA into one input unit, output at V_DS(in) and 0.5 V above and below

* one mirror per output condition, each output held by a follower of its own input
iin_eq 0 in_eq 10u
xeq in_eq out_eq 0 0 current_mirror_n_1to4_nf2_w2_l16
eeq set_eq 0 in_eq 0 1
vmeter_eq set_eq out_eq 0

iin_up 0 in_up 10u
xup in_up out_up 0 0 current_mirror_n_1to4_nf2_w2_l16
eup follow_up 0 in_up 0 1
vstep_up set_up follow_up 0.5
vmeter_up set_up out_up 0

iin_dn 0 in_dn 10u
xdn in_dn out_dn 0 0 current_mirror_n_1to4_nf2_w2_l16
edn follow_dn 0 in_dn 0 1
vstep_dn follow_dn set_dn 0.5
vmeter_dn set_dn out_dn 0

.control
op
let err_eq = (i(vmeter_eq) / 40e-6 - 1) * 100
let err_up = (i(vmeter_up) / 40e-6 - 1) * 100
let err_dn = (i(vmeter_dn) / 40e-6 - 1) * 100
let vgs_in = v(in_eq)
echo "mirror_err_eq_pct = $&err_eq"
echo "mirror_err_up_pct = $&err_up"
echo "mirror_err_dn_pct = $&err_dn"
echo "mirror_vgs_v = $&vgs_in"
.endc

.end
