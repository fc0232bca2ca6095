* driver_md: MD's gate on VDDH from the level shifter's OUTB, inverting
.subckt driver_md IN OUT VDD GND
XP1 OUT IN VDD VDD switch_p5_nf1_w4_l0p5
XN1 OUT IN GND GND switch_n5_nf1_w2_l0p5
.ends
