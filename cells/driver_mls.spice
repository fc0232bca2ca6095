* driver_mls: MLS's gate from EN_LS on VDDL, non-inverting, four stages, drawn for 2.8 pF
.subckt driver_mls IN OUT VDD GND
XP1 A IN VDD VDD switch_p5_nf1_w2_l0p5
XN1 A IN GND GND switch_n5_nf1_w1_l0p5
XP2 B A VDD VDD switch_p5_nf1_w10_l0p5
XN2 B A GND GND switch_n5_nf1_w5_l0p5
XP3 C B VDD VDD switch_p5_nf4_w10_l0p5
XN3 C B GND GND switch_n5_nf2_w10_l0p5
XP4 OUT C VDD VDD switch_p5_nf16_w10_l0p5
XN4 OUT C GND GND switch_n5_nf8_w10_l0p5
.ends
