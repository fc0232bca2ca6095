* tile_o: a well diode on the body, whose current no MOSFET vector carries
.subckt tile_o D G S PW DNW
X0 D G S PW sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
X1 PW__label3xt0 DNW sky130_fd_pr__diode_pw2nd_05v5 area=100 pj=40
.ends tile_o
