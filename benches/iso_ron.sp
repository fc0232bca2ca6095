M1 on-resistance at 50 mV drain-source with the p-well a threshold below VOUT1

* M1 tile, gate at VDDG, MS off, SEL left to the selector pair
xm1 m1_d m1_g m1_s m1_sel 0 m1_pw m1_dnw 0 isolated_n5_nf106_w10_l0p5_sel
vm1_s m1_s 0 1.8
vm1_d m1_d 0 1.85
vm1_g m1_g 0 3.6
vm1_pw m1_pw 0 1.05
vm1_dnw m1_dnw 0 4.2

* The drain current also carries the selector pair's series path from D to S.
* Both devices sit near zero V_GS here, and the schematic run put them at about
* 1 pA against 7 to 13 mA in the channel, so the path is left in.
.control
op
let ron_m1 = 0.05 / abs(i(vm1_d))
echo "ron_m1_ohm = $&ron_m1"
.endc

.end
