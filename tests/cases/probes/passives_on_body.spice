* tile_r: a MIM capacitor and a poly resistor touch the body; only the MOSFET is a body device
.subckt tile_r D G S PW
X0 D G S PW sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
X1 PW D sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X2 D S PW sky130_fd_pr__res_xhigh_po_0p35 l=20
.ends tile_r
