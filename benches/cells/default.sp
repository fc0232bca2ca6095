Default state of the level shifters while VDDL is below its valid level

.include corner.sp

* The cell (VBAT and VDDH) comes up over 10 us while VDDL stays at 0 V. VDDG is taken as
* precharged to VDDH, so the M1 and MS shifters hold a latch of their own.
vddh vddh 0 pwl(0 0 10u 4.2)
vvbat vbat 0 pwl(0 0 10u 4.2)
vddl vddl 0 0
vvout1 vout1 0 0
vvin vin 0 1.0

* commands low; EN_PW follows VDDL, as a controller in reset holds MPW on
ven en 0 0
ven_pw en_pw 0 pwl(0 0 1 0)

xdetect vddl vlow vddh 0 vddl_low_detect

xdrv_mls en g_mls vddl 0 driver_mls
xmls vin g_mls 0 0 switch_n5_nf162_w10_l0p5
xls_m1 en o_m1 ob_m1 vlow 0 vddl vddh 0 level_shifter
xdrv_m1 ob_m1 g_m1 vddh 0 driver_m1
xls_ms en o_ms ob_ms vlow 0 vddl vddh 0 level_shifter
xdrv_ms ob_ms g_ms vddh 0 driver_ms
xm1 vin g_m1 vout1 sel g_ms 0 vbat 0 isolated_n5_nf106_w10_l0p5_sel
xls_mb en o_mb ob_mb vlow 0 vddl vddh 0 level_shifter
xdrv_mb ob_mb g_mb vddh 0 driver_mb
xmb vin g_mb vbat vbat switch_p5_nf66_w10_l0p5
xls_md en o_md ob_md vlow 0 vddl vddh 0 level_shifter
xdrv_md ob_md g_md vddh 0 driver_md
xmd vin g_md vin 0 switch_n5_nf2_w5_l0p5
xls_mpw en_pw o_mpw ob_mpw 0 vlow vddl vddh 0 level_shifter
xdrv_mpw ob_mpw g_mpw vddh 0 driver_mpw
xmpw 0 g_mpw 0 0 switch_n5_nf4_w5_l0p5
xls_mcl en o_mcl ob_mcl vlow 0 vddl vddh 0 level_shifter
xdrv_mcl ob_mcl g_mcl vddh 0 driver_mcl
xmcl vin g_mcl 0 0 switch_n5_nf4_w5_l0p5

.control
save v(vddh) v(vddl) v(vlow) v(g_mls) v(g_m1) v(g_ms) v(g_mb) v(g_md) v(g_mpw) v(g_mcl) i(vddh)
* VDDL held at 0 V while the cell comes up: the n gates over the whole run, MB's once the cell
* is past about 1.7 V (at 4 us), MPW's and the current at the end
tran 20n 30u
let mb_drop = v(vddh) - v(g_mb)
let mpw_drop = v(vddh) - v(g_mpw)
meas tran m_mls max v(g_mls)
meas tran m_m1 max v(g_m1)
meas tran m_ms max v(g_ms)
meas tran m_md max v(g_md)
meas tran m_mcl max v(g_mcl)
meas tran m_mb max mb_drop from=4u to=30u
meas tran m_mpw max mpw_drop from=20u to=30u
meas tran m_i avg i(vddh) from=25u to=30u
let held_mls_v = m_mls
let held_m1_v = m_m1
let held_ms_v = m_ms
let held_md_v = m_md
let held_mcl_v = m_mcl
let held_mb_drop_v = m_mb
let held_mpw_drop_v = m_mpw
let held_iddh_ua = -1e6 * m_i
echo "held_mls_v = $&held_mls_v"
echo "held_m1_v = $&held_m1_v"
echo "held_ms_v = $&held_ms_v"
echo "held_md_v = $&held_md_v"
echo "held_mcl_v = $&held_mcl_v"
echo "held_mb_drop_v = $&held_mb_drop_v"
echo "held_mpw_drop_v = $&held_mpw_drop_v"
echo "held_iddh_ua = $&held_iddh_ua"

* VDDL ramped from 0 to 1.8 V over 10 us with the cell up
alter @vddh[pwl] = [ 0 4.2 1 4.2 ]
alter @vvbat[pwl] = [ 0 4.2 1 4.2 ]
alter @vddl[pwl] = [ 0 0 5u 0 15u 1.8 ]
alter @ven_pw[pwl] = [ 0 0 5u 0 15u 1.8 ]
tran 20n 30u
let mb_drop = v(vddh) - v(g_mb)
let mpw_drop = v(vddh) - v(g_mpw)
meas tran m_mls max v(g_mls)
meas tran m_m1 max v(g_m1)
meas tran m_ms max v(g_ms)
meas tran m_md max v(g_md)
meas tran m_mcl max v(g_mcl)
meas tran m_mb max mb_drop
meas tran m_mpw max mpw_drop
meas tran m_i avg i(vddh) from=25u to=30u
meas tran m_rel find v(vddl) when v(vlow)=2.1 fall=1
let ramp_mls_v = m_mls
let ramp_m1_v = m_m1
let ramp_ms_v = m_ms
let ramp_md_v = m_md
let ramp_mcl_v = m_mcl
let ramp_mb_drop_v = m_mb
let ramp_mpw_drop_v = m_mpw
let ramp_iddh_ua = -1e6 * m_i
let release_vddl_v = m_rel
echo "ramp_mls_v = $&ramp_mls_v"
echo "ramp_m1_v = $&ramp_m1_v"
echo "ramp_ms_v = $&ramp_ms_v"
echo "ramp_md_v = $&ramp_md_v"
echo "ramp_mcl_v = $&ramp_mcl_v"
echo "ramp_mb_drop_v = $&ramp_mb_drop_v"
echo "ramp_mpw_drop_v = $&ramp_mpw_drop_v"
echo "ramp_iddh_ua = $&ramp_iddh_ua"
echo "release_vddl_v = $&release_vddl_v"

* the same with the cell at 3.0 V; MB's gate once the cell is past about 1.7 V (at 5.7 us)
alter @vddh[pwl] = [ 0 0 10u 3.0 ]
alter @vvbat[pwl] = [ 0 0 10u 3.0 ]
alter @vddl[pwl] = [ 0 0 1 0 ]
alter @ven_pw[pwl] = [ 0 0 1 0 ]
tran 20n 30u
let mb_drop = v(vddh) - v(g_mb)
let mpw_drop = v(vddh) - v(g_mpw)
meas tran m_mls max v(g_mls)
meas tran m_m1 max v(g_m1)
meas tran m_ms max v(g_ms)
meas tran m_md max v(g_md)
meas tran m_mcl max v(g_mcl)
meas tran m_mb max mb_drop from=5.7u to=30u
meas tran m_mpw max mpw_drop from=20u to=30u
meas tran m_i avg i(vddh) from=25u to=30u
let held_mls_vbat3_v = m_mls
let held_m1_vbat3_v = m_m1
let held_ms_vbat3_v = m_ms
let held_md_vbat3_v = m_md
let held_mcl_vbat3_v = m_mcl
let held_mb_drop_vbat3_v = m_mb
let held_mpw_drop_vbat3_v = m_mpw
let held_iddh_vbat3_ua = -1e6 * m_i
echo "held_mls_vbat3_v = $&held_mls_vbat3_v"
echo "held_m1_vbat3_v = $&held_m1_vbat3_v"
echo "held_ms_vbat3_v = $&held_ms_vbat3_v"
echo "held_md_vbat3_v = $&held_md_vbat3_v"
echo "held_mcl_vbat3_v = $&held_mcl_vbat3_v"
echo "held_mb_drop_vbat3_v = $&held_mb_drop_vbat3_v"
echo "held_mpw_drop_vbat3_v = $&held_mpw_drop_vbat3_v"
echo "held_iddh_vbat3_ua = $&held_iddh_vbat3_ua"

* VDDL ramped from 0 to 1.8 V over 10 us with the cell up
alter @vddh[pwl] = [ 0 3.0 1 3.0 ]
alter @vvbat[pwl] = [ 0 3.0 1 3.0 ]
alter @vddl[pwl] = [ 0 0 5u 0 15u 1.8 ]
alter @ven_pw[pwl] = [ 0 0 5u 0 15u 1.8 ]
tran 20n 30u
let mb_drop = v(vddh) - v(g_mb)
let mpw_drop = v(vddh) - v(g_mpw)
meas tran m_mls max v(g_mls)
meas tran m_m1 max v(g_m1)
meas tran m_ms max v(g_ms)
meas tran m_md max v(g_md)
meas tran m_mcl max v(g_mcl)
meas tran m_mb max mb_drop
meas tran m_mpw max mpw_drop
meas tran m_i avg i(vddh) from=25u to=30u
meas tran m_rel find v(vddl) when v(vlow)=1.5 fall=1
let ramp_mls_vbat3_v = m_mls
let ramp_m1_vbat3_v = m_m1
let ramp_ms_vbat3_v = m_ms
let ramp_md_vbat3_v = m_md
let ramp_mcl_vbat3_v = m_mcl
let ramp_mb_drop_vbat3_v = m_mb
let ramp_mpw_drop_vbat3_v = m_mpw
let ramp_iddh_vbat3_ua = -1e6 * m_i
let release_vddl_vbat3_v = m_rel
echo "ramp_mls_vbat3_v = $&ramp_mls_vbat3_v"
echo "ramp_m1_vbat3_v = $&ramp_m1_vbat3_v"
echo "ramp_ms_vbat3_v = $&ramp_ms_vbat3_v"
echo "ramp_md_vbat3_v = $&ramp_md_vbat3_v"
echo "ramp_mcl_vbat3_v = $&ramp_mcl_vbat3_v"
echo "ramp_mb_drop_vbat3_v = $&ramp_mb_drop_vbat3_v"
echo "ramp_mpw_drop_vbat3_v = $&ramp_mpw_drop_vbat3_v"
echo "ramp_iddh_vbat3_ua = $&ramp_iddh_vbat3_ua"
echo "release_vddl_vbat3_v = $&release_vddl_vbat3_v"
.endc

.end
