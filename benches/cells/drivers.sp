Driver and level-shifter delays and energy into the stage-size gates

.include corner.sp

* supplies: VDDH is the cell, VDDG twice VDDL
vddl vddl 0 1.8
vddg vddg 0 3.6
vddh vddh 0 4.0
vvout1 vout1 0 1.8
vvin vin 0 1.0

* one command for every path: on at 5 ns, off at 35 ns, every 100 ns
vcmd cmd 0 pulse(0 1.8 5n 0.1n 0.1n 29.9n 100n)

* default off, as when VDDL is valid
xdetect vddl vlow vddh 0 vddl_low_detect

* Meters: a 0 V source from the rail into each driver and each shifter supply, so that
* every cell's energy is its own. The detector stays on the rails.
vm_mls_drv vddl mls_drv 0
vm_m1_ls_vddl vddl m1_ls_vddl 0
vm_m1_ls_vddo vddg m1_ls_vddo 0
vm_m1_drv vddg m1_drv 0
vm_ms_ls_vddl vddl ms_ls_vddl 0
vm_ms_ls_vddo vddg ms_ls_vddo 0
vm_ms_drv vddg ms_drv 0
vm_mb_ls_vddl vddl mb_ls_vddl 0
vm_mb_ls_vddo vddh mb_ls_vddo 0
vm_mb_drv vddh mb_drv 0
vm_md_ls_vddl vddl md_ls_vddl 0
vm_md_ls_vddo vddh md_ls_vddo 0
vm_md_drv vddh md_drv 0
vm_mpw_ls_vddl vddl mpw_ls_vddl 0
vm_mpw_ls_vddo vddh mpw_ls_vddo 0
vm_mpw_drv vddh mpw_drv 0
vm_mcl_ls_vddl vddl mcl_ls_vddl 0
vm_mcl_ls_vddo vddh mcl_ls_vddo 0
vm_mcl_drv vddh mcl_drv 0

* MLS on VDDL
xdrv_mls cmd g_mls mls_drv 0 driver_mls
xmls 0 g_mls 0 0 switch_n5_nf162_w10_l0p5

* M1 and MS on VDDG, both gates on one M1 tile
xls_m1 cmd o_m1 ob_m1 vlow 0 m1_ls_vddl m1_ls_vddo 0 level_shifter
xdrv_m1 ob_m1 g_m1 m1_drv 0 driver_m1
xls_ms cmd o_ms ob_ms vlow 0 ms_ls_vddl ms_ls_vddo 0 level_shifter
xdrv_ms ob_ms g_ms ms_drv 0 driver_ms
xm1 vout1 g_m1 vout1 sel g_ms 0 vddh 0 isolated_n5_nf106_w10_l0p5_sel

* MB, MD, MPW and MCL on VDDH; MPW's shifter defaults to on
xls_mb cmd o_mb ob_mb vlow 0 mb_ls_vddl mb_ls_vddo 0 level_shifter
xdrv_mb ob_mb g_mb mb_drv 0 driver_mb
xmb vddh g_mb vddh vddh switch_p5_nf66_w10_l0p5
xls_md cmd o_md ob_md vlow 0 md_ls_vddl md_ls_vddo 0 level_shifter
xdrv_md ob_md g_md md_drv 0 driver_md
xmd vin g_md vin 0 switch_n5_nf2_w5_l0p5
xls_mpw cmd o_mpw ob_mpw 0 vlow mpw_ls_vddl mpw_ls_vddo 0 level_shifter
xdrv_mpw ob_mpw g_mpw mpw_drv 0 driver_mpw
xmpw 0 g_mpw 0 0 switch_n5_nf4_w5_l0p5
xls_mcl cmd o_mcl ob_mcl vlow 0 mcl_ls_vddl mcl_ls_vddo 0 level_shifter
xdrv_mcl ob_mcl g_mcl mcl_drv 0 driver_mcl
xmcl 0 g_mcl 0 0 switch_n5_nf4_w5_l0p5

* With the meters in, KLU's Newton no longer finds the operating point directly, and
* ngspice's fallbacks take about two minutes a run at ss_85. Each latch is therefore started
* in the state that a low command gives it.
.nodeset v(o_m1)=0 v(ob_m1)=3.6 v(o_ms)=0 v(ob_ms)=3.6 v(o_mb)=0 v(ob_mb)=4.0
.nodeset v(o_md)=0 v(ob_md)=4.0 v(o_mpw)=0 v(ob_mpw)=4.0 v(o_mcl)=0 v(ob_mcl)=4.0

.control
save v(cmd) v(g_mls) v(g_m1) v(g_ms) v(g_mb) v(g_md) v(g_mpw) v(g_mcl) v(ob_m1) v(ob_mb) v(vddl) v(vddg) v(vddh)
save i(vm_mls_drv) i(vm_m1_ls_vddl) i(vm_m1_ls_vddo) i(vm_m1_drv) i(vm_ms_ls_vddl) i(vm_ms_ls_vddo) i(vm_ms_drv) i(vm_mb_ls_vddl) i(vm_mb_ls_vddo) i(vm_mb_drv) i(vm_md_ls_vddl) i(vm_md_ls_vddo) i(vm_md_drv) i(vm_mpw_ls_vddl) i(vm_mpw_ls_vddo) i(vm_mpw_drv) i(vm_mcl_ls_vddl) i(vm_mcl_ls_vddo) i(vm_mcl_drv)
tran 10p 200n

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

* Energy from each cell's supplies over the second command cycle (100 to 200 ns), one on
* and one off edge. The first cycle starts from the operating point, so it is left out.
let p_mls_drv = v(vddl) * i(vm_mls_drv)
let p_m1_drv = v(vddg) * i(vm_m1_drv)
let p_ms_drv = v(vddg) * i(vm_ms_drv)
let p_mb_drv = v(vddh) * i(vm_mb_drv)
let p_md_drv = v(vddh) * i(vm_md_drv)
let p_mpw_drv = v(vddh) * i(vm_mpw_drv)
let p_mcl_drv = v(vddh) * i(vm_mcl_drv)
let p_m1_ls = v(vddl) * i(vm_m1_ls_vddl) + v(vddg) * i(vm_m1_ls_vddo)
let p_ms_ls = v(vddl) * i(vm_ms_ls_vddl) + v(vddg) * i(vm_ms_ls_vddo)
let p_mb_ls = v(vddl) * i(vm_mb_ls_vddl) + v(vddh) * i(vm_mb_ls_vddo)
let p_md_ls = v(vddl) * i(vm_md_ls_vddl) + v(vddh) * i(vm_md_ls_vddo)
let p_mpw_ls = v(vddl) * i(vm_mpw_ls_vddl) + v(vddh) * i(vm_mpw_ls_vddo)
let p_mcl_ls = v(vddl) * i(vm_mcl_ls_vddl) + v(vddh) * i(vm_mcl_ls_vddo)
meas tran m_e_mls_drv integ p_mls_drv from=100n to=200n
meas tran m_e_m1_drv integ p_m1_drv from=100n to=200n
meas tran m_e_ms_drv integ p_ms_drv from=100n to=200n
meas tran m_e_mb_drv integ p_mb_drv from=100n to=200n
meas tran m_e_md_drv integ p_md_drv from=100n to=200n
meas tran m_e_mpw_drv integ p_mpw_drv from=100n to=200n
meas tran m_e_mcl_drv integ p_mcl_drv from=100n to=200n
meas tran m_e_m1_ls integ p_m1_ls from=100n to=200n
meas tran m_e_ms_ls integ p_ms_ls from=100n to=200n
meas tran m_e_mb_ls integ p_mb_ls from=100n to=200n
meas tran m_e_md_ls integ p_md_ls from=100n to=200n
meas tran m_e_mpw_ls integ p_mpw_ls from=100n to=200n
meas tran m_e_mcl_ls integ p_mcl_ls from=100n to=200n
let e_mls_drv_pj = 1e12 * m_e_mls_drv
echo "e_mls_drv_pj = $&e_mls_drv_pj"
let e_m1_drv_pj = 1e12 * m_e_m1_drv
echo "e_m1_drv_pj = $&e_m1_drv_pj"
let e_ms_drv_pj = 1e12 * m_e_ms_drv
echo "e_ms_drv_pj = $&e_ms_drv_pj"
let e_mb_drv_pj = 1e12 * m_e_mb_drv
echo "e_mb_drv_pj = $&e_mb_drv_pj"
let e_md_drv_pj = 1e12 * m_e_md_drv
echo "e_md_drv_pj = $&e_md_drv_pj"
let e_mpw_drv_pj = 1e12 * m_e_mpw_drv
echo "e_mpw_drv_pj = $&e_mpw_drv_pj"
let e_mcl_drv_pj = 1e12 * m_e_mcl_drv
echo "e_mcl_drv_pj = $&e_mcl_drv_pj"
let e_m1_ls_pj = 1e12 * m_e_m1_ls
echo "e_m1_ls_pj = $&e_m1_ls_pj"
let e_ms_ls_pj = 1e12 * m_e_ms_ls
echo "e_ms_ls_pj = $&e_ms_ls_pj"
let e_mb_ls_pj = 1e12 * m_e_mb_ls
echo "e_mb_ls_pj = $&e_mb_ls_pj"
let e_md_ls_pj = 1e12 * m_e_md_ls
echo "e_md_ls_pj = $&e_md_ls_pj"
let e_mpw_ls_pj = 1e12 * m_e_mpw_ls
echo "e_mpw_ls_pj = $&e_mpw_ls_pj"
let e_mcl_ls_pj = 1e12 * m_e_mcl_ls
echo "e_mcl_ls_pj = $&e_mcl_ls_pj"

* the same VDDH paths with the cell at 3.0 V
alter vddh dc=3.0
tran 10p 200n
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

* the VDDH cells' energy at 3.0 V
let p_mb_drv = v(vddh) * i(vm_mb_drv)
let p_md_drv = v(vddh) * i(vm_md_drv)
let p_mpw_drv = v(vddh) * i(vm_mpw_drv)
let p_mcl_drv = v(vddh) * i(vm_mcl_drv)
let p_mb_ls = v(vddl) * i(vm_mb_ls_vddl) + v(vddh) * i(vm_mb_ls_vddo)
let p_md_ls = v(vddl) * i(vm_md_ls_vddl) + v(vddh) * i(vm_md_ls_vddo)
let p_mpw_ls = v(vddl) * i(vm_mpw_ls_vddl) + v(vddh) * i(vm_mpw_ls_vddo)
let p_mcl_ls = v(vddl) * i(vm_mcl_ls_vddl) + v(vddh) * i(vm_mcl_ls_vddo)
meas tran m_e_mb_drv integ p_mb_drv from=100n to=200n
meas tran m_e_md_drv integ p_md_drv from=100n to=200n
meas tran m_e_mpw_drv integ p_mpw_drv from=100n to=200n
meas tran m_e_mcl_drv integ p_mcl_drv from=100n to=200n
meas tran m_e_mb_ls integ p_mb_ls from=100n to=200n
meas tran m_e_md_ls integ p_md_ls from=100n to=200n
meas tran m_e_mpw_ls integ p_mpw_ls from=100n to=200n
meas tran m_e_mcl_ls integ p_mcl_ls from=100n to=200n
let e_mb_drv_vbat3_pj = 1e12 * m_e_mb_drv
echo "e_mb_drv_vbat3_pj = $&e_mb_drv_vbat3_pj"
let e_md_drv_vbat3_pj = 1e12 * m_e_md_drv
echo "e_md_drv_vbat3_pj = $&e_md_drv_vbat3_pj"
let e_mpw_drv_vbat3_pj = 1e12 * m_e_mpw_drv
echo "e_mpw_drv_vbat3_pj = $&e_mpw_drv_vbat3_pj"
let e_mcl_drv_vbat3_pj = 1e12 * m_e_mcl_drv
echo "e_mcl_drv_vbat3_pj = $&e_mcl_drv_vbat3_pj"
let e_mb_ls_vbat3_pj = 1e12 * m_e_mb_ls
echo "e_mb_ls_vbat3_pj = $&e_mb_ls_vbat3_pj"
let e_md_ls_vbat3_pj = 1e12 * m_e_md_ls
echo "e_md_ls_vbat3_pj = $&e_md_ls_vbat3_pj"
let e_mpw_ls_vbat3_pj = 1e12 * m_e_mpw_ls
echo "e_mpw_ls_vbat3_pj = $&e_mpw_ls_vbat3_pj"
let e_mcl_ls_vbat3_pj = 1e12 * m_e_mcl_ls
echo "e_mcl_ls_vbat3_pj = $&e_mcl_ls_vbat3_pj"
.endc

.end
