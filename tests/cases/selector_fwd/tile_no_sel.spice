* tile_sel without its SEL port
.subckt tile_sel D G S GMS PW DNW SUB
X0 S__label1xt0 G__label3xt0 D__label0xt0 PW__label4xt2 sky130_fd_pr__nfet_g5v0d10v5 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.5
X1 D__label0xt1 S SEL PW__label4xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X2 S__label1xt1 D SEL PW__label4xt1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X3 SEL GMS PW__label4xt3 PW sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
Rw0 PW PW__label4xt0 120.5
Rw1 PW PW__label4xt1 130.5
Rw2 PW PW__label4xt2 140.5
Rw3 PW PW__label4xt3 150.5
Rw4 D D__label0xt0 3.2
Rw5 D D__label0xt1 3.2
Rw6 S S__label1xt0 3.2
Rw7 S S__label1xt1 3.2
Rw8 G G__label3xt0 500
Cw0 DNW PW 1.2e-13
Cw1 SUB DNW 3.4e-13
.ends tile_sel
