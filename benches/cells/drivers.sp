Driver and level-shifter delays into the stage-size gates

.include corner.sp

* supplies: VDDH is the cell, VDDG twice VDDL
vddl vddl 0 1.8
vddg vddg 0 3.6
vddh vddh 0 4.0
vvout1 vout1 0 1.8
vvin vin 0 1.0

* one command for every path: on at 5 ns, off at 35 ns
vcmd cmd 0 pulse(0 1.8 5n 0.1n 0.1n 29.9n 100n)

* default off, as when VDDL is valid
xdetect vddl vlow vddh 0 vddl_low_detect

* MLS on VDDL
xdrv_mls cmd g_mls vddl 0 driver_mls
xmls 0 g_mls 0 0 switch_n5_nf186_w10_l0p5

* M1 and MS on VDDG, both gates on one M1 tile
xls_m1 cmd o_m1 ob_m1 vlow 0 vddl vddg 0 level_shifter
xdrv_m1 ob_m1 g_m1 vddg 0 driver_m1
xls_ms cmd o_ms ob_ms vlow 0 vddl vddg 0 level_shifter
xdrv_ms ob_ms g_ms vddg 0 driver_ms
xm1 vout1 g_m1 vout1 sel g_ms 0 vddh 0 isolated_n5_nf137_w10_l0p5_sel

* MB, MD, MPW and MCL on VDDH; MPW's shifter defaults to on
xls_mb cmd o_mb ob_mb vlow 0 vddl vddh 0 level_shifter
xdrv_mb ob_mb g_mb vddh 0 driver_mb
xmb vddh g_mb vddh vddh switch_p5_nf60_w10_l0p5
xls_md cmd o_md ob_md vlow 0 vddl vddh 0 level_shifter
xdrv_md ob_md g_md vddh 0 driver_md
xmd vin g_md vin 0 switch_n5_nf3_w5_l0p5
xls_mpw cmd o_mpw ob_mpw 0 vlow vddl vddh 0 level_shifter
xdrv_mpw ob_mpw g_mpw vddh 0 driver_mpw
xmpw 0 g_mpw 0 0 switch_n5_nf4_w5_l0p5
xls_mcl cmd o_mcl ob_mcl vlow 0 vddl vddh 0 level_shifter
xdrv_mcl ob_mcl g_mcl vddh 0 driver_mcl
xmcl 0 g_mcl 0 0 switch_n5_nf4_w5_l0p5

.control
save v(cmd) v(g_mls) v(g_m1) v(g_ms) v(g_mb) v(g_md) v(g_mpw) v(g_mcl) v(ob_m1) v(ob_mb)
tran 10p 60n

* delay from the command's half swing to the gate's, on and off
meas tran m_mls_a trig v(cmd) val=0.9 rise=1 targ v(g_mls) val=0.9 rise=1
meas tran m_mls_b trig v(cmd) val=0.9 fall=1 targ v(g_mls) val=0.9 fall=1
meas tran m_m1_a trig v(cmd) val=0.9 rise=1 targ v(g_m1) val=1.8 rise=1
meas tran m_m1_b trig v(cmd) val=0.9 fall=1 targ v(g_m1) val=1.8 fall=1
meas tran m_ms_a trig v(cmd) val=0.9 rise=1 targ v(g_ms) val=1.8 rise=1
meas tran m_ms_b trig v(cmd) val=0.9 fall=1 targ v(g_ms) val=1.8 fall=1
meas tran m_mb_a trig v(cmd) val=0.9 rise=1 targ v(g_mb) val=2.0 fall=1
meas tran m_mb_b trig v(cmd) val=0.9 fall=1 targ v(g_mb) val=2.0 rise=1
meas tran m_md_a trig v(cmd) val=0.9 rise=1 targ v(g_md) val=2.0 rise=1
meas tran m_md_b trig v(cmd) val=0.9 fall=1 targ v(g_md) val=2.0 fall=1
meas tran m_mpw_a trig v(cmd) val=0.9 rise=1 targ v(g_mpw) val=2.0 rise=1
meas tran m_mpw_b trig v(cmd) val=0.9 fall=1 targ v(g_mpw) val=2.0 fall=1
meas tran m_mcl_a trig v(cmd) val=0.9 rise=1 targ v(g_mcl) val=2.0 rise=1
meas tran m_mcl_b trig v(cmd) val=0.9 fall=1 targ v(g_mcl) val=2.0 fall=1
meas tran m_lsg_a trig v(cmd) val=0.9 rise=1 targ v(ob_m1) val=1.8 fall=1
meas tran m_lsg_b trig v(cmd) val=0.9 fall=1 targ v(ob_m1) val=1.8 rise=1
meas tran m_lsh_a trig v(cmd) val=0.9 rise=1 targ v(ob_mb) val=2.0 fall=1
meas tran m_lsh_b trig v(cmd) val=0.9 fall=1 targ v(ob_mb) val=2.0 rise=1

* gate edges, 10 to 90 % of the swing
meas tran m_mls_r trig v(g_mls) val=0.18 rise=1 targ v(g_mls) val=1.62 rise=1
meas tran m_mls_f trig v(g_mls) val=1.62 fall=1 targ v(g_mls) val=0.18 fall=1
meas tran m_m1_r trig v(g_m1) val=0.36 rise=1 targ v(g_m1) val=3.24 rise=1
meas tran m_m1_f trig v(g_m1) val=3.24 fall=1 targ v(g_m1) val=0.36 fall=1
meas tran m_mb_r trig v(g_mb) val=0.4 rise=1 targ v(g_mb) val=3.6 rise=1
meas tran m_mb_f trig v(g_mb) val=3.6 fall=1 targ v(g_mb) val=0.4 fall=1

let mls_on_ns = 1e9 * m_mls_a
echo "mls_on_ns = $&mls_on_ns"
let mls_off_ns = 1e9 * m_mls_b
echo "mls_off_ns = $&mls_off_ns"
let m1_on_ns = 1e9 * m_m1_a
echo "m1_on_ns = $&m1_on_ns"
let m1_off_ns = 1e9 * m_m1_b
echo "m1_off_ns = $&m1_off_ns"
let ms_on_ns = 1e9 * m_ms_a
echo "ms_on_ns = $&ms_on_ns"
let ms_off_ns = 1e9 * m_ms_b
echo "ms_off_ns = $&ms_off_ns"
let mb_on_ns = 1e9 * m_mb_a
echo "mb_on_ns = $&mb_on_ns"
let mb_off_ns = 1e9 * m_mb_b
echo "mb_off_ns = $&mb_off_ns"
let md_on_ns = 1e9 * m_md_a
echo "md_on_ns = $&md_on_ns"
let md_off_ns = 1e9 * m_md_b
echo "md_off_ns = $&md_off_ns"
let mpw_on_ns = 1e9 * m_mpw_a
echo "mpw_on_ns = $&mpw_on_ns"
let mpw_off_ns = 1e9 * m_mpw_b
echo "mpw_off_ns = $&mpw_off_ns"
let mcl_on_ns = 1e9 * m_mcl_a
echo "mcl_on_ns = $&mcl_on_ns"
let mcl_off_ns = 1e9 * m_mcl_b
echo "mcl_off_ns = $&mcl_off_ns"
let ls_vddg_on_ns = 1e9 * m_lsg_a
echo "ls_vddg_on_ns = $&ls_vddg_on_ns"
let ls_vddg_off_ns = 1e9 * m_lsg_b
echo "ls_vddg_off_ns = $&ls_vddg_off_ns"
let ls_vddh_on_ns = 1e9 * m_lsh_a
echo "ls_vddh_on_ns = $&ls_vddh_on_ns"
let ls_vddh_off_ns = 1e9 * m_lsh_b
echo "ls_vddh_off_ns = $&ls_vddh_off_ns"
let mls_rise_ns = 1e9 * m_mls_r
echo "mls_rise_ns = $&mls_rise_ns"
let mls_fall_ns = 1e9 * m_mls_f
echo "mls_fall_ns = $&mls_fall_ns"
let m1_rise_ns = 1e9 * m_m1_r
echo "m1_rise_ns = $&m1_rise_ns"
let m1_fall_ns = 1e9 * m_m1_f
echo "m1_fall_ns = $&m1_fall_ns"
let mb_rise_ns = 1e9 * m_mb_r
echo "mb_rise_ns = $&mb_rise_ns"
let mb_fall_ns = 1e9 * m_mb_f
echo "mb_fall_ns = $&mb_fall_ns"

* the same VDDH paths with the cell at 3.0 V
alter vddh dc=3.0
tran 10p 60n
meas tran m_mb_a3 trig v(cmd) val=0.9 rise=1 targ v(g_mb) val=1.5 fall=1
meas tran m_mb_b3 trig v(cmd) val=0.9 fall=1 targ v(g_mb) val=1.5 rise=1
meas tran m_md_a3 trig v(cmd) val=0.9 rise=1 targ v(g_md) val=1.5 rise=1
meas tran m_md_b3 trig v(cmd) val=0.9 fall=1 targ v(g_md) val=1.5 fall=1
meas tran m_mpw_a3 trig v(cmd) val=0.9 rise=1 targ v(g_mpw) val=1.5 rise=1
meas tran m_mpw_b3 trig v(cmd) val=0.9 fall=1 targ v(g_mpw) val=1.5 fall=1
meas tran m_mcl_a3 trig v(cmd) val=0.9 rise=1 targ v(g_mcl) val=1.5 rise=1
meas tran m_mcl_b3 trig v(cmd) val=0.9 fall=1 targ v(g_mcl) val=1.5 fall=1
meas tran m_lsh_a3 trig v(cmd) val=0.9 rise=1 targ v(ob_mb) val=1.5 fall=1
meas tran m_lsh_b3 trig v(cmd) val=0.9 fall=1 targ v(ob_mb) val=1.5 rise=1
meas tran m_mb_r3 trig v(g_mb) val=0.3 rise=1 targ v(g_mb) val=2.7 rise=1
meas tran m_mb_f3 trig v(g_mb) val=2.7 fall=1 targ v(g_mb) val=0.3 fall=1
let mb_on_vbat3_ns = 1e9 * m_mb_a3
echo "mb_on_vbat3_ns = $&mb_on_vbat3_ns"
let mb_off_vbat3_ns = 1e9 * m_mb_b3
echo "mb_off_vbat3_ns = $&mb_off_vbat3_ns"
let md_on_vbat3_ns = 1e9 * m_md_a3
echo "md_on_vbat3_ns = $&md_on_vbat3_ns"
let md_off_vbat3_ns = 1e9 * m_md_b3
echo "md_off_vbat3_ns = $&md_off_vbat3_ns"
let mpw_on_vbat3_ns = 1e9 * m_mpw_a3
echo "mpw_on_vbat3_ns = $&mpw_on_vbat3_ns"
let mpw_off_vbat3_ns = 1e9 * m_mpw_b3
echo "mpw_off_vbat3_ns = $&mpw_off_vbat3_ns"
let mcl_on_vbat3_ns = 1e9 * m_mcl_a3
echo "mcl_on_vbat3_ns = $&mcl_on_vbat3_ns"
let mcl_off_vbat3_ns = 1e9 * m_mcl_b3
echo "mcl_off_vbat3_ns = $&mcl_off_vbat3_ns"
let ls_vddh_on_vbat3_ns = 1e9 * m_lsh_a3
echo "ls_vddh_on_vbat3_ns = $&ls_vddh_on_vbat3_ns"
let ls_vddh_off_vbat3_ns = 1e9 * m_lsh_b3
echo "ls_vddh_off_vbat3_ns = $&ls_vddh_off_vbat3_ns"
let mb_rise_vbat3_ns = 1e9 * m_mb_r3
echo "mb_rise_vbat3_ns = $&mb_rise_vbat3_ns"
let mb_fall_vbat3_ns = 1e9 * m_mb_f3
echo "mb_fall_vbat3_ns = $&mb_fall_vbat3_ns"
.endc

.end
