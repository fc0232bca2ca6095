Kit-device on-resistance of the stage-size switch tiles at tt 27 C

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* ten fingers of 10 um
.subckt kit_n5_w10_x10 d g s b
x1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
x2 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
x3 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
x4 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
x5 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
x6 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
x7 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
x8 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
x9 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
x10 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
.ends

.subckt kit_p5_w10_x10 d g s b
x1 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
x2 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
x3 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
x4 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
x5 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
x6 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
x7 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
x8 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
x9 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
x10 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
.ends

* MLS, 162 fingers of 10 um
xmls1 mls_d mls_g 0 0 kit_n5_w10_x10
xmls2 mls_d mls_g 0 0 kit_n5_w10_x10
xmls3 mls_d mls_g 0 0 kit_n5_w10_x10
xmls4 mls_d mls_g 0 0 kit_n5_w10_x10
xmls5 mls_d mls_g 0 0 kit_n5_w10_x10
xmls6 mls_d mls_g 0 0 kit_n5_w10_x10
xmls7 mls_d mls_g 0 0 kit_n5_w10_x10
xmls8 mls_d mls_g 0 0 kit_n5_w10_x10
xmls9 mls_d mls_g 0 0 kit_n5_w10_x10
xmls10 mls_d mls_g 0 0 kit_n5_w10_x10
xmls11 mls_d mls_g 0 0 kit_n5_w10_x10
xmls12 mls_d mls_g 0 0 kit_n5_w10_x10
xmls13 mls_d mls_g 0 0 kit_n5_w10_x10
xmls14 mls_d mls_g 0 0 kit_n5_w10_x10
xmls15 mls_d mls_g 0 0 kit_n5_w10_x10
xmls16 mls_d mls_g 0 0 kit_n5_w10_x10
xmls17 mls_d mls_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
xmls18 mls_d mls_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
vmls_d mls_d 0 50m
vmls_g mls_g 0 1.8

* MB, 66 fingers of 10 um
xmb1 mb_d 0 mb_s mb_s kit_p5_w10_x10
xmb2 mb_d 0 mb_s mb_s kit_p5_w10_x10
xmb3 mb_d 0 mb_s mb_s kit_p5_w10_x10
xmb4 mb_d 0 mb_s mb_s kit_p5_w10_x10
xmb5 mb_d 0 mb_s mb_s kit_p5_w10_x10
xmb6 mb_d 0 mb_s mb_s kit_p5_w10_x10
xmb7 mb_d 0 mb_s mb_s sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xmb8 mb_d 0 mb_s mb_s sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xmb9 mb_d 0 mb_s mb_s sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xmb10 mb_d 0 mb_s mb_s sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xmb11 mb_d 0 mb_s mb_s sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xmb12 mb_d 0 mb_s mb_s sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
vmb_s mb_s 0 4.0
vmb_d mb_d 0 3.95

* MD's switch, 2 fingers of 5 um
xmds1 mds_d mds_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
xmds2 mds_d mds_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
vmds_d mds_d 0 50m
vmds_g mds_g 0 1.8

* MPW, MCL and the doubler's tile, 4 fingers of 5 um
xmd1 md_d md_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
xmd2 md_d md_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
xmd3 md_d md_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
xmd4 md_d md_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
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
