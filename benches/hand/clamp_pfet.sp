vin_clamp's trip pfet alone, where its current from VIN meets the reference current

.include corner.sp
.include pfet.sp

* the drain near where NO takes E low
vd d 0 0.8
vin vin 0 1.0

.control
dc vin 0.9 2.0 0.001
let isd = i(vd)
meas dc m_trip when isd=$&iref rise=1
let pfet_trip_v = m_trip
echo "pfet_trip_v = $&pfet_trip_v"
.endc

.end
