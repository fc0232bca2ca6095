* turn_on_delay: ON_1 = EN_1 and ON_B = EN_B, each held low until a delayed copy of EN_LS has fallen.
* The delay is VDDL inverters like driver_mls's, loaded by gate tiles, so it moves with MLS's release.
.subckt turn_on_delay EN_LS EN_1 EN_B ON_1 ON_B VDDL GND

* delay to M1's turn-on
XP1 D1 EN_LS VDDL VDDL switch_p5_nf1_w2_l0p5
XN1 D1 EN_LS GND GND switch_n5_nf1_w1_l0p5
XC1 GND D1 GND GND switch_n5_nf1_w2_l0p5
XP2 D2 D1 VDDL VDDL switch_p5_nf1_w2_l0p5
XN2 D2 D1 GND GND switch_n5_nf1_w1_l0p5
XC2 GND D2 GND GND switch_n5_nf1_w2_l0p5
XP3 D3 D2 VDDL VDDL switch_p5_nf1_w2_l0p5
XN3 D3 D2 GND GND switch_n5_nf1_w1_l0p5
XC3 GND D3 GND GND switch_n5_nf1_w2_l0p5
XP4 LATE_1 D3 VDDL VDDL switch_p5_nf1_w2_l0p5
XN4 LATE_1 D3 GND GND switch_n5_nf1_w1_l0p5

* command complements
XP7 EN_1B EN_1 VDDL VDDL switch_p5_nf1_w2_l0p5
XN7 EN_1B EN_1 GND GND switch_n5_nf1_w1_l0p5
XP8 EN_BB EN_B VDDL VDDL switch_p5_nf1_w2_l0p5
XN8 EN_BB EN_B GND GND switch_n5_nf1_w1_l0p5

* ON_1 = not (EN_1B or LATE_1)
XP9 S1 EN_1B VDDL VDDL switch_p5_nf1_w4_l0p5
XP10 ON_1 LATE_1 S1 VDDL switch_p5_nf1_w4_l0p5
XN9 ON_1 EN_1B GND GND switch_n5_nf1_w1_l0p5
XN10 ON_1 LATE_1 GND GND switch_n5_nf1_w1_l0p5

* ON_B = not (EN_BB or LATE_1). MB's own shifter and four-stage driver already put it about
* 0.4 ns behind M1, and any later its gate falls after VX has passed a 3.0 V cell.
XP11 SB EN_BB VDDL VDDL switch_p5_nf1_w4_l0p5
XP12 ON_B LATE_1 SB VDDL switch_p5_nf1_w4_l0p5
XN11 ON_B EN_BB GND GND switch_n5_nf1_w1_l0p5
XN12 ON_B LATE_1 GND GND switch_n5_nf1_w1_l0p5
.ends
