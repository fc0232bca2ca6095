vddl_low_detect alone at DC, a second source for the default bench's current and release level

.include corner.sp

vddh vddh 0 4.2
vddl vddl 0 1.8
xdetect vddl vlow vddh 0 vddl_low_detect

.control
op
let detect_ua = -1e6 * i(vddh)
echo "detect_ua = $&detect_ua"
dc vddl 0 1.8 0.001
meas dc m_rel find v(vddl) when v(vlow)=2.1 fall=1
let release_v = m_rel
echo "release_v = $&release_v"
.endc

.end
