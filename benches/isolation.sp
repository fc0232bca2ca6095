Current into M1's p-well while MPW holds it at 0 V, MS open

* M1 tile off, MS off, SEL left to the selector pair
xm1 m1_d 0 m1_s m1_sel 0 m1_pw m1_dnw 0 isolated_n5_nf106_w10_l0p5_sel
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
set idle_a = "$&idle"
alter vm1_d dc = 4.2
op
let drain = abs(i(vm1_pw))
let worst = $idle_a
if drain > worst
  let worst = drain
end
let isolation = 1e6 * worst
echo "isolation_ua = $&isolation"
.endc

.end
