Turn-on window of M1 and MB after MLS releases VX, with the inductor at i_pk

.include corner.sp

.param v0=0.05

* supplies; VDDH is the cell and VBAT
vddl vddl 0 1.8
vddg vddg 0 3.6
vddh vddh 0 4.0
vvout1 vout1 0 1.8

* The source starts at the voltage that holds i_pk through the inductor and MLS,
* then steps to VIN, so the run starts at the end of an energize phase.
vvin vin 0 pwl(0 {v0} 1n 1.0)
l1 vin lx 47u
rl lx vx 5.6

* commands: MLS releases at 5 ns; MPW lets go of the p-well 3 ns before, MS closes at the release
ven_ls en_ls 0 pwl(0 1.8 5n 1.8 5.1n 0)
ven_1 en_1 0 1.8
ven_b en_b 0 0
ven_pw en_pw 0 pwl(0 1.8 2n 1.8 2.1n 0)
ven_s en_s 0 pwl(0 0 5n 0 5.1n 1.8)
ven_d en_d 0 0

xdetect vddl vlow vddh 0 vddl_low_detect
xdelay en_ls en_1 en_b on_1 on_b vddl 0 turn_on_delay

* MLS
xdrv_mls en_ls g_mls vddl 0 driver_mls
xmls vx g_mls 0 0 switch_n5_nf162_w10_l0p5

* M1 with its selector and MS, and MPW on the p-well
xls_m1 on_1 o_m1 ob_m1 vlow 0 vddl vddg 0 level_shifter
xdrv_m1 ob_m1 g_m1 vddg 0 driver_m1
xls_ms en_s o_ms ob_ms vlow 0 vddl vddg 0 level_shifter
xdrv_ms ob_ms g_ms vddg 0 driver_ms
xm1 vx g_m1 vout1 sel g_ms pw vddh 0 isolated_n5_nf106_w10_l0p5_sel
xls_mpw en_pw o_mpw ob_mpw 0 vlow vddl vddh 0 level_shifter
xdrv_mpw ob_mpw g_mpw vddh 0 driver_mpw
xmpw pw g_mpw 0 0 switch_n5_nf4_w5_l0p5

* MB
xls_mb on_b o_mb ob_mb vlow 0 vddl vddh 0 level_shifter
xdrv_mb ob_mb g_mb vddh 0 driver_mb
xmb vx g_mb vddh vddh switch_p5_nf66_w10_l0p5

* MD, held off
xls_md en_d o_md ob_md vlow 0 vddl vddh 0 level_shifter
xdrv_md ob_md g_md vddh 0 driver_md
xmd vx g_md mds 0 switch_n5_nf2_w5_l0p5
xrd mds vin 0 resistor_string_n1_w2p85_l1p5

.control
* source step that holds i_pk (6.6588 mA, make sizing) at the start
op
let v0_set = 6.6588e-3 * v(vin) / i(l1)
alterparam v0 = $&v0_set
reset
save v(vx) v(g_mls) v(g_m1) v(g_mb) v(en_ls) v(on_1) v(on_b) i(l1)

* VOUT1 packet at VBAT 4.0 V
tran 10p 20n
meas tran m_rel when v(g_mls)=0.9 fall=1
meas tran m_il find i(l1) when v(g_mls)=0.9 fall=1
meas tran m_on when v(g_m1)=1.8 rise=1
meas tran m_vx find v(vx) when v(g_m1)=1.8 rise=1
meas tran m_vg find v(g_mls) when v(g_m1)=1.8 rise=1
meas tran m_peak max v(vx) from=5n to=20n
meas tran m_tod trig v(en_ls) val=0.9 fall=1 targ v(on_1) val=0.9 rise=1
let il_release_ma = 1e3 * m_il
let vx_on_m1_v = m_vx
let dead_m1_ns = 1e9 * (m_on - m_rel)
let vg_mls_at_m1_v = m_vg
let vx_peak_m1_v = m_peak
let tod_m1_ns = 1e9 * m_tod
echo "il_release_ma = $&il_release_ma"
echo "vx_on_m1_v = $&vx_on_m1_v"
echo "dead_m1_ns = $&dead_m1_ns"
echo "vg_mls_at_m1_v = $&vg_mls_at_m1_v"
echo "vx_peak_m1_v = $&vx_peak_m1_v"
echo "tod_m1_ns = $&tod_m1_ns"

* VBAT packet at VBAT 4.0 V: the p-well stays held, MS open
alter ven_1 dc=0
alter ven_b dc=1.8
alter @ven_pw[pwl] = [ 0 1.8 20n 1.8 ]
alter @ven_s[pwl] = [ 0 0 20n 0 ]
tran 10p 20n
meas tran m_rel when v(g_mls)=0.9 fall=1
meas tran m_on when v(g_mb)=2.0 fall=1
meas tran m_vx find v(vx) when v(g_mb)=2.0 fall=1
meas tran m_vg find v(g_mls) when v(g_mb)=2.0 fall=1
meas tran m_peak max v(vx) from=5n to=20n
meas tran m_tod trig v(en_ls) val=0.9 fall=1 targ v(on_b) val=0.9 rise=1
let vx_on_mb_v = m_vx
let dead_mb_ns = 1e9 * (m_on - m_rel)
let vg_mls_at_mb_v = m_vg
let vx_peak_mb_v = m_peak
let tod_mb_ns = 1e9 * m_tod
echo "vx_on_mb_v = $&vx_on_mb_v"
echo "dead_mb_ns = $&dead_mb_ns"
echo "vg_mls_at_mb_v = $&vg_mls_at_mb_v"
echo "vx_peak_mb_v = $&vx_peak_mb_v"
echo "tod_mb_ns = $&tod_mb_ns"

* VBAT packet at VBAT 3.0 V
alter vddh dc=3.0
tran 10p 20n
meas tran m_rel when v(g_mls)=0.9 fall=1
meas tran m_on when v(g_mb)=1.5 fall=1
meas tran m_vx find v(vx) when v(g_mb)=1.5 fall=1
meas tran m_peak max v(vx) from=5n to=20n
let vx_on_mb_vbat3_v = m_vx
let dead_mb_vbat3_ns = 1e9 * (m_on - m_rel)
let vx_peak_mb_vbat3_v = m_peak
echo "vx_on_mb_vbat3_v = $&vx_on_mb_vbat3_v"
echo "dead_mb_vbat3_ns = $&dead_mb_vbat3_ns"
echo "vx_peak_mb_vbat3_v = $&vx_peak_mb_vbat3_v"

* VOUT1 packet at VBAT 3.0 V
alter ven_1 dc=1.8
alter ven_b dc=0
alter @ven_pw[pwl] = [ 0 1.8 2n 1.8 2.1n 0 ]
alter @ven_s[pwl] = [ 0 0 5n 0 5.1n 1.8 ]
tran 10p 20n
meas tran m_rel when v(g_mls)=0.9 fall=1
meas tran m_on when v(g_m1)=1.8 rise=1
meas tran m_vx find v(vx) when v(g_m1)=1.8 rise=1
meas tran m_peak max v(vx) from=5n to=20n
let vx_on_m1_vbat3_v = m_vx
let dead_m1_vbat3_ns = 1e9 * (m_on - m_rel)
let vx_peak_m1_vbat3_v = m_peak
echo "vx_on_m1_vbat3_v = $&vx_on_m1_vbat3_v"
echo "dead_m1_vbat3_ns = $&dead_m1_vbat3_ns"
echo "vx_peak_m1_vbat3_v = $&vx_peak_m1_vbat3_v"

* no destination, the p-well held: VX rises at i_L over C_VX alone
alter ven_1 dc=0
alter @ven_pw[pwl] = [ 0 1.8 20n 1.8 ]
alter @ven_s[pwl] = [ 0 0 20n 0 ]
tran 10p 12n
meas tran m_slope trig v(vx) val=1.0 rise=1 targ v(vx) val=2.5 rise=1
let vx_slope_v_per_ns = 1.5e-9 / m_slope
echo "vx_slope_v_per_ns = $&vx_slope_v_per_ns"
.endc

.end
