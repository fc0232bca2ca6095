* a second .ends with nothing open
.subckt tile_h D G S PW
X0 D G S PW sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.ends tile_h
.ends tile_h
