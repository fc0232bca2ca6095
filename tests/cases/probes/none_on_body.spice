* tile_b, extracted by Magic
.subckt tile_b D G S B
X0 D__label0xt0 G__label1xt0 S__label2xt0 B__label3xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X1 S__label2xt1 G__label1xt1 D__label0xt1 B sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
Rw0 B B__label3xt0 212.162
.ends tile_b
