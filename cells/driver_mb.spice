* driver_mb: MB's gate on VDDH from the level shifter's OUTB, non-inverting, four stages, drawn for 0.83 pF
.subckt driver_mb IN OUT VDD GND
XP1 A IN VDD VDD switch_p5_nf1_w2_l0p5
XN1 A IN GND GND switch_n5_nf1_w1_l0p5
XP2 B A VDD VDD switch_p5_nf1_w8_l0p5
XN2 B A GND GND switch_n5_nf1_w4_l0p5
XP3 C B VDD VDD switch_p5_nf3_w10_l0p5
XN3 C B GND GND switch_n5_nf3_w5_l0p5
XP4 OUT C VDD VDD switch_p5_nf8_w10_l0p5
XN4 OUT C GND GND switch_n5_nf8_w5_l0p5
.ends
