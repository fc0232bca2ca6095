PNP array delta V_BE of the 8 against the 1 at equal emitter current

* 1 uA into each side, base and collector at 0 V
xpnp e1 e8 0 0 pnp_array_w0p68_1to8
ie1 0 e1 1u
ie8 0 e8 1u

* kT/q at the simulator's temperature
bvt vt 0 v = 8.617333262e-5 * (temper + 273.15)

.control
op
let dvbe = v(e1) - v(e8)
let ideal = v(vt) * ln(8)
let error = 100 * (dvbe - ideal) / ideal
let dvbe_mv = 1000 * dvbe
let ideal_mv = 1000 * ideal
echo "dvbe_mv = $&dvbe_mv"
echo "dvbe_ideal_mv = $&ideal_mv"
echo "dvbe_error_pct = $&error"
.endc

.end
