* tile_l calls a subcircuit of its own, which probes does not descend into
.subckt finger D G S B
X0 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.ends finger
.subckt tile_l D G S PW
X0 D G S PW sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
X1 D G S PW finger
.ends tile_l
