MiM array group capacitance at 1 MHz

* TA driven, TB and BOT at ground
xta ta_drive 0 0 mim_array_w10_l10_bbab_abbb_bbba_babb
vta ta_drive 0 dc 0 ac 1

* TB driven, TA and BOT at ground
xtb 0 tb_drive 0 mim_array_w10_l10_bbab_abbb_bbba_babb
vtb tb_drive 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg
let ca = imag(-i(vta)) / (2 * pi * 1e6)
let cb = imag(-i(vtb)) / (2 * pi * 1e6)
let ca_pf = ca * 1e12
let cb_pf = cb * 1e12
let ratio = ca_pf / cb_pf
echo "ca_pf = $&ca_pf"
echo "cb_pf = $&cb_pf"
echo "ca_cb_ratio = $&ratio"
.endc

.end
