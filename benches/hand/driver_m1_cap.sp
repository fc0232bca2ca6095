M1's level shifter and driver into a plain capacitor of M1's gate charge, a second source for the drivers bench

.include corner.sp
.include load.sp

vddl vddl 0 1.8
vddg vddg 0 3.6
vcmd cmd 0 pulse(0 1.8 5n 0.1n 0.1n 29.9n 100n)

xls cmd o ob 0 0 vddl vddg 0 level_shifter
xdrv ob g vddg 0 driver_m1
cload g 0 {cload}

.control
tran 5p 60n
meas tran m_on trig v(cmd) val=0.9 rise=1 targ v(g) val=1.8 rise=1
meas tran m_off trig v(cmd) val=0.9 fall=1 targ v(g) val=1.8 fall=1
let m1_on_ns = 1e9 * m_on
let m1_off_ns = 1e9 * m_off
echo "m1_on_ns = $&m1_on_ns"
echo "m1_off_ns = $&m1_off_ns"
meas tran m_q integ i(vddg) from=4n to=30n
let q_on_pc = -1e12 * m_q
echo "q_on_pc = $&q_on_pc"
.endc

.end
