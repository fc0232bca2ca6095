Switch tile off-current at 4.2 V drain-source

* n tiles, drain at 4.2 V
xmls mls_d 0 0 0 switch_n5_nf162_w10_l0p5
vmls_d mls_d 0 4.2
xmds mds_d 0 0 0 switch_n5_nf2_w5_l0p5
vmds_d mds_d 0 4.2
xmd md_d 0 0 0 switch_n5_nf4_w5_l0p5
vmd_d md_d 0 4.2

* p tile, gate, source and well at 4.2 V
xmb mb_d mb_s mb_s mb_s switch_p5_nf66_w10_l0p5
vmb_s mb_s 0 4.2
vmb_d mb_d 0 0

.control
* The default gmin of 1 pS across every junction adds 4.2 pA per finger,
* which is more than the cold leakage of a whole tile.
option gmin=1e-15
op
let ioff_mls = 1e9 * abs(i(vmls_d))
let ioff_mb = 1e9 * abs(i(vmb_d))
let ioff_md_switch = 1e9 * abs(i(vmds_d))
let ioff_md = 1e9 * abs(i(vmd_d))
echo "ioff_mls_na = $&ioff_mls"
echo "ioff_mb_na = $&ioff_mb"
echo "ioff_md_switch_na = $&ioff_md_switch"
echo "ioff_md_na = $&ioff_md"
.endc

.end
