* written for the tests of medwell/checks/hand_sizing.py
.subckt inverter IN OUT VDD GND
XP OUT IN VDD VDD switch_p5_nf2_w5_l0p5
XN OUT IN GND GND switch_n5_nf1_w4_l0p5
.ends
.subckt chain IN OUT VDD GND
XP1 A IN VDD VDD switch_p5_nf1_w2_l0p5
XN1 A IN GND GND switch_n5_nf1_w1_l0p5
XP2 OUT A VDD VDD switch_p5_nf1_w8_l0p5
XN2 OUT A GND GND switch_n5_nf1_w4_l0p5
.ends
.subckt odd IN OUT
XN OUT IN IN IN switch_n5_nf1_w1_l0p5
.ends
.subckt mixed IN OUT VDD GND
XR OUT IN GND resistor_string_n2_w0p35_l50
.ends
