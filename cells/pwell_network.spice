* pwell_network: M1 with its selector and MS, and MPW holding M1's p-well at GND except in a VOUT1 drain
.subckt pwell_network VX VOUT1 GM1 EN_S EN_PW VLOW VDDL VDDG VDDH GND

* Break-before-make. Each command passes only while the other switch's gate is low, as seen by
* a NOR input on VDDL, so MS and MPW are never on together whatever the command timing.
XPI1 EN_SB EN_S VDDL VDDL switch_p5_nf1_w3_l0p5
XNI1 EN_SB EN_S GND GND switch_n5_nf1_w1_l0p5
XPI2 EN_PWB EN_PW VDDL VDDL switch_p5_nf1_w3_l0p5
XNI2 EN_PWB EN_PW GND GND switch_n5_nf1_w1_l0p5

* MS's NOR also takes EN_PW, so a request for both resolves to MPW on and MS off. EN_PW cuts
* the pull-up at once, before EN_SB can fall, but pulls ON_S down only through two inverters,
* so that MS still opens on EN_SB at the end of a VOUT1 drain and MPW keeps its delay after M1.
* The input inverters' pfets are 3 um to drive the wider stack, which keeps the MS and MPW
* edges of a normal packet where the two-input gates had them.
XPI3 EN_PWD EN_PWB VDDL VDDL switch_p5_nf1_w1_l0p5
XNI3 EN_PWD EN_PWB GND GND switch_n5_nf1_w1_l0p5
XPS1 SS1 EN_SB VDDL VDDL switch_p5_nf1_w8_l0p5
XPS3 SS2 EN_PW SS1 VDDL switch_p5_nf1_w8_l0p5
XPS2 ON_S GPW SS2 VDDL switch_p5_nf1_w8_l0p5
XNS1 ON_S EN_SB GND GND switch_n5_nf1_w1_l0p5
XNS2 ON_S GPW GND GND switch_n5_nf1_w1_l0p5
XNS3 ON_S EN_PWD GND GND switch_n5_nf1_w1_l0p5

* MPW's NOR
XPP1 SP EN_PWB VDDL VDDL switch_p5_nf1_w4_l0p5
XPP2 ON_PW GMS SP VDDL switch_p5_nf1_w4_l0p5
XNP1 ON_PW EN_PWB GND GND switch_n5_nf1_w1_l0p5
XNP2 ON_PW GMS GND GND switch_n5_nf1_w1_l0p5

* MS on VDDG, held open while VDDL is low
XLS ON_S O_S OB_S VLOW GND VDDL VDDG GND level_shifter
XDS OB_S GMS VDDG GND driver_ms

* MPW on VDDH, held closed while VDDL is low
XLP ON_PW O_PW OB_PW GND VLOW VDDL VDDH GND level_shifter
XDP OB_PW GPW VDDH GND driver_mpw
XMPW PW GPW GND GND switch_n5_nf4_w5_l0p5

* M1, its selector pair meeting at SEL and MS, in a p-well in deep n-well on VDDH
XM1 VX GM1 VOUT1 SEL GMS PW VDDH GND isolated_n5_nf106_w10_l0p5_sel

* MS's gate falls by VDDG when it opens and would pull SEL below the floating p-well
* through its overlap, so SEL is held to the p-well by 0.21 pF.
XCSEL SEL SEL PW mim_array_w5_l5_ab_ba
.ends
