* tile_m: a bare MOSFET line on the body, with no kit subcircuit around it
.subckt tile_m D G S PW
X0 D G S PW sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
M1 D G S PW nhv_model w=5 l=0.5
.ends tile_m
