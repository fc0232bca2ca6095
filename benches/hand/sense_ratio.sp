Current ratio of each switch to its 1 um sense replica at 20 mV, the ratios that the controller's references use

.include corner.sp

* MLS and its replica at VDDL drive
xmls d_ls g_ls 0 0 switch_n5_nf162_w10_l0p5
xsls r_ls g_ls 0 0 switch_n5_nf1_w1_l0p5
vg_ls g_ls 0 1.8
vd_ls d_ls 0 20m
vr_ls r_ls 0 20m

* M1 with MS open and its p-well on VOUT1, as its replica's, and the gate at the drawn
* doubler's VDDG less its droop
xm1 d_1 g_1 s_1 s_1 0 s_1 vddh 0 isolated_n5_nf106_w10_l0p5_sel
xs1 r_1 g_1 s_1 s_1 vddh 0 isolated_n5_nf1_w1_l0p5
vs_1 s_1 0 1.8
vg_1 g_1 0 3.35
vd_1 d_1 0 1.82
vr_1 r_1 0 1.82
vddh vddh 0 4.0

* MB and its replica, source and n-well at VBAT
xmb d_b 0 vbat vbat switch_p5_nf66_w10_l0p5
xsb r_b 0 vbat vbat switch_p5_nf1_w1_l0p5
vbat vbat 0 4.0
vd_b d_b 0 4.02
vr_b r_b 0 4.02

.control
op
let ratio_mls = i(vd_ls) / i(vr_ls)
let ratio_m1 = i(vd_1) / i(vr_1)
let ratio_mb = i(vd_b) / i(vr_b)
echo "ratio_mls = $&ratio_mls"
echo "ratio_m1 = $&ratio_m1"
echo "ratio_mb = $&ratio_mb"
.endc

.end
