* level_shifter: VDDL-level IN to the VDDO domain (VDDH or VDDG); OUT follows IN, OUTB is its complement.
* RST (VDDH level) pulls OUT low and SET pulls OUTB low, so the latch has a defined state while VDDL is
* below its valid level; tie the one not used to GND.
.subckt level_shifter IN OUT OUTB RST SET VDDL VDDO GND

* input inverter on VDDL
XPI INB IN VDDL VDDL switch_p5_nf1_w2_l0p5
XNI INB IN GND GND switch_n5_nf1_w1_l0p5

* pull-downs, four times the latch pull-ups
XN1 OUTB IN GND GND switch_n5_nf2_w2_l0p5
XN2 OUT INB GND GND switch_n5_nf2_w2_l0p5

* cross-coupled latch
XP1 OUTB OUT VDDO VDDO switch_p5_nf1_w1_l0p5
XP2 OUT OUTB VDDO VDDO switch_p5_nf1_w1_l0p5

* default state
XNR OUT RST GND GND switch_n5_nf1_w1_l0p5
XNS OUTB SET GND GND switch_n5_nf1_w1_l0p5
.ends
