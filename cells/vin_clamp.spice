* vin_clamp: MCL from VIN to GND, on while EN_CL is high, and before VDDL is valid while VIN is above a coarse threshold of 1.1 to 1.6 V
.subckt vin_clamp VIN EN_CL VLOW VDDL VDDH GND

* controller's command, held low while VDDL is low
XLS EN_CL ON_CL ONB_CL VLOW GND VDDL VDDH GND level_shifter

* Coarse threshold on VDDH, biased only while VLOW is high. Q sits two pfet thresholds below
* VDDH, so the limiter's current hardly moves with the cell voltage.
XQ1 Q1 Q1 VDDH VDDH switch_p5_nf1_w0p42_l1
XQ2 Q Q Q1 VDDH switch_p5_nf1_w0p42_l1
XQS1 Q VLOW QA GND switch_n5_nf1_w0p42_l20
XQS2 QA VLOW QB GND switch_n5_nf1_w0p42_l20
XQS3 QB VLOW QC GND switch_n5_nf1_w0p42_l20
XQS4 QC VLOW QD GND switch_n5_nf1_w0p42_l20
XQS5 QD VLOW QE GND switch_n5_nf1_w0p42_l20
XQS6 QE VLOW QF GND switch_n5_nf1_w0p42_l20
XQS7 QF VLOW QG GND switch_n5_nf1_w0p42_l20
XQS8 QG VLOW GND GND switch_n5_nf1_w0p42_l20
XL1 LA Q VDDH VDDH switch_p5_nf1_w0p42_l20
XL2 LB Q LA VDDH switch_p5_nf1_w0p42_l20

* VIN against the limited pull-up. The pfets see VIN too, which offsets the nfet's spread
* over the corners.
XP1 PA VIN LB VDDH switch_p5_nf1_w0p42_l5
XP2 PB VIN PA VDDH switch_p5_nf1_w0p42_l5
XP3 SENSE VIN PB VDDH switch_p5_nf1_w0p42_l5
XN1 SENSE VIN NA GND switch_n5_nf1_w0p42_l20
XN2 NA VIN NB GND switch_n5_nf1_w0p42_l5
XN3 NB VLOW GND GND switch_n5_nf1_w0p42_l0p5
XOFF SENSE VLOW VDDH VDDH switch_p5_nf1_w0p42_l0p5

* HIGH is VIN above the threshold
XPH HIGH SENSE VDDH VDDH switch_p5_nf1_w0p42_l0p5
XNH HIGH SENSE GND GND switch_n5_nf1_w0p42_l0p5

* MCL's gate is the command or the threshold
XPO1 SO ON_CL VDDH VDDH switch_p5_nf1_w2_l0p5
XPO2 OFF HIGH SO VDDH switch_p5_nf1_w2_l0p5
XNO1 OFF ON_CL GND GND switch_n5_nf1_w1_l0p5
XNO2 OFF HIGH GND GND switch_n5_nf1_w1_l0p5
XDRV OFF GCL VDDH GND driver_mcl
XMCL VIN GCL GND GND switch_n5_nf4_w5_l0p5
.ends
