M1 gate drive from a discharged cell against VDDG, kit device at tt 27 C

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* one 10 um finger at VOUT1, p-well a threshold below, 50 mV drain-source
xm1 m1_d m1_g m1_s m1_pw sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
vm1_s m1_s 0 1.8
vm1_d m1_d 0 1.85
vm1_pw m1_pw 0 1.05
vm1_g m1_g 0 3.0

.control
* gate at VBAT 3.0 V, then at VDDG 3.6 V
op
let rsp_vbat = 0.05 / abs(i(vm1_d)) * 10 / 1000
echo "rsp_vgs1p2_kohm_um = $&rsp_vbat"
alter vm1_g dc = 3.6
op
let rsp_vddg = 0.05 / abs(i(vm1_d)) * 10 / 1000
echo "rsp_vgs1p8_kohm_um = $&rsp_vddg"
.endc

.end
