Mirror finger length at ff 85 C: ratio error of bare kit fingers, W 2 um, 5 uA, L 8 and 16 um

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85

* per length: a diode, and copies with the drain 0.5 V above and below its V_GS
.subckt trio g up dn l=1
x0 g g 0 0 sky130_fd_pr__nfet_01v8 w=2 l={l}
eup fup 0 g 0 1
vup dup fup 0.5
xup dup g 0 0 sky130_fd_pr__nfet_01v8 w=2 l={l}
edn fdn 0 g 0 1
vdn fdn ddn 0.5
xdn ddn g 0 0 sky130_fd_pr__nfet_01v8 w=2 l={l}
.ends

i8 0 g8 5u
x8 g8 up8 dn8 trio l=8
i16 0 g16 5u
x16 g16 up16 dn16 trio l=16

.control
op
let up8 = (-i(v.x8.vup) / 5e-6 - 1) * 100
let dn8 = (i(v.x8.vdn) / 5e-6 - 1) * 100
let up16 = (-i(v.x16.vup) / 5e-6 - 1) * 100
let dn16 = (i(v.x16.vdn) / 5e-6 - 1) * 100
let vgs8 = v(g8)
let vgs16 = v(g16)
echo "l8_vgs_v = $&vgs8"
echo "l8_err_up_pct = $&up8"
echo "l8_err_dn_pct = $&dn8"
echo "l16_vgs_v = $&vgs16"
echo "l16_err_up_pct = $&up16"
echo "l16_err_dn_pct = $&dn16"
.endc

.end
