Conduction energy of the MLS tile under one energize ramp, 0 to 6 mA in 282 ns, at tt 27 C

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include tile.spice

xmls d g 0 0 switch_n5_nf162_w10_l0p5
vg g 0 1.8
vsense d ramp 0
iramp 0 ramp pwl(0 0 282n 6m)

.control
tran 0.2n 282n
let power = -v(d) * i(vsense)
meas tran e_r integ power from=0 to=282n
let e_r_pj = e_r * 1e12
echo "e_r_pj = $&e_r_pj"
.endc

.end
