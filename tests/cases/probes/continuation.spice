* tile_f, device lines split over continuation lines, with comments in between
.SUBCKT Tile_F D G S
+ PW SUB
x0 D__label0xt0 G__label1xt0
* a comment inside the device line
+ S__label2xt0 PW__label3xt0
+ SKY130_FD_PR__NFET_G5V0D10V5 ad = 0.7 pd = 5.28
+ as=0.7 ps=5.28 w=5 l=0.5 $ trailing comment
X1 S__label2xt1 G__label1xt1 D__label0xt1 SUB__label4xt0 sky130_fd_pr__nfet_g5v0d10v5
+ w=5 l=0.5
.ENDS
