* inverter: one n and one p tile
.subckt inverter IN OUT VDD GND
XP OUT IN VDD VDD switch_p5_nf1_w2_l0p5
XN OUT IN GND GND switch_n5_nf1_w1_l0p5
.ends
