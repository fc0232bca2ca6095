* sido_stage: the SIDO boost stage, MLS to GND, M1 to VOUT1, MB to VBAT and MD to VIN, with their drivers
.subckt sido_stage VX VIN VOUT1 VBAT VDDL VDDH GND EN_LS EN_1 EN_B EN_D EN_PW EN_S EN_CL CK_G VDDG SNS_LS SNS_1 SNS_B
* VLOW holds every shifter in its default state while VDDL is low
XDET VDDL VLOW VDDH GND vddl_low_detect

* M1 and MB turn on after a delayed copy of EN_LS has fallen
XTOD EN_LS EN_1 EN_B ON_1 ON_B VDDL GND turn_on_delay

* MLS, energize
XDLS EN_LS G_LS VDDL GND driver_mls
XMLS VX G_LS GND GND switch_n5_nf162_w10_l0p5

* M1 on VDDG, with its selector, MS and MPW
XDBL CK_G VDDL VDDG VDDH GND vddg_doubler
XLS1 ON_1 O_1 OB_1 VLOW GND VDDL VDDG GND level_shifter
XD1 OB_1 G_1 VDDG GND driver_m1
XPW VX VOUT1 G_1 EN_S EN_PW VLOW VDDL VDDG VDDH GND pwell_network

* MB on VDDH, held off while VDDL is low
XLSB ON_B O_B OB_B VLOW GND VDDL VDDH GND level_shifter
XDB OB_B G_B VDDH GND driver_mb
XMB VX G_B VBAT VBAT switch_p5_nf66_w10_l0p5

* MD, the damper from VX to VIN. The 1.1 kohm in series sets MD's resistance, near the critical
* damping of L and C_VX, so that the inductor's residual current dies out in the controller's
* 100 ns idle before the next packet lets VX float (finding D12). The switch is kept at under half
* the resistor at every corner so that the gate drive hardly moves the damping.
XLSD EN_D O_D OB_D VLOW GND VDDL VDDH GND level_shifter
XDD OB_D G_D VDDH GND driver_md
XMD VX G_D MDS GND switch_n5_nf2_w5_l0p5
XRD MDS VIN GND resistor_string_n1_w2p85_l1p5

* MCL and its coarse threshold
XCL VIN EN_CL VLOW VDDL VDDH GND vin_clamp

* Current sense. Each replica is one 1 um finger on its switch's gate, 1620, 1060 and 660 times
* narrower than MLS, M1 and MB, so a reference current into SNS_LS (or an offset current
* into SNS_1 or SNS_B) drops what the switch drops at that many times the current.
* M1's replica has its p-well on VOUT1, not on M1's floating p-well.
XSLS SNS_LS G_LS GND GND switch_n5_nf1_w1_l0p5
XS1 SNS_1 G_1 VOUT1 VOUT1 VDDH GND isolated_n5_nf1_w1_l0p5
XSB SNS_B G_B VBAT VBAT switch_p5_nf1_w1_l0p5
.ends
