Inverter output levels and the current through a 1 Mohm load

.include corner.sp

vdd vdd 0 3.0
vin in 0 0
xinv in out vdd 0 inverter
rload out 0 1meg

.control
op
let out_high_v = v(out)
let load_ua = 1e6 * v(out) / 1e6
echo "out_high_v = $&out_high_v"
echo "load_ua = $&load_ua"
alter vin dc=3.0
op
let out_low_v = v(out)
echo "out_low_v = $&out_low_v"
.endc

.end
