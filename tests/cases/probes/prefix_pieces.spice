* tile_e: PW and PWX are two nets, so only X0 and X3 sit on PW
.subckt tile_e D G S PW PWX
X0 D__label0xt0 G__label1xt0 S__label2xt0 PW__label3xt3 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
X1 D__label0xt1 G__label1xt1 S__label2xt1 PWX sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
X2 D__label0xt2 G__label1xt2 S__label2xt2 PWX__label4xt0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
X3 D__label0xt3 G__label1xt3 S__label2xt3 pw sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
X4 D__label0xt4 G__label1xt4 S__label2xt4 PW_label3xt3 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.ends tile_e
