* driver_mcl: MCL's gate on VDDH from the level shifter's OUTB, inverting
.subckt driver_mcl IN OUT VDD GND
XP1 OUT IN VDD VDD switch_p5_nf1_w6_l0p5
XN1 OUT IN GND GND switch_n5_nf1_w3_l0p5
.ends
