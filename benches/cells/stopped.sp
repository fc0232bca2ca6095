The stage netlist stopped while VDDL is below its valid level: every switch's default and the draw from the cell

.include corner.sp

* The cell (VBAT and VDDH) comes up over 10 us with VDDL and VOUT1 at 0 V and VIN held at 1.0 V
* behind the inductor. Every source is metered by itself.
vvbat vbat 0 pwl(0 0 10u 4.2)
vddh vddh 0 pwl(0 0 10u 4.2)
vddl vddl 0 0
vvout1 vout1 0 0
vvin vin 0 1.0
l1 vin lx 47u
rl lx vx 5.6

* commands low; EN_PW follows VDDL, as a controller in reset holds MPW on
ven en 0 0
ven_pw en_pw 0 pwl(0 0 1 0)

xstage vx vin vout1 vbat vddl vddh 0 en en en en en_pw en en en vddg
+ sns_ls sns_1 sns_b sido_stage

* MD's damper loop has a second DC solution (see pwell.sp). The guess does not always keep
* Newton off it, so the dip case bounds the inductor's current at its operating point.
.nodeset v(xstage.mds)=1.0

.control
save v(vddh) v(vddl) v(vx) v(xstage.g_ls) v(xstage.g_1) v(xstage.g_b) v(xstage.g_d)
+ v(xstage.xpw.gms) v(xstage.xpw.gpw) v(xstage.xcl.gcl) v(xstage.vlow)
+ i(vvbat) i(vddh) i(l1)

* Cell ramped with VDDL at 0 V: the n gates over the whole run, MB's once the cell is past
* about 1.7 V (at 4 us), MPW's and the currents once everything has settled. MCL's gate is the
* coarse threshold's, which has no headroom while the cell is near 1 V and may pulse on there,
* so it is held from the cell's 3.0 V (at 7.2 us) and its peak over the ramp is printed.
tran 20n 30u
let mb_drop = v(vddh) - v(xstage.g_b)
let mpw_drop = v(vddh) - v(xstage.xpw.gpw)
meas tran m_mls max v(xstage.g_ls)
meas tran m_m1 max v(xstage.g_1)
meas tran m_ms max v(xstage.xpw.gms)
meas tran m_md max v(xstage.g_d)
meas tran m_mcl max v(xstage.xcl.gcl) from=7.2u to=30u
meas tran m_mcl_ramp max v(xstage.xcl.gcl)
meas tran m_mb max mb_drop from=4u to=30u
meas tran m_mpw max mpw_drop from=20u to=30u
meas tran m_ibat avg i(vvbat) from=25u to=30u
meas tran m_iddh avg i(vddh) from=25u to=30u
let held_mls_v = m_mls
let held_m1_v = m_m1
let held_ms_v = m_ms
let held_md_v = m_md
let held_mcl_v = m_mcl
let ramp_mcl_peak_v = m_mcl_ramp
let held_mb_drop_v = m_mb
let held_mpw_drop_v = m_mpw
let held_ibat_ua = -1e6 * m_ibat
let held_iddh_ua = -1e6 * m_iddh
echo "held_mls_v = $&held_mls_v"
echo "held_m1_v = $&held_m1_v"
echo "held_ms_v = $&held_ms_v"
echo "held_md_v = $&held_md_v"
echo "held_mcl_v = $&held_mcl_v"
echo "ramp_mcl_peak_v = $&ramp_mcl_peak_v"
echo "held_mb_drop_v = $&held_mb_drop_v"
echo "held_mpw_drop_v = $&held_mpw_drop_v"
echo "held_ibat_ua = $&held_ibat_ua"
echo "held_iddh_ua = $&held_iddh_ua"

* the same with the cell at 3.0 V; MB's gate once the cell is past about 1.7 V (at 5.7 us),
* MCL's once it is at 3.0 V
alter @vvbat[pwl] = [ 0 0 10u 3.0 ]
alter @vddh[pwl] = [ 0 0 10u 3.0 ]
tran 20n 30u
let mb_drop = v(vddh) - v(xstage.g_b)
let mpw_drop = v(vddh) - v(xstage.xpw.gpw)
meas tran m_mls max v(xstage.g_ls)
meas tran m_m1 max v(xstage.g_1)
meas tran m_ms max v(xstage.xpw.gms)
meas tran m_md max v(xstage.g_d)
meas tran m_mcl max v(xstage.xcl.gcl) from=10u to=30u
meas tran m_mb max mb_drop from=5.7u to=30u
meas tran m_mpw max mpw_drop from=20u to=30u
meas tran m_ibat avg i(vvbat) from=25u to=30u
meas tran m_iddh avg i(vddh) from=25u to=30u
let held_mls_vbat3_v = m_mls
let held_m1_vbat3_v = m_m1
let held_ms_vbat3_v = m_ms
let held_md_vbat3_v = m_md
let held_mcl_vbat3_v = m_mcl
let held_mb_drop_vbat3_v = m_mb
let held_mpw_drop_vbat3_v = m_mpw
let held_ibat_vbat3_ua = -1e6 * m_ibat
let held_iddh_vbat3_ua = -1e6 * m_iddh
echo "held_mls_vbat3_v = $&held_mls_vbat3_v"
echo "held_m1_vbat3_v = $&held_m1_vbat3_v"
echo "held_ms_vbat3_v = $&held_ms_vbat3_v"
echo "held_md_vbat3_v = $&held_md_vbat3_v"
echo "held_mcl_vbat3_v = $&held_mcl_vbat3_v"
echo "held_mb_drop_vbat3_v = $&held_mb_drop_vbat3_v"
echo "held_mpw_drop_vbat3_v = $&held_mpw_drop_vbat3_v"
echo "held_ibat_vbat3_ua = $&held_ibat_vbat3_ua"
echo "held_iddh_vbat3_ua = $&held_iddh_vbat3_ua"

* VDDL drops from 1.8 V to 0 V for 10 us and comes back with the cell up at 4.2 V. This run
* starts from an operating point with every latch set by its input, so the inductor's current
* at the start bounds a false one.
alter @vvbat[pwl] = [ 0 4.2 1 4.2 ]
alter @vddh[pwl] = [ 0 4.2 1 4.2 ]
alter @vddl[pwl] = [ 0 1.8 5u 1.8 6u 0 16u 0 17u 1.8 ]
alter @ven_pw[pwl] = [ 0 1.8 5u 1.8 6u 0 16u 0 17u 1.8 ]
tran 20n 30u
let mb_drop = v(vddh) - v(xstage.g_b)
meas tran m_il find i(l1) at=0
meas tran m_mb max mb_drop
meas tran m_ibat avg i(vvbat) from=5u to=20u
let dip_il_start_ma = 1e3 * m_il
let dip_mb_drop_v = m_mb
let dip_ibat_ua = -1e6 * m_ibat
echo "dip_il_start_ma = $&dip_il_start_ma"
echo "dip_mb_drop_v = $&dip_mb_drop_v"
echo "dip_ibat_ua = $&dip_ibat_ua"
.endc

.end
