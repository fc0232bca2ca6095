* sido_control: the stage's controller for the benches, XSPICE comparators and sequencing
* The deck sets td_cmp (comparator delay, 1n to 3n), offset (the sign of every comparator's
* offset, 1, 0 or -1) and i_pk (A).
.subckt sido_control VIN VOUT1 VBAT VDDL VDDG VX SNS_LS SNS_1 SNS_B VREF GND
+ EN_LS EN_1 EN_B EN_D EN_PW EN_S EN_CL CK_G

* offsets referred to what each comparator senses; offset = 1 is the ripple's worst end
.param o_vin = {0.015 * offset}
.param o_vout1 = {-0.015 * offset}
.param o_vbat = {0.010 * offset}
.param o_peak = {0.05 * offset}
.param o_zero = {0.2m * offset}

* voltage comparators, each input the sensed voltage less its threshold
bc_vin c_vin GND v = v(VIN) - 1.0 - o_vin
bc_vinhi c_vinhi GND v = v(VIN) - 1.1 - o_vin
bc_vinlo c_vinlo GND v = v(VIN) - 1.05 - o_vin
bc_vout1 c_vout1 GND v = v(VOUT1) - 1.8 - o_vout1
bc_vbat c_vbat GND v = v(VBAT) - 4.2 - o_vbat
bc_vddg c_vddg GND v = v(VDDG) - v(VDDL) - 1.6
bc_start c_start GND v = v(VIN) - v(VOUT1) + 0.3 - o_vin

* current comparators on the stage's replicas: VX above SNS_LS is i_L above the reference, and
* VX below SNS_1 or SNS_B is i_L below the offset current
bc_peak c_peak GND v = v(VX) - v(SNS_LS)
bc_zero1 c_zero1 GND v = v(SNS_1) - v(VX)
bc_zerob c_zerob GND v = v(SNS_B) - v(VX)

acmp [c_vin c_vinhi c_vinlo c_vout1 c_vbat c_vddg c_start c_peak c_zero1 c_zerob]
+ [vin_ok vin_hi vin_mid vout1_hi vbat_hi vddg_ok vin_high_start peak zero1 zerob] comparator
.model comparator adc_bridge(in_low=0 in_high=0 rise_delay={td_cmp} fall_delay={td_cmp})

* Reference and offset currents from VREF, each while its switch is commanded on: i_pk, and the
* zero comparator's offset, over each replica's ratio. The ratios are the switches' current over
* their replicas' at tt 27 C and 20 mV (benches/hand/sense_ratio.sp). A 1 um finger carries
* 7 to 8 % less than a tenth of a 10 um one, and the ratio moves by up to 4.5 % over the other
* corners. Each current fades out where its replica's drain leaves the rail by 0.1 to 0.2 V (0.2
* to 0.3 V for MLS's), so that a replica whose gate is still low is not driven to a false voltage.
bref_ls VREF SNS_LS i = {i_pk * (1 + o_peak) / 1746} * u(v(EN_LS) - 0.9) * max(0, min(1, (0.3 - v(SNS_LS)) / 0.1))
bref_1 VREF SNS_1 i = {o_zero / 1152} * u(v(EN_1) - 0.9) * max(0, min(1, (0.2 - abs(v(SNS_1) - v(VOUT1))) / 0.1))
bref_b VREF SNS_B i = {o_zero / 706} * u(v(EN_B) - 0.9) * max(0, min(1, (0.2 - abs(v(SNS_B) - v(VBAT))) / 0.1))

* priority table; the first input of each d_lut is the lowest bit of its index
* VOUT1 below target and VDDG up: VOUT1. VOUT1 above and VBAT below: VBAT. Both above: stop.
* While VIN is above VOUT1 - 0.3 V and VBAT is below target: VBAT (start-up exception).
aroute_1 [vout1_hi vbat_hi vddg_ok vin_high_start] route_1 table_1
.model table_1 d_lut(table_values="0000101000000010" rise_delay=1p fall_delay=1p)
aroute_b [vout1_hi vbat_hi vddg_ok vin_high_start] route_b table_b
.model table_b d_lut(table_values="0100010011001100" rise_delay=1p fall_delay=1p)
aroute_x [vout1_hi vbat_hi vddg_ok vin_high_start] start_exception table_x
.model table_x d_lut(table_values="0000000011001100" rise_delay=1p fall_delay=1p)
ago [route_1 route_b] go or2
.model or2 d_or(rise_delay=1p fall_delay=1p)

* power-on reset for the first 10 ns, so that no latch starts unknown
vpor por_a GND pwl(0 1 10n 1 10.1n 0)
apor [por_a] [por] comparator_fast
apor_b por por_b inv

* A packet starts once VIN has recovered, at least 100 ns after the last one ended. MD needs that
* long to damp the inductor's residual current, which would otherwise pull VX below 0 V while
* VX floats between MD's turn-off and MLS's turn-on (finding D12).
ainv_pkt pkt idle inv
.model inv d_inverter(rise_delay=1p fall_delay=1p)
aidle_d idle idle_d delay_100n
.model delay_100n d_buffer(rise_delay=100n fall_delay=1p)
.model delay_20n d_buffer(rise_delay=20n fall_delay=1p)
astart [idle_d vin_ok go por_b] start and4
.model and4 d_and(rise_delay=1p fall_delay=1p)
.model and3 d_and(rise_delay=1p fall_delay=1p)
apkt start end one lo lo pkt pkt_b latch
.model latch d_srlatch(sr_delay=1p enable_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
aone one high
.model high d_pullup(load=0)

* the route is held for the whole packet
ar1 route_1 idle lo lo r1 r1_b route_hold
ar2 route_b idle lo lo rb rb_b route_hold
ax start_exception idle lo lo rx rx_b route_hold
.model route_hold d_dlatch(data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

* energize once MD is off, at its slowest turn-off; the peak comparator is blanked for 20 ns
als_go pkt ls_go delay_5n
.model delay_5n d_buffer(rise_delay=5n fall_delay=1p)
apeak_en ls_go peak_en delay_20n
apeak_set [peak peak_en] peak_set and2
.model and2 d_and(rise_delay=1p fall_delay=1p)
apeak_done peak_set idle one lo lo peak_done peak_done_b latch
als [ls_go peak_done_b] en_ls_d and2

* drain to the held route until the zero comparator, blanked for 15 ns after the peak
azero_en peak_done zero_en delay_15n
.model delay_15n d_buffer(rise_delay=15n fall_delay=1p)
azero_1 [zero1 r1] zero_at_1 and2
azero_b [zerob rb] zero_at_b and2
azero [zero_at_1 zero_at_b] zero or2
azero_set [zero zero_en pkt] zero_set and3
azero_done zero_set idle one lo lo zero_done zero_done_b latch
adrain_1 [peak_done r1 zero_done_b] en_1_d and3
adrain_b [peak_done rb zero_done_b] en_b_d and3

* End of a packet. After a VBAT packet MD turns on with MB's turn-off. After a VOUT1 packet M1
* and MS turn off together, MPW turns on 0.5 ns later and MD 1 ns after that.
azd05 zero_done zd05 delay_0n5
.model delay_0n5 d_buffer(rise_delay=0.5n fall_delay=1p)
azd15 zero_done zd15 delay_1n5
.model delay_1n5 d_buffer(rise_delay=1.5n fall_delay=1p)
aend_1 [zd15 r1] end_1 and2
aend_b [zero_done rb] end_b and2
aend [end_1 end_b por] end or3
.model or3 d_or(rise_delay=1p fall_delay=1p)
aen_d pkt en_d_d inv

* MPW lets go of M1's p-well 10 ns into a VOUT1 energize phase
apw_rel ls_go pw_rel delay_10n
.model delay_10n d_buffer(rise_delay=10n fall_delay=1p)
azd05_b zd05 zd05_b inv
apw_off [pw_rel r1 zd05_b] pw_off and3
aen_pw pw_off en_pw_d inv

* VIN clamp, on above 1.1 V and off below 1.05 V
avin_lo vin_mid vin_lo inv
acl vin_hi vin_lo one lo lo en_cl_d en_cl_b latch

* Doubler clock, 10 MHz: four whole periods after each VOUT1 packet, and free-running while VDDG
* is below VDDL + 1.6 V. The request is taken on the clock's falling edge so that no pulse is cut.
vclk clk_a GND pulse(0 1 25n 0.1n 0.1n 49.9n 100n)
aclk [clk_a] [clk] comparator_fast
.model comparator_fast adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
aclk_b clk clk_b inv
aend_1_req [zero_done r1] burst_set and2
areq_r [burst_end por] req_reset or2
areq burst_set req_reset one lo lo req req_b latch
aburst req clk_b lo lo burst burst_b dff
.model dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
alo lo low
.model low d_pulldown(load=0)
aburst_end burst burst_end delay_380n
.model delay_380n d_buffer(rise_delay=380n fall_delay=1p)
avddg_low vddg_ok vddg_low inv
aclock_on [burst vddg_low] clock_on or2
ack [clk clock_on] ck_g_d and2

* commands at VDDL levels
aout [en_ls_d en_1_d en_b_d en_d_d en_pw_d en_1_d en_cl_d ck_g_d]
+ [ls_a one_a b_a d_a pw_a s_a cl_a ck_a] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n)
bls EN_LS GND v = v(ls_a) * v(VDDL)
b1 EN_1 GND v = v(one_a) * v(VDDL)
bb EN_B GND v = v(b_a) * v(VDDL)
bd EN_D GND v = v(d_a) * v(VDDL)
bpw EN_PW GND v = v(pw_a) * v(VDDL)
bs EN_S GND v = v(s_a) * v(VDDL)
bcl EN_CL GND v = v(cl_a) * v(VDDL)
bck CK_G GND v = v(ck_a) * v(VDDL)
.ends
