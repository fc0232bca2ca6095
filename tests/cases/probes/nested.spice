* tile_i opened twice, as when two files are pasted together
.subckt tile_i D G S PW
X0 D G S PW sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.subckt tile_j D G S PW
X0 D G S PW sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.ends tile_j
.ends tile_i
