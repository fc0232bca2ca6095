* Excerpt of the kit's continuous/models_global.spice: the two matching constants we read
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-O3 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT
