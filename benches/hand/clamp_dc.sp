vin_clamp's coarse threshold at DC, a second source for the clamp bench's coarse runs

.include corner.sp

vddh vddh 0 4.2
vddl vddl 0 0
ven en 0 0
vin vin 0 1.0
xdetect vddl vlow vddh 0 vddl_low_detect
xcl vin en vlow vddl vddh 0 vin_clamp

.control
set nmodel = msky130_fd_pr__nfet_g5v0d10v5
op
let iref_na = 1e9 * @m.xcl.xnb.xm0.{$nmodel}[id]
echo "iref_na = $&iref_na"
dc vin 0.8 2.0 0.001
meas dc m_trip when v(xcl.gcl)=2.1 rise=1
let trip_v = m_trip
echo "trip_v = $&trip_v"
.endc

.end
