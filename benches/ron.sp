Switch tile on-resistance at 50 mV drain-source

* MLS, n tile at VDDL drive
xmls mls_d mls_g 0 0 switch_n5_nf162_w10_l0p5
vmls_d mls_d 0 50m
vmls_g mls_g 0 1.8

* MB, p tile with source and well at 4.0 V, gate at 0 V
xmb mb_d 0 mb_s mb_s switch_p5_nf66_w10_l0p5
vmb_s mb_s 0 4.0
vmb_d mb_d 0 3.95

* MD's switch, n tile at VDDL drive
xmds mds_d mds_g 0 0 switch_n5_nf2_w5_l0p5
vmds_d mds_d 0 50m
vmds_g mds_g 0 1.8

* four-finger n tile of MPW, MCL and the doubler, at VDDL drive
xmd md_d md_g 0 0 switch_n5_nf4_w5_l0p5
vmd_d md_d 0 50m
vmd_g md_g 0 1.8

.control
op
let ron_mls = 0.05 / abs(i(vmls_d))
let ron_mb = 0.05 / abs(i(vmb_d))
let ron_md_switch = 0.05 / abs(i(vmds_d))
let ron_md = 0.05 / abs(i(vmd_d))
echo "ron_mls_ohm = $&ron_mls"
echo "ron_mb_ohm = $&ron_mb"
echo "ron_md_switch_ohm = $&ron_md_switch"
echo "ron_md_ohm = $&ron_md"
.endc

.end
