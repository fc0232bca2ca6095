Bare kit pnp units, 1 against 8, delta V_BE at 1 uA a side, tt 27 C

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

xq0 0 0 e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq3 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq4 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq5 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq6 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq7 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq8 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68
ie1 0 e1 1u
ie8 0 e8 1u

.control
op
let dvbe_mv = 1000 * (v(e1) - v(e8))
echo "dvbe_mv = $&dvbe_mv"
.endc

.end
