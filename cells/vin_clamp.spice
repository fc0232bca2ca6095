* vin_clamp: MCL from VIN to GND, on while EN_CL is high, and before VDDL is valid while VIN is above a coarse threshold of 1.1 to 1.6 V
.subckt vin_clamp VIN EN_CL VLOW VDDL VDDH GND

* controller's command, held low while VDDL is low
XLS EN_CL ON_CL ONB_CL VLOW GND VDDL VDDH GND level_shifter

* enable
XPE VLOWB VLOW VDDH VDDH switch_p5_nf1_w0p42_l0p5
XNE VLOWB VLOW GND GND switch_n5_nf1_w0p42_l0p5

* PTAT reference on VDDH, about 90 nA at 27 C, off while VLOW is low
XR VDDH RM RS GND resistor_string_n2_w0p35_l50
XPA PG PG VDDH VDDH switch_p5_nf1_w2_l4
XPB NG PG RS VDDH switch_p5_nf4_w2_l4
XNA PG NG GND GND switch_n5_nf1_w1_l8
XNB NG NG GND GND switch_n5_nf1_w1_l8
XPOFF PG VLOW VDDH VDDH switch_p5_nf1_w0p42_l4
XNOFF NG VLOWB GND GND switch_n5_nf1_w0p42_l4

* Start-up. When VLOW rises the two capacitors pull PG down and NG up, and a ramp of the cell
* leaves PG behind VDDH. The off nfet's leakage keeps the zero-current state from being an
* operating point. The capacitors also hold PG and NG still while E and HIGH switch.
XCK PG PG VLOWB mim_array_w3_l3_ab_ba
XCK2 NG NG VLOW mim_array_w3_l3_ab_ba
XLK PG GND GND GND switch_n5_nf1_w5_l0p5

* The trip is a pfet from VIN against the PTAT sink. The sink's rise with temperature
* offsets the fall of the pfet's threshold, and neither depends on the cell voltage.
XPC D VLOWB VIN VIN switch_p5_nf1_w0p42_l16
XNS D NG GND GND switch_n5_nf1_w1_l8
XND D VLOWB GND GND switch_n5_nf1_w0p42_l0p5

* D swings only to VIN, so an nfet against a mirrored pull-up brings it to VDDH levels
XPO E PG VDDH VDDH switch_p5_nf1_w2_l4
XNO E D GND GND switch_n5_nf1_w0p42_l0p5
XPEO E VLOW VDDH VDDH switch_p5_nf1_w0p42_l0p5

* Once HIGH falls, a second mirrored pull-up snaps E high. While the clamp cycles, every 2 us
* or so, the slow edges of E and HIGH would otherwise cost microamps of crossover current in
* the gates that follow.
XPF1 EF PG VDDH VDDH switch_p5_nf4_w2_l4
XPF2 E HIGH EF VDDH switch_p5_nf1_w0p42_l0p5

* HIGH is VIN above the threshold
XPH HIGH E VDDH VDDH switch_p5_nf1_w0p42_l2
XNH HIGH E GND GND switch_n5_nf1_w0p42_l2

* MCL's gate is the command or the threshold
XPO1 SO ON_CL VDDH VDDH switch_p5_nf1_w2_l0p5
XPO2 OFF HIGH SO VDDH switch_p5_nf1_w2_l0p5
XNO1 OFF ON_CL GND GND switch_n5_nf1_w1_l0p5
XNO2 OFF HIGH GND GND switch_n5_nf1_w1_l0p5
XDRV OFF GCL VDDH GND driver_mcl
XMCL VIN GCL GND GND switch_n5_nf4_w5_l0p5
.ends
