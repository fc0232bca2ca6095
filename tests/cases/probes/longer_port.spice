* tile_p: port PW_ extends PW, so PW___label5xt0 is a piece of PW_ and not of PW
.subckt tile_p D G S PW PW_
X0 D G S PW__label3xt0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
X1 D G S PW___label5xt0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.ends tile_p
