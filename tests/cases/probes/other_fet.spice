* tile_k: a 20 V device on the body, whose inner device name is not known
.subckt tile_k D G S PW
X0 D G S PW sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
X1 D G S PW sky130_fd_pr__nfet_20v0 w=30 l=0.5
.ends tile_k
