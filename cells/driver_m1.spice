* driver_m1: M1's gate on VDDG from the level shifter's OUTB, inverting, three stages, drawn for 1.8 pF
.subckt driver_m1 IN OUT VDD GND
XP1 A IN VDD VDD switch_p5_nf1_w4_l0p5
XN1 A IN GND GND switch_n5_nf1_w2_l0p5
XP2 B A VDD VDD switch_p5_nf2_w8_l0p5
XN2 B A GND GND switch_n5_nf1_w8_l0p5
XP3 OUT B VDD VDD switch_p5_nf10_w10_l0p5
XN3 OUT B GND GND switch_n5_nf4_w10_l0p5
.ends
