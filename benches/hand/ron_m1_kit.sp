Kit-device on-resistance of M1 at tt 27 C with the p-well a threshold below VOUT1

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* one 10 um finger at V_GS 1.8 V, V_SB 0.75 V, V_DS 50 mV
xm1 m1_d m1_g m1_s m1_pw sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
vm1_s m1_s 0 1.8
vm1_d m1_d 0 1.85
vm1_g m1_g 0 3.6
vm1_pw m1_pw 0 1.05

* M1 is 106 such fingers (1060 um)
.control
op
let ron_finger = 0.05 / abs(i(vm1_d))
let ron_m1 = ron_finger / 106
let rsp_m1 = ron_finger * 10 / 1000
echo "ron_m1_ohm = $&ron_m1"
echo "rsp_m1_kohm_um = $&rsp_m1"
.endc

.end
