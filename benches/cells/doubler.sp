VDDG doubler: start-up from 0 V, then the droop of one M1 gate charge, its recovery and the VDDL charge

.include corner.sp

vddl vddl 0 1.8
vddh vddh 0 4.2
vvout1 vout1 0 1.8
vpw pw 0 1.0

* 30 clock cycles from 200 ns, a pause for M1's gate, then 4 more
vck1 ck ck2 pulse(0 1.8 200n 0.1n 0.1n 49.9n 100n 30)
vck2 ck2 0 pulse(0 1.8 3.4u 0.1n 0.1n 49.9n 100n 4)
ven en 0 pulse(0 1.8 3.3u 0.1n 0.1n 200n 1)

xdetect vddl vlow vddh 0 vddl_low_detect
* the doubler's own VDDL through a 0 V meter
vm_dbl vddl dbl_vddl 0
xdbl ck dbl_vddl vddg vddh 0 vddg_doubler

* M1 at the sized width, its channel at VOUT1 and its p-well a threshold below
xls en o_m1 ob_m1 vlow 0 vddl vddg 0 level_shifter
xdrv ob_m1 g_m1 vddg 0 driver_m1
xm1 vout1 g_m1 vout1 vout1 0 pw vddh 0 isolated_n5_nf106_w10_l0p5_sel

.ic v(vddg)=0

.control
save v(vddg) v(vddl) v(xdbl.topa) v(xdbl.topb) v(xdbl.bota) v(xdbl.botb) v(xdbl.nw) i(vm_dbl)

* cell at 4.2 V
tran 0.2n 3.9u
meas tran m_pre find v(vddg) at=195n
meas tran m_up when v(vddg)=3.4 rise=1
meas tran m_set find v(vddg) at=3.29u
meas tran m_low min v(vddg) from=3.3u to=3.39u
meas tran m_rec find v(vddg) at=3.85u
* forward bias of the n+ nodes over GND, and of the p+ nodes over the n-well or VDDL
let m_n = vecmax(-1 * v(xdbl.topa))
let m_b = vecmax(-1 * v(xdbl.topb))
let m_n = (m_n + m_b + abs(m_n - m_b)) / 2
let m_b = vecmax(-1 * v(xdbl.bota))
let m_n = (m_n + m_b + abs(m_n - m_b)) / 2
let m_b = vecmax(-1 * v(xdbl.botb))
let m_n = (m_n + m_b + abs(m_n - m_b)) / 2
let m_p = vecmax(v(xdbl.topa) - v(xdbl.nw))
let m_b = vecmax(v(xdbl.topb) - v(xdbl.nw))
let m_p = (m_p + m_b + abs(m_p - m_b)) / 2
let m_b = vecmax(v(vddg) - v(xdbl.nw))
let m_p = (m_p + m_b + abs(m_p - m_b)) / 2
let m_b = vecmax(v(xdbl.bota) - v(vddl))
let m_p = (m_p + m_b + abs(m_p - m_b)) / 2
let m_b = vecmax(v(xdbl.botb) - v(vddl))
let m_p = (m_p + m_b + abs(m_p - m_b)) / 2
let vddg_precharge_v = m_pre
let startup_cycles = floor((m_up - 200e-9) / 100e-9) + 1
let vddg_settled_v = m_set
let droop_v = m_set - m_low
let vddg_recovered_v = m_rec
let fwd_v = (m_n + m_p + abs(m_n - m_p)) / 2
echo "vddg_precharge_v = $&vddg_precharge_v"
echo "startup_cycles = $&startup_cycles"
echo "vddg_settled_v = $&vddg_settled_v"
echo "droop_v = $&droop_v"
echo "vddg_recovered_v = $&vddg_recovered_v"
echo "fwd_v = $&fwd_v"
* VDDL charge of the last two idle clocks (rising at 3.0 and 3.1 us), and from M1's gate
* rise through the 4 clocks after it
meas tran m_q_idle integ i(vm_dbl) from=2.99u to=3.19u
meas tran m_q_four integ i(vm_dbl) from=3.3u to=3.79u
let e_clock_pj = 1e12 * v(vddl)[0] * m_q_idle / 2
let q_restore_pc = 1e12 * (m_q_four - 2 * m_q_idle)
echo "e_clock_pj = $&e_clock_pj"
echo "q_restore_pc = $&q_restore_pc"

* cell at 3.0 V, where the precharge leaves VDDG lowest
alter vddh dc=3.0
tran 0.2n 3.9u
meas tran m_pre find v(vddg) at=195n
meas tran m_up when v(vddg)=3.4 rise=1
meas tran m_set find v(vddg) at=3.29u
meas tran m_low min v(vddg) from=3.3u to=3.39u
meas tran m_rec find v(vddg) at=3.85u
let m_n = vecmax(-1 * v(xdbl.topa))
let m_b = vecmax(-1 * v(xdbl.topb))
let m_n = (m_n + m_b + abs(m_n - m_b)) / 2
let m_b = vecmax(-1 * v(xdbl.bota))
let m_n = (m_n + m_b + abs(m_n - m_b)) / 2
let m_b = vecmax(-1 * v(xdbl.botb))
let m_n = (m_n + m_b + abs(m_n - m_b)) / 2
let m_p = vecmax(v(xdbl.topa) - v(xdbl.nw))
let m_b = vecmax(v(xdbl.topb) - v(xdbl.nw))
let m_p = (m_p + m_b + abs(m_p - m_b)) / 2
let m_b = vecmax(v(vddg) - v(xdbl.nw))
let m_p = (m_p + m_b + abs(m_p - m_b)) / 2
let m_b = vecmax(v(xdbl.bota) - v(vddl))
let m_p = (m_p + m_b + abs(m_p - m_b)) / 2
let m_b = vecmax(v(xdbl.botb) - v(vddl))
let m_p = (m_p + m_b + abs(m_p - m_b)) / 2
let vddg_precharge_vbat3_v = m_pre
let startup_vbat3_cycles = floor((m_up - 200e-9) / 100e-9) + 1
let vddg_settled_vbat3_v = m_set
let droop_vbat3_v = m_set - m_low
let vddg_recovered_vbat3_v = m_rec
let fwd_vbat3_v = (m_n + m_p + abs(m_n - m_p)) / 2
echo "vddg_precharge_vbat3_v = $&vddg_precharge_vbat3_v"
echo "startup_vbat3_cycles = $&startup_vbat3_cycles"
echo "vddg_settled_vbat3_v = $&vddg_settled_vbat3_v"
echo "droop_vbat3_v = $&droop_vbat3_v"
echo "vddg_recovered_vbat3_v = $&vddg_recovered_vbat3_v"
echo "fwd_vbat3_v = $&fwd_vbat3_v"
meas tran m_q_idle integ i(vm_dbl) from=2.99u to=3.19u
meas tran m_q_four integ i(vm_dbl) from=3.3u to=3.79u
let e_clock_vbat3_pj = 1e12 * v(vddl)[0] * m_q_idle / 2
let q_restore_vbat3_pc = 1e12 * (m_q_four - 2 * m_q_idle)
echo "e_clock_vbat3_pj = $&e_clock_vbat3_pj"
echo "q_restore_vbat3_pc = $&q_restore_vbat3_pc"
.endc

.end
