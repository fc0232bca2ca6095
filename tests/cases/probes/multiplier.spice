* tile_q: a device with m=2, whose vectors would stand for one copy or both
.subckt tile_q D G S PW
X0 D G S PW sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=1.0
X1 D G S PW sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=2
.ends tile_q
