* tile_a, extracted by Magic
.subckt tile_a D G S PW SUB
X0 D__label0xt0 G__label1xt1 S__label2xt0 PW__label3xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.5
X1 S__label2xt1 G__label1xt0 D__label0xt1 PW sky130_fd_pr__nfet_g5v0d10v5 ad=1.4 pd=10.28 as=0.7 ps=5.28 w=10 l=0.5
X2 D__label0xt2 G__label1xt2 S__label2xt2 SUB__label4xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
Rw0 PW PW__label3xt0 212.162
Rw1 D D__label0xt0 3.19
Cw0 PW__label3xt0 SUB 2.1e-16
.ends tile_a
