VIN clamp: commanded on with VDDL valid, and the coarse threshold with VDDL at 0 V

.include corner.sp

.param vcell=4.2 vvalid=1.8 von=1.8 ishort=2m vstart=2.0
vddl vddl 0 dc {vvalid} pwl(0 {vvalid} 1 {vvalid})
ven en 0 {von}
vddh vddh 0 dc {vcell} pwl(0 {vcell} 1 {vcell})
vddh1 vddh1 0 dc {vcell} pwl(0 {vcell} 1 {vcell})
vddh3 vddh3 0 {vcell}
xdetect vddl vlow vddh 0 vddl_low_detect

* the bench's source with 10 nF on VIN, starting at its open-circuit voltage
vsrc src 0 2.0
rsrc src vin1 1k
cin vin1 0 10n
xcl1 vin1 en vlow vddl vddh1 0 vin_clamp

* the source's whole short-circuit current, removed for the coarse runs
isrc 0 vin2 {ishort}
cin2 vin2 0 10n
xcl2 vin2 en vlow vddl vddh 0 vin_clamp

* VIN held at 1.0 V, the clamp's own current and its VDDH current
vin3 vin3 0 1.0
xcl3 vin3 en vlow vddl vddh3 0 vin_clamp

.ic v(vin1)={vstart}

.control
* commanded on, cell at 4.2 and 3.0 V
op
let vin_on_v = v(vin1)
let vin_2ma_v = v(vin2)
echo "vin_on_v = $&vin_on_v"
echo "vin_2ma_v = $&vin_2ma_v"
alterparam vcell = 3.0
reset
op
let vin_on_vbat3_v = v(vin1)
let vin_2ma_vbat3_v = v(vin2)
echo "vin_on_vbat3_v = $&vin_on_vbat3_v"
echo "vin_2ma_vbat3_v = $&vin_2ma_vbat3_v"

* commanded off: what the clamp draws from VIN and VDDH at VIN 1.0 V, cell at 4.2 V
alterparam vcell = 4.2
alterparam von = 0
reset
op
let off_vin_na = -1e9 * i(vin3)
let off_iddh_na = -1e9 * i(vddh3)
echo "off_vin_na = $&off_vin_na"
echo "off_iddh_na = $&off_iddh_na"

* VDDL at 0 V: the coarse threshold holds VIN from the open-circuit voltage
alterparam vvalid = 0
alterparam ishort = 0
reset
tran 10n 40u
meas tran m_max max v(vin1) from=20u to=40u
meas tran m_min min v(vin1) from=20u to=40u
meas tran m_dd avg i(vddh3) from=20u to=40u
meas tran m_vin avg i(vin3) from=20u to=40u
meas tran m_hold avg i(vddh1) from=20u to=40u
let coarse_max_v = m_max
let coarse_min_v = m_min
let coarse_iddh_ua = -1e6 * m_dd
let coarse_vin_ua = -1e6 * m_vin
echo "coarse_max_v = $&coarse_max_v"
echo "coarse_min_v = $&coarse_min_v"
echo "coarse_iddh_ua = $&coarse_iddh_ua"
echo "coarse_vin_ua = $&coarse_vin_ua"
let coarse_hold_iddh_ua = -1e6 * m_hold
echo "coarse_hold_iddh_ua = $&coarse_hold_iddh_ua"

alterparam vcell = 3.0
reset
tran 10n 40u
meas tran m_max max v(vin1) from=20u to=40u
meas tran m_min min v(vin1) from=20u to=40u
meas tran m_dd avg i(vddh3) from=20u to=40u
meas tran m_hold avg i(vddh1) from=20u to=40u
let coarse_max_vbat3_v = m_max
let coarse_min_vbat3_v = m_min
let coarse_iddh_vbat3_ua = -1e6 * m_dd
let coarse_hold_iddh_vbat3_ua = -1e6 * m_hold
echo "coarse_max_vbat3_v = $&coarse_max_vbat3_v"
echo "coarse_min_vbat3_v = $&coarse_min_vbat3_v"
echo "coarse_iddh_vbat3_ua = $&coarse_iddh_vbat3_ua"
echo "coarse_hold_iddh_vbat3_ua = $&coarse_hold_iddh_vbat3_ua"

* the cell between its two ends
alterparam vcell = 3.6
reset
tran 10n 40u
meas tran m_max max v(vin1) from=20u to=40u
meas tran m_min min v(vin1) from=20u to=40u
meas tran m_dd avg i(vddh3) from=20u to=40u
meas tran m_hold avg i(vddh1) from=20u to=40u
let coarse_max_vbat3p6_v = m_max
let coarse_min_vbat3p6_v = m_min
let coarse_iddh_vbat3p6_ua = -1e6 * m_dd
let coarse_hold_iddh_vbat3p6_ua = -1e6 * m_hold
echo "coarse_max_vbat3p6_v = $&coarse_max_vbat3p6_v"
echo "coarse_min_vbat3p6_v = $&coarse_min_vbat3p6_v"
echo "coarse_iddh_vbat3p6_ua = $&coarse_iddh_vbat3p6_ua"
echo "coarse_hold_iddh_vbat3p6_ua = $&coarse_hold_iddh_vbat3p6_ua"

* VIN rising from 0 V with the source, cell at 3.0 V: no false clamp while VIN is low
alterparam vcell = 3.0
alterparam vstart = 0
reset
tran 10n 60u
meas tran m_max max v(vin1) from=0 to=60u
meas tran m_min min v(vin1) from=40u to=60u
let rise_max_vbat3_v = m_max
let rise_min_vbat3_v = m_min
echo "rise_max_vbat3_v = $&rise_max_vbat3_v"
echo "rise_min_vbat3_v = $&rise_min_vbat3_v"

* VDDL falls with VIN at 1.1 V, where the controller left it, and the reference starts cold
alterparam vstart = 1.1
alterparam vvalid = 1.8
reset
alter @vddl[pwl] = [ 0 1.8 0.1u 1.8 0.2u 0 ]
tran 10n 30u
meas tran m_low when v(vlow)=1.5 rise=1
meas tran m_ref when v(xcl1.ng)=0.7 rise=1
meas tran m_max max v(vin1) from=0 to=30u
meas tran m_min min v(vin1) from=1u to=30u
let fall_start_vbat3_us = 1e6 * (m_ref - m_low)
let fall_max_vbat3_v = m_max
let fall_min_vbat3_v = m_min
echo "fall_start_vbat3_us = $&fall_start_vbat3_us"
echo "fall_max_vbat3_v = $&fall_max_vbat3_v"
echo "fall_min_vbat3_v = $&fall_min_vbat3_v"

* the cell connected while VDDL is at 0 V and VIN at 1.1 V, VDDH rising to 3.0 V in 10 us
alterparam vvalid = 0
reset
alter @vddl[pwl] = [ 0 0 1 0 ]
alter @vddh[pwl] = [ 0 0 10u 3.0 ]
alter @vddh1[pwl] = [ 0 0 10u 3.0 ]
tran 10n 40u
meas tran m_max max v(vin1) from=0 to=40u
meas tran m_min min v(vin1) from=20u to=40u
let ramp_max_vbat3_v = m_max
let ramp_min_vbat3_v = m_min
echo "ramp_max_vbat3_v = $&ramp_max_vbat3_v"
echo "ramp_min_vbat3_v = $&ramp_min_vbat3_v"
.endc

.end
