M1 p-well at the MD return after a VBAT drain, ungated and gated selector

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* tile netlists written into the run folder from medwell.primitives.netlist
.include isolated_n5_nf90_w10_l0p5_sel.spice
.include switch_n5_nf4_w5_l0p5.spice

* VBAT drain, then MD pulls VX to VIN in 2 ns
vx vx 0 pwl(0 4.0 50n 4.0 52n 1.0 252n 1.0)
vout1 vout1 0 1.8
vddh vddh 0 4.2
vgms gms_a 0 3.6

* (a) ungated selector, MS closed throughout
x1 vx 0 vout1 sel_a gms_a pw_a vddh 0 isolated_n5_nf90_w10_l0p5_sel

* (b) gated selector, MS open and MPW holding the p-well
x2 vx 0 vout1 sel_b 0 pw_b vddh 0 isolated_n5_nf90_w10_l0p5_sel
xmpw pw_b vddh 0 0 switch_n5_nf4_w5_l0p5

.control
set num_threads=1

* Trapezoidal integration rang in the tail of (a), as body current that
* changed with the step size. Gear gives the same figures at 10 ps and 5 ps.
option method=gear
set model = msky130_fd_pr__nfet_g5v0d10v5

* body diode currents of every device on the p-well, and of MPW
save vx vout1 pw_a sel_a pw_b sel_b
foreach tile x1 x2
  let k = 0
  while k < 90
    save @m.{$tile}.xm{$&k}.{$model}[ibd] @m.{$tile}.xm{$&k}.{$model}[ibs]
    let k = k + 1
  end
  foreach extra xsa xsb xms
    save @m.{$tile}.{$extra}.{$model}[ibd] @m.{$tile}.{$extra}.{$model}[ibs]
  end
end
let k = 0
while k < 4
  save @m.xmpw.xm{$&k}.{$model}[ibd] @m.xmpw.xm{$&k}.{$model}[ibs]
  let k = k + 1
end

tran 10p 252n 0 10p

* forward current only, summed per p-well
let ibody_a = 0 * time
let ibody_b = 0 * time
let impw_body = 0 * time
let k = 0
while k < 90
  let d = @m.x1.xm{$&k}.{$model}[ibd]
  let s = @m.x1.xm{$&k}.{$model}[ibs]
  let ibody_a = ibody_a + (d + abs(d) + s + abs(s)) / 2
  let d = @m.x2.xm{$&k}.{$model}[ibd]
  let s = @m.x2.xm{$&k}.{$model}[ibs]
  let ibody_b = ibody_b + (d + abs(d) + s + abs(s)) / 2
  let k = k + 1
end
foreach extra xsa xsb xms
  let d = @m.x1.{$extra}.{$model}[ibd]
  let s = @m.x1.{$extra}.{$model}[ibs]
  let ibody_a = ibody_a + (d + abs(d) + s + abs(s)) / 2
  let d = @m.x2.{$extra}.{$model}[ibd]
  let s = @m.x2.{$extra}.{$model}[ibs]
  let ibody_b = ibody_b + (d + abs(d) + s + abs(s)) / 2
end
let k = 0
while k < 4
  let d = @m.xmpw.xm{$&k}.{$model}[ibd]
  let s = @m.xmpw.xm{$&k}.{$model}[ibs]
  let impw_body = impw_body + (d + abs(d) + s + abs(s)) / 2
  let k = k + 1
end

meas tran pw_drain_a find v(pw_a) at=50n
meas tran pw_drain_b find v(pw_b) at=50n
let fwd_vx_a = vecmax(v(pw_a) - v(vx))
let fwd_vout1_a = vecmax(v(pw_a) - v(vout1))
let fwd_vx_b = vecmax(v(pw_b) - v(vx))
let fwd_vout1_b = vecmax(v(pw_b) - v(vout1))
let fwd_mpw_b = vecmax(-v(pw_b))
meas tran pw_end_a find v(pw_a) at=252n
let fwd_vx_end_a = pw_end_a - 1.0

* how long (a) stays past each limit, from the start of the MD edge
* (0 if never past it, 202 if still past it at the end of the run)
let fwd_a = v(pw_a) - v(vx)
let over_0p3v_a = 0
let over_10ua_a = 0
if vecmax(fwd_a) > 0.3
  let over_0p3v_a = 202
  if fwd_vx_end_a < 0.3
    meas tran t_fwd_a when fwd_a=0.3 fall=last
    let over_0p3v_a = 1e9 * (t_fwd_a - 50n)
  end
end
if vecmax(ibody_a) > 10u
  let over_10ua_a = 202
  if ibody_a[length(ibody_a) - 1] < 10u
    meas tran t_ibody_a when ibody_a=10u fall=last
    let over_10ua_a = 1e9 * (t_ibody_a - 50n)
  end
end

let ibody_a_ua = 1e6 * vecmax(ibody_a)
let ibody_b_ua = 1e6 * vecmax(ibody_b)
let impw_body_ua = 1e6 * vecmax(impw_body)

echo "pw_drain_a_v = $&pw_drain_a"
echo "fwd_vx_a_v = $&fwd_vx_a"
echo "fwd_vout1_a_v = $&fwd_vout1_a"
echo "fwd_vx_end_a_v = $&fwd_vx_end_a"
echo "ibody_a_ua = $&ibody_a_ua"
echo "over_0p3v_a_ns = $&over_0p3v_a"
echo "over_10ua_a_ns = $&over_10ua_a"
echo "pw_drain_b_v = $&pw_drain_b"
echo "fwd_vx_b_v = $&fwd_vx_b"
echo "fwd_vout1_b_v = $&fwd_vout1_b"
echo "fwd_mpw_b_v = $&fwd_mpw_b"
echo "ibody_b_ua = $&ibody_b_ua"
echo "impw_body_ua = $&impw_body_ua"
.endc

.end
