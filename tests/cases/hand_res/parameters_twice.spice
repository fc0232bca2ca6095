* sheet resistance set twice
.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*0.0}
.param sw_sky130_fd_pr__res_xhigh_po_rs = {2300.0+corner_factor*0.0}
