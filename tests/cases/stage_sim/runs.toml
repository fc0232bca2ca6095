[bench.power]
efficiency_pct = {}
ripple_mv = {max = 20}
vx_on_mb_v = {}

[[run]]
name = "tt_27_3n_free"
bench = "power"
corner = "tt_27"
vbat = 4.0
td_cmp_ns = 3
offset = 0
ci = true
bounds = {efficiency_pct = {min = 80}}

[[run]]
name = "ss_85_full_1n_neg"
bench = "power"
corner = "ss_85"
vbat = 4.22
td_cmp_ns = 1
offset = -1
vin_above_mv = 15
without = ["vx_on_mb_v"]

[[run]]
name = "ss_m20_3n_pos"
bench = "power"
corner = "ss_m20"
vbat = 4.0
td_cmp_ns = 3
offset = 1
ci = true
