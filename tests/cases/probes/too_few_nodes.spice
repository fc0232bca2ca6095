* tile_c, extracted by Magic, one device line lost its source node
.subckt tile_c D G S PW
X0 D__label0xt0 G__label1xt0 S__label2xt0 PW__label3xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X1 D__label0xt1 G__label1xt1 PW__label3xt1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
.ends tile_c
