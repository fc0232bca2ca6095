Current into M1's p-well held at 0 V with the selector ungated

* M1 tile off, SEL tied straight to the p-well (the ungated selector of finding B1)
xm1 m1_d 0 m1_s m1_pw 0 m1_pw m1_dnw 0 isolated_n5_nf90_w10_l0p5_sel
vm1_s m1_s 0 1.8
vm1_d m1_d 0 1.0
vm1_dnw m1_dnw 0 4.2

* MPW stands as an ammeter at 0 V
vm1_pw m1_pw 0 0

.control
* Set gmin low, as in the off-current bench. The default 1 pS across every
* junction adds about 0.5 nA over the tile, more than its own leakage.
option gmin=1e-15

* VX at VIN (idle), then at VBAT (VBAT drain)
op
let idle = abs(i(vm1_pw))
let idle_u = 1e6 * idle
echo "idle_ua = $&idle_u"
let sa = @m.xm1.xsa.msky130_fd_pr__nfet_g5v0d10v5[id]
let sb = @m.xm1.xsb.msky130_fd_pr__nfet_g5v0d10v5[id]
echo "idle_sa_a = $&sa"
echo "idle_sb_a = $&sb"
set idle_a = "$&idle"
alter vm1_d dc = 4.2
op
let drain = abs(i(vm1_pw))
let drain_u = 1e6 * drain
echo "drain_ua = $&drain_u"
let sa = @m.xm1.xsa.msky130_fd_pr__nfet_g5v0d10v5[id]
let sb = @m.xm1.xsb.msky130_fd_pr__nfet_g5v0d10v5[id]
echo "drain_sa_a = $&sa"
echo "drain_sb_a = $&sb"
let worst = $idle_a
if drain > worst
  let worst = drain
end
let isolation = 1e6 * worst
echo "isolation_ua = $&isolation"
.endc

.end
