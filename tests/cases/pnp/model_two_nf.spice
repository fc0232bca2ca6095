* pnp card cut down to what the hand comparison reads
.subckt sky130_fd_pr__pnp_05v5_W0p68L0p68 c b e mult=1
Qsky130_fd_pr__pnp_05v5_W0p68L0p68 c b e c sky130_fd_pr__pnp_05v5_W0p68L0p68_model
.model sky130_fd_pr__pnp_05v5_W0p68L0p68_model pnp level = 1
+ is = 1.5e-18 bf = 19.35
*+ nf = 1.5
+ nf = '1.028'
+ nf = 1.03
+ ne = 1.6444
+ tnf1 = 1.972e-006 tnf2 = -8.8e-007
.ends sky130_fd_pr__pnp_05v5_W0p68L0p68
.model other_model pnp level = 1
+ nf = 1.2
