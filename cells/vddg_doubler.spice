* vddg_doubler: VDDG at twice VDDL from two cross-coupled flying capacitors, clocked by CK
.subckt vddg_doubler CK VDDL VDDG VDDH GND

* Clock to the two bottom plates in antiphase. A bottom plate's driver turns it down only
* after the other driver's input has fallen, because two low top plates would open both
* output switches to VDDG at once and pull the n-well below it.
XPC CKB CK VDDL VDDL switch_p5_nf1_w2_l0p5
XNC CKB CK GND GND switch_n5_nf1_w1_l0p5
XPA1 SA CK VDDL VDDL switch_p5_nf1_w4_l0p5
XPA2 A1 B1 SA VDDL switch_p5_nf1_w4_l0p5
XNA1 A1 CK GND GND switch_n5_nf1_w2_l0p5
XNA2 A1 B1 GND GND switch_n5_nf1_w2_l0p5
XPA3 BOTA A1 VDDL VDDL switch_p5_nf4_w10_l0p5
XNA3 BOTA A1 GND GND switch_n5_nf4_w5_l0p5
XPB1 SB CKB VDDL VDDL switch_p5_nf1_w4_l0p5
XPB2 B1 A1 SB VDDL switch_p5_nf1_w4_l0p5
XNB1 B1 CKB GND GND switch_n5_nf1_w2_l0p5
XNB2 B1 A1 GND GND switch_n5_nf1_w2_l0p5
XPB3 BOTB B1 VDDL VDDL switch_p5_nf4_w10_l0p5
XNB3 BOTB B1 GND GND switch_n5_nf4_w5_l0p5

* flying capacitors, bottom plate on the clock, drawn without the dummy ring
XCFA TOPA TOPA BOTA mim_array_w25_l25_abba_baab_nodummy
XCFB TOPB TOPB BOTB mim_array_w25_l25_abba_baab_nodummy

* cross-coupled charge switches from VDDL
XNA VDDL TOPB TOPA GND switch_n5_nf1_w10_l0p5
XNB VDDL TOPA TOPB GND switch_n5_nf1_w10_l0p5

* Cross-coupled output switches to VDDG in one n-well, taken to the higher top plate. The
* top plates move in antiphase, so their coupling into the well cancels at the clock edges.
XPA VDDG TOPB TOPA NW switch_p5_nf1_w10_l0p5
XPB VDDG TOPA TOPB NW switch_p5_nf1_w10_l0p5
XWA NW TOPB TOPA NW switch_p5_nf1_w2_l0p5
XWB NW TOPA TOPB NW switch_p5_nf1_w2_l0p5

* Precharge from the cell, so that the first clock edges cannot pull a top plate below GND.
* Followers let go once a node is within a threshold of VDDH. The n-well's own reaches its
* level before VDDG's and keeps the well above VDDG while VDDG rises.
XPRE VDDH VDDH VDDG GND switch_n5_nf1_w2_l0p5
XPRW VDDH VDDH NW GND switch_n5_nf1_w0p42_l0p5

* reservoir without the dummy ring, the 36.59 pF tile of make sizing
XRES VDDG VDDG GND mim_array_w20_l20_ababababa_babababab_ababababa_babababab_ababababa_nodummy
.ends
