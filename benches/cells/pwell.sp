M1's p-well through a VOUT1 packet, a VBAT packet, the MD return and a double request of MS and MPW, with our drivers

.include corner.sp

* stiff rails; VDDH is the cell and VBAT
vddl vddl 0 1.8
vddg vddg 0 3.6
vddh vddh 0 4.2
vvout1 vout1 0 1.8
vvin vin 0 1.0
l1 vin lx 47u
rl lx vx 5.6

* Commands. The end of each packet is first set late and then moved to the zero crossing
* of the inductor current found in the first run, less the path delay of M1 or MB.
* The double request, with MD on: EN_PW falls at 2150n so that both switches are off, both
* commands rise together at 2250n and EN_S is released first. From 2500n the same again with
* EN_PW released first, so MS closes, and the normal end at 2850n.
ven_d en_d 0 pwl(0 1.8 20n 1.8 20.1n 0 790n 0 790.1n 1.8 1390n 1.8 1390.1n 0 1850n 0 1850.1n 1.8)
ven_ls en_ls 0 pwl(0 0 25n 0 25.1n 1.8 338n 1.8 338.1n 0 1395n 0 1395.1n 1.8 1708n 1.8 1708.1n 0)
ven_1 en_1 0 pwl(0 0 25n 0 25.1n 1.8 790n 1.8 790.1n 0)
ven_b en_b 0 pwl(0 0 1395n 0 1395.1n 1.8 1850n 1.8 1850.1n 0)
ven_s en_s 0 pwl(0 0 338n 0 338.1n 1.8 790n 1.8 790.1n 0 2250n 0 2250.1n 1.8 2400n 1.8 2400.1n 0
+ 2600n 0 2600.1n 1.8 2850n 1.8 2850.1n 0)
ven_pw en_pw 0 pwl(0 1.8 338n 1.8 338.1n 0 790n 0 790.1n 1.8 2150n 1.8 2150.1n 0 2250n 0 2250.1n 1.8
+ 2500n 1.8 2500.1n 0 2600n 0 2600.1n 1.8 2750n 1.8 2750.1n 0 2850n 0 2850.1n 1.8)

xdetect vddl vlow vddh 0 vddl_low_detect
xdelay en_ls en_1 en_b on_1 on_b vddl 0 turn_on_delay

* MLS
xdrv_mls en_ls g_mls vddl 0 driver_mls
xmls vx g_mls 0 0 switch_n5_nf162_w10_l0p5

* M1's gate, and the p-well network
xls_m1 on_1 o_m1 ob_m1 vlow 0 vddl vddg 0 level_shifter
xdrv_m1 ob_m1 g_m1 vddg 0 driver_m1
xpn vx vout1 g_m1 en_s en_pw vlow vddl vddg vddh 0 pwell_network

* MB
xls_mb on_b o_mb ob_mb vlow 0 vddl vddh 0 level_shifter
xdrv_mb ob_mb g_mb vddh 0 driver_mb
xmb vx g_mb vddh vddh switch_p5_nf66_w10_l0p5

* MD
xls_md en_d o_md ob_md vlow 0 vddl vddh 0 level_shifter
xdrv_md ob_md g_md vddh 0 driver_md
xmd vx g_md mds 0 switch_n5_nf2_w5_l0p5
xrd mds vin 0 resistor_string_n1_w2p85_l1p5
* The kit's res_xhigh_po falls in resistance with the voltage across it and turns negative past
* about 12 V, so the loop of the inductor, MD and the resistor has a second DC solution with
* 13 V across the resistor. Three of the fifteen corners found it without this guess.
.nodeset v(mds)=1.0

.control
* fingers of M1's tile in pwell_network, whose body diodes are summed below
let m1_fingers = 106
set model = msky130_fd_pr__nfet_g5v0d10v5

* first run: the zero crossings of the inductor current
save i(l1)
tran 0.1n 2.1u
meas tran m_z1 when i(l1)=0 fall=1 from=400n
meas tran m_z2 when i(l1)=0 fall=1 from=1750n

* M1 and MS off with MPW on at the first, MD 3.1 ns later; MB off at the second, MD 0.8 ns later
let m_a = m_z1 - 1.2n
let m_b = m_a + 0.1n
let m_c = m_a + 3.1n
let m_d = m_c + 0.1n
let m_e = m_z2 - 1.0n
let m_f = m_e + 0.1n
let m_g = m_e + 0.8n
let m_h = m_g + 0.1n
alter @ven_1[pwl] = [ 0 0 25n 0 25.1n 1.8 $&m_a 1.8 $&m_b 0 ]
alter @ven_s[pwl] = [ 0 0 338n 0 338.1n 1.8 $&m_a 1.8 $&m_b 0 2250n 0 2250.1n 1.8 2400n 1.8 2400.1n 0
+ 2600n 0 2600.1n 1.8 2850n 1.8 2850.1n 0 ]
alter @ven_pw[pwl] = [ 0 1.8 338n 1.8 338.1n 0 $&m_a 0 $&m_b 1.8 2150n 1.8 2150.1n 0 2250n 0 2250.1n 1.8
+ 2500n 1.8 2500.1n 0 2600n 0 2600.1n 1.8 2750n 1.8 2750.1n 0 2850n 0 2850.1n 1.8 ]
alter @ven_b[pwl] = [ 0 0 1395n 0 1395.1n 1.8 $&m_e 1.8 $&m_f 0 ]
alter @ven_d[pwl] = [ 0 1.8 20n 1.8 20.1n 0 $&m_c 0 $&m_d 1.8 1390n 1.8 1390.1n 0 $&m_g 0 $&m_h 1.8 ]

* second run, on through the double request: every junction and body diode of M1's tile, and MPW's current
save v(vx) v(vout1) v(g_m1) v(g_md) v(g_mb) i(l1) v(vddh) v(en_pw)
save v(xpn.pw) v(xpn.sel) v(xpn.gms) v(xpn.gpw)
let k = 0
while k < m1_fingers
  save @m.xpn.xm1.xm{$&k}.{$model}[ibd] @m.xpn.xm1.xm{$&k}.{$model}[ibs]
  let k = k + 1
end
foreach extra xsa xsb xms
  save @m.xpn.xm1.{$extra}.{$model}[ibd] @m.xpn.xm1.{$extra}.{$model}[ibs]
end
let k = 0
while k < 4
  save @m.xpn.xmpw.xm{$&k}.{$model}[id]
  let k = k + 1
end
tran 0.1n 2.95u

* the end of the VOUT1 packet's commands, as set after the first run
let m_a = tran1.m_a
let m_c = tran1.m_c

* forward current only, summed over the tile
let ibody = 0 * time
let k = 0
while k < m1_fingers
  let d = @m.xpn.xm1.xm{$&k}.{$model}[ibd]
  let s = @m.xpn.xm1.xm{$&k}.{$model}[ibs]
  let ibody = ibody + (d + abs(d) + s + abs(s)) / 2
  let k = k + 1
end
foreach extra xsa xsb xms
  let d = @m.xpn.xm1.{$extra}.{$model}[ibd]
  let s = @m.xpn.xm1.{$extra}.{$model}[ibs]
  let ibody = ibody + (d + abs(d) + s + abs(s)) / 2
end
let impw = 0 * time
let k = 0
while k < 4
  let impw = impw + abs(@m.xpn.xmpw.xm{$&k}.{$model}[id])
  let k = k + 1
end

* largest forward bias of the p-well over VX, VOUT1 and SEL
let fwd = v(xpn.pw) - v(vx)
let d = v(xpn.pw) - v(vout1)
let fwd = (fwd + d + abs(fwd - d)) / 2
let d = v(xpn.pw) - v(xpn.sel)
let fwd = (fwd + d + abs(fwd - d)) / 2
meas tran m_fwd max fwd from=0 to=2.1u
meas tran m_body max ibody from=0 to=2.1u

* break-before-make at both ends of the VOUT1 drain, and MD after M1 and MPW
meas tran m_pw_off when v(xpn.gpw)=2.1 fall=1
meas tran m_s_on when v(xpn.gms)=1.8 rise=1
meas tran m_s_off when v(xpn.gms)=1.8 fall=1
meas tran m_pw_on when v(xpn.gpw)=2.1 rise=1
meas tran m_m1_off when v(g_m1)=1.8 fall=1 from=400n
meas tran m_md_on when v(g_md)=2.1 rise=1 from=500n

* MPW: through the discharge it is meant for, and outside it
meas tran m_peak_end max impw from=$&m_a to=$&m_c
let m_late = m_a + 20n
meas tran m_peak_a max impw from=0 to=$&m_a
meas tran m_peak_b max impw from=$&m_late to=2.1u
let m_peak = (m_peak_a + m_peak_b + abs(m_peak_a - m_peak_b)) / 2
meas tran m_idle1 avg impw from=0 to=18n
meas tran m_idle2 avg impw from=1000n to=1380n
meas tran m_idle3 avg impw from=2000n to=2100n
meas tran m_ener avg impw from=100n to=300n
let m_quiet = (m_idle1 + m_idle2 + abs(m_idle1 - m_idle2)) / 2
let m_quiet = (m_quiet + m_idle3 + abs(m_quiet - m_idle3)) / 2
let m_quiet = (m_quiet + m_ener + abs(m_quiet - m_ener)) / 2

let fwd_v = m_fwd
let body_ua = 1e6 * m_body
let bbm_start_ns = 1e9 * (m_s_on - m_pw_off)
let bbm_end_ns = 1e9 * (m_pw_on - m_s_off)
let mpw_before_md_ns = 1e9 * (m_md_on - m_pw_on)
let md_after_m1_ns = 1e9 * (m_md_on - m_m1_off)
let mpw_discharge_ua = 1e6 * m_peak_end
let mpw_peak_ua = 1e6 * m_peak
let mpw_quiet_ua = 1e6 * m_quiet
echo "fwd_v = $&fwd_v"
echo "body_ua = $&body_ua"
echo "bbm_start_ns = $&bbm_start_ns"
echo "bbm_end_ns = $&bbm_end_ns"
echo "mpw_before_md_ns = $&mpw_before_md_ns"
echo "md_after_m1_ns = $&md_after_m1_ns"
echo "mpw_discharge_ua = $&mpw_discharge_ua"
echo "mpw_peak_ua = $&mpw_peak_ua"
echo "mpw_quiet_ua = $&mpw_quiet_ua"

* double request: MS held open and MPW on until EN_PW falls, whichever command is released first
meas tran m_gms1 max v(xpn.gms) from=2250n to=2500n
meas tran m_gms2 max v(xpn.gms) from=2600n to=2750n
let gpw_drop = v(vddh) - v(xpn.gpw)
meas tran m_drop1 max gpw_drop from=2270n to=2500n
meas tran m_drop2 max gpw_drop from=2620n to=2750n
meas tran m_req1 when v(en_pw)=0.9 rise=1 from=2200n
meas tran m_on1 when v(xpn.gpw)=2.1 rise=1 from=2200n
meas tran m_req2 when v(en_pw)=0.9 rise=1 from=2550n
meas tran m_on2 when v(xpn.gpw)=2.1 rise=1 from=2550n

* never both on: the lower of the two gates over the whole case
let lower = (v(xpn.gms) + v(xpn.gpw) - abs(v(xpn.gms) - v(xpn.gpw))) / 2
meas tran m_lower max lower from=2150n to=2950n
meas tran m_fwd_both max fwd from=2150n to=2950n

* EN_PW released first: MPW opens before MS closes
meas tran m_ho_pw when v(xpn.gpw)=2.1 fall=1 from=2700n
meas tran m_ho_s when v(xpn.gms)=1.8 rise=1 from=2700n

let both_gms_max_v = (m_gms1 + m_gms2 + abs(m_gms1 - m_gms2)) / 2
let both_gpw_drop_v = (m_drop1 + m_drop2 + abs(m_drop1 - m_drop2)) / 2
let m_on1 = m_on1 - m_req1
let m_on2 = m_on2 - m_req2
let both_mpw_on_ns = 1e9 * (m_on1 + m_on2 + abs(m_on1 - m_on2)) / 2
let both_lower_gate_v = m_lower
let both_fwd_v = m_fwd_both
let both_bbm_ns = 1e9 * (m_ho_s - m_ho_pw)
echo "both_gms_max_v = $&both_gms_max_v"
echo "both_gpw_drop_v = $&both_gpw_drop_v"
echo "both_mpw_on_ns = $&both_mpw_on_ns"
echo "both_lower_gate_v = $&both_lower_gate_v"
echo "both_fwd_v = $&both_fwd_v"
echo "both_bbm_ns = $&both_bbm_ns"
.endc

.end
