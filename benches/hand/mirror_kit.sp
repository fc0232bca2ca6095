Kit-device output conductance of one mirror finger, W 2 um, L 16 um, 5 uA, tt 27 C

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option savecurrents

* the diode sets V_GS; each copy holds its drain 0.25 or 0.5 V above or below it
iin 0 g 5u
x0 g g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16

eu1 fu1 0 g 0 1
vu1 du1 fu1 0.25
xu1 du1 g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16
eu2 fu2 0 g 0 1
vu2 du2 fu2 0.5
xu2 du2 g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16
ed1 fd1 0 g 0 1
vd1 fd1 dd1 0.25
xd1 dd1 g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16
ed2 fd2 0 g 0 1
vd2 fd2 dd2 0.5
xd2 dd2 g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16

.control
op
let g0 = @m.x0.msky130_fd_pr__nfet_01v8[gds] / @m.x0.msky130_fd_pr__nfet_01v8[id]
let gu1 = @m.xu1.msky130_fd_pr__nfet_01v8[gds] / @m.xu1.msky130_fd_pr__nfet_01v8[id]
let gu2 = @m.xu2.msky130_fd_pr__nfet_01v8[gds] / @m.xu2.msky130_fd_pr__nfet_01v8[id]
let gd1 = @m.xd1.msky130_fd_pr__nfet_01v8[gds] / @m.xd1.msky130_fd_pr__nfet_01v8[id]
let gd2 = @m.xd2.msky130_fd_pr__nfet_01v8[gds] / @m.xd2.msky130_fd_pr__nfet_01v8[id]
let vgs = v(g)
echo "vgs_v = $&vgs"
echo "gds_id_0_per_v = $&g0"
echo "gds_id_up1_per_v = $&gu1"
echo "gds_id_up2_per_v = $&gu2"
echo "gds_id_dn1_per_v = $&gd1"
echo "gds_id_dn2_per_v = $&gd2"
.endc

.end
