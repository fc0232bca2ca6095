* driver_ms: MS's gate on VDDG from the level shifter's OUTB, inverting
.subckt driver_ms IN OUT VDD GND
XP1 OUT IN VDD VDD switch_p5_nf1_w2_l0p5
XN1 OUT IN GND GND switch_n5_nf1_w1_l0p5
.ends
