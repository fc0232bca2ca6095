* vddl_low_detect: VLOW is at VDDH while VDDL is below about 0.7 to 1 V, and at GND above it.
.subckt vddl_low_detect VDDL VLOW VDDH GND

* weak pull-up, its gates on VDDL so that it fades as VDDL rises
XPW1 PA VDDL VDDH VDDH switch_p5_nf1_w0p42_l20
XPW2 PB VDDL PA VDDH switch_p5_nf1_w0p42_l20
XPW3 SENSE VDDL PB VDDH switch_p5_nf1_w0p42_l20

* pull-down on VDDL
XNS1 SENSE VDDL NA GND switch_n5_nf1_w0p42_l0p5
XNS2 NA VDDL GND GND switch_n5_nf1_w0p42_l0p5

* two inverters on VDDH
XPB1 SENSEB SENSE VDDH VDDH switch_p5_nf1_w0p42_l0p5
XNB1 SENSEB SENSE GND GND switch_n5_nf1_w0p42_l0p5
XPB2 VLOW SENSEB VDDH VDDH switch_p5_nf1_w1_l0p5
XNB2 VLOW SENSEB GND GND switch_n5_nf1_w0p42_l0p5
.ends
