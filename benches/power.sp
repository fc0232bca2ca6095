Power bench: the stage at its input power over one VOUT1 period, from a steady state set by .ic

* Conditions vdd (VIN), vbat, vout1 and pin_uw come with the corner. Comparator delay and
* offset sign are ours and may be overridden after these defaults.
.param td_cmp = 3n
.param offset = 1
.param i_pk = 6.6588m
.param vout1_start = {1.8 - 0.015 * offset + 0.002}
* VIN's start above its comparator's threshold; above it VBAT packets follow at the least gap
.param vin_above = 0

.include $ROOT/benches/control/sido_control.sp

* source, 2.0 V behind the resistance that gives pin_uw at VIN = vdd
.param r_src = {(2.0 - vdd) * vdd / (pin_uw * 1e-6)}
vsrc src 0 2.0
rsrc src vin {r_src}
* 1 uF holds VIN within about 2 mV over a packet, as the condition VIN = 1.0 V asks
cin vin 0 1u

* the inductor, metered
vm_l vin l_in 0
l1 l_in l_mid 47u
resr l_mid vx 5.6

* VOUT1 with 100 nF and a sink of 18 % of the input power
cvout1 vout1 0 100n
iload vout1 0 {0.18 * pin_uw * 1e-6 / vout1}

* supplies, each metered by its own source; VREF is the sense's reference on VDDL
vvbat vbat 0 {vbat}
vvddh vddh 0 {vbat}
vvddl vddl 0 {vout1}
vvref vref 0 {vout1}

* the stage's VIN and VOUT1 pins through meters
vm_vin vin st_vin 0
vm_vout1 st_vout1 vout1 0

xstage vx st_vin st_vout1 vbat vddl vddh 0 en_ls en_1 en_b en_d en_pw en_s en_cl ck_g vddg
+ sns_ls sns_1 sns_b sido_stage
xcontrol vin vout1 vbat vddl vddg vx sns_ls sns_1 sns_b vref 0
+ en_ls en_1 en_b en_d en_pw en_s en_cl ck_g sido_control

.ic v(vin)={vdd + 0.015 * offset + vin_above} v(vout1)={vout1_start} v(vddg)=3.53
+ v(vx)={vdd + 0.015 * offset + vin_above}

.control
save v(vin) v(vx) v(vout1) v(vbat) v(vddl) v(vddh) v(vref) v(vddg) v(en_1) v(en_b) v(en_d)
+ v(xstage.g_1) v(xstage.g_b) v(xstage.g_ls) v(xstage.g_d)
+ i(vm_l) i(vm_vin) i(vm_vout1) i(vvbat) i(vvddh) i(vvddl) i(vvref)
tran 1n 22u

* start figure: i_L at the first VOUT1 turn-on command, bounding a false operating point
meas tran t_a when v(en_1)=0.9 rise=1
meas tran t_b when v(en_1)=0.9 rise=2
meas tran il_start find i(vm_l) at=t_a
meas tran il_peak max i(vm_l) from=t_a to=t_b

* power integrals over the window, one VOUT1 period between two M1 turn-on commands
let p_in = v(vin) * (i(vm_l) + i(vm_vin))
let p_vout1 = v(vout1) * i(vm_vout1)
let p_vbat = v(vbat) * i(vvbat)
let p_vddl = -1 * v(vddl) * i(vvddl)
let p_vddh = -1 * v(vddh) * i(vvddh)
let p_sense = -1 * v(vref) * i(vvref)
meas tran e_in integ p_in from=t_a to=t_b
meas tran e_vout1 integ p_vout1 from=t_a to=t_b
meas tran e_vbat integ p_vbat from=t_a to=t_b
meas tran e_vddl integ p_vddl from=t_a to=t_b
meas tran e_vddh integ p_vddh from=t_a to=t_b
meas tran e_sense integ p_sense from=t_a to=t_b

* losses that the bench can separate: ESR, and each switch's conduction while its gate is past
* half its swing
let i_l = i(vm_l)
let p_esr = 5.6 * i_l * i_l
let on_ls = v(xstage.g_ls) gt 0.5 * v(vddl)
let on_1 = v(xstage.g_1) gt 0.5 * v(vddg)
let on_b = v(xstage.g_b) lt 0.5 * v(vddh)
let on_d = v(xstage.g_d) gt 0.5 * v(vddh)
let p_mls = v(vx) * i_l * on_ls
let p_m1 = (v(vx) - v(vout1)) * i_l * on_1
let p_mb = (v(vx) - v(vbat)) * i_l * on_b
let p_md = (v(vx) - v(vin)) * i_l * on_d
meas tran e_esr integ p_esr from=t_a to=t_b
meas tran e_mls integ p_mls from=t_a to=t_b
meas tran e_m1 integ p_m1 from=t_a to=t_b
meas tran e_mb integ p_mb from=t_a to=t_b
meas tran e_md integ p_md from=t_a to=t_b

* packets in the window, counted by their turn-on commands
let n_t = length(time)
let t_mid = time[1,n_t-1]
let in_window = (t_mid gt t_a - 0.5n) * (t_mid lt t_b - 0.5n)
let on_cmd = v(en_1) gt 0.9
let rises = ((on_cmd[1,n_t-1] - on_cmd[0,n_t-2]) gt 0.5) * in_window
let n_vout1_packets = mean(rises) * length(rises)
let on_cmd = v(en_b) gt 0.9
let rises = ((on_cmd[1,n_t-1] - on_cmd[0,n_t-2]) gt 0.5) * in_window
let n_vbat_packets = mean(rises) * length(rises)

* i_L at every packet's start (MD's turn-off command) over the whole run, least and greatest
let i_mid = i(vm_l)[1,n_t-1]
let on_cmd = v(en_d) lt 0.9
let falls = (on_cmd[1,n_t-1] - on_cmd[0,n_t-2]) gt 0.5
let n_starts = mean(falls) * length(falls)
let il_residual_min = vecmin(falls * i_mid + (1 - falls))
let il_residual_max = vecmax(falls * i_mid - (1 - falls))

* VOUT1 ripple, VX's extremes and at M1's turn-on, VDDG's droop over the VOUT1 packet
meas tran v_max max v(vout1) from=t_a to=t_b
meas tran v_min min v(vout1) from=t_a to=t_b
let m1_half = v(xstage.g_1) - 0.5 * v(vddg)
let mb_half = v(xstage.g_b) - 0.5 * v(vddh)
meas tran vx_m1 find v(vx) when m1_half=0 rise=1 from=t_a
meas tran vx_max max v(vx) from=t_a to=t_b
meas tran vx_min min v(vx) from=t_a to=t_b
meas tran vx_max_run max v(vx) from=50n
meas tran vx_min_run min v(vx) from=50n
meas tran vddg_before find v(vddg) at=t_a
let t_a1 = t_a + 1u
meas tran vddg_low min v(vddg) from=t_a to=t_a1

let e_out = e_vout1 + e_vbat - e_vddl - e_vddh - e_sense
let efficiency_pct = 100 * e_out / e_in
let ripple_mv = 1e3 * (v_max - v_min)
let vx_on_m1_v = vx_m1
let vx_peak_v = vx_max
let vx_least_v = vx_min
let vx_peak_run_v = vx_max_run
let vx_least_run_v = vx_min_run
let il_residual_min_ma = 1e3 * il_residual_min
let il_residual_max_ma = 1e3 * il_residual_max
let vddg_droop_v = vddg_before - vddg_low
let period_us = 1e6 * (t_b - t_a)
let il_start_ma = 1e3 * il_start
let il_peak_ma = 1e3 * il_peak
let e_in_pj = 1e12 * e_in
let e_vout1_pj = 1e12 * e_vout1
let e_vbat_pj = 1e12 * e_vbat
let e_vddl_pj = 1e12 * e_vddl
let e_vddh_pj = 1e12 * e_vddh
let e_sense_pj = 1e12 * e_sense
let e_esr_pj = 1e12 * e_esr
let e_mls_pj = 1e12 * e_mls
let e_m1_pj = 1e12 * e_m1
let e_mb_pj = 1e12 * e_mb
let e_md_pj = 1e12 * e_md
let e_rest_pj = e_in_pj - e_vout1_pj - e_vbat_pj - e_esr_pj - e_mls_pj - e_m1_pj - e_mb_pj - e_md_pj
echo "efficiency_pct = $&efficiency_pct"
echo "ripple_mv = $&ripple_mv"
echo "vx_on_m1_v = $&vx_on_m1_v"
echo "vx_peak_v = $&vx_peak_v"
echo "vx_least_v = $&vx_least_v"
echo "vx_peak_run_v = $&vx_peak_run_v"
echo "vx_least_run_v = $&vx_least_run_v"
echo "vddg_droop_v = $&vddg_droop_v"
echo "period_us = $&period_us"
echo "il_start_ma = $&il_start_ma"
echo "il_peak_ma = $&il_peak_ma"
echo "n_starts = $&n_starts"
echo "il_residual_min_ma = $&il_residual_min_ma"
echo "il_residual_max_ma = $&il_residual_max_ma"
echo "n_vout1_packets = $&n_vout1_packets"
echo "n_vbat_packets = $&n_vbat_packets"
echo "e_in_pj = $&e_in_pj"
echo "e_vout1_pj = $&e_vout1_pj"
echo "e_vbat_pj = $&e_vbat_pj"
echo "e_vddl_pj = $&e_vddl_pj"
echo "e_vddh_pj = $&e_vddh_pj"
echo "e_sense_pj = $&e_sense_pj"
echo "e_esr_pj = $&e_esr_pj"
echo "e_mls_pj = $&e_mls_pj"
echo "e_m1_pj = $&e_m1_pj"
echo "e_mb_pj = $&e_mb_pj"
echo "e_md_pj = $&e_md_pj"
echo "e_rest_pj = $&e_rest_pj"

* MB's turn-on while charging; with the battery full (above 4.205 V) no VBAT packet may be sent
let vbat_set = v(vbat)[0]
if vbat_set lt 4.205
  meas tran t_b_on when mb_half=0 fall=1 from=t_a
  meas tran vx_mb find v(vx) at=t_b_on
  let vx_on_mb_v = vx_mb
  echo "vx_on_mb_v = $&vx_on_mb_v"

  * MD's decay of the residual after the window's first VBAT packet, from 20 ns after MB's
  * turn-off command, once VX has come down to VIN; printed only where a residual is left
  meas tran t_mb_off when v(en_b)=0.9 fall=1 from=t_a
  let t_decay0 = t_mb_off + 20n
  meas tran il_decay0 find i(vm_l) at=t_decay0
  if abs(il_decay0) gt 50u
    let il_decay1 = il_decay0 * exp(-1)
    let t_decay_end = t_decay0 + 1u
    let il_rel = i(vm_l) - il_decay1
    meas tran t_decay1 when il_rel=0 cross=1 from=t_decay0 to=t_decay_end
    let md_decay_ns = 1e9 * (t_decay1 - t_decay0)
    echo "md_decay_ns = $&md_decay_ns"
  end
end
.endc

.end
