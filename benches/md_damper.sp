MD's damper path at 50 mV: the switch and its series resistor from the switch's source to VIN

* VX 50 mV above VIN, the switch's gate at VDDH, body and resistor well at 0 V
xmd vx g mds 0 switch_n5_nf2_w5_l0p5
xrd mds vin 0 resistor_string_n1_w2p85_l1p5
vvx vx 0 1.05
vvin vin 0 1.0
vg g 0 4.0

.control
* VDDH at a full cell (4.0 V), then at a discharged one (3.0 V)
op
let r_vbat4 = 0.05 / abs(i(vvx))
echo "r_md_vbat4_ohm = $&r_vbat4"
alter vg dc = 3.0
op
let r_vbat3 = 0.05 / abs(i(vvx))
echo "r_md_vbat3_ohm = $&r_vbat3"
.endc

.end
