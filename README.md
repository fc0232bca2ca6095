# medwell

medwell is a Python library of laygo2 layout primitives for SKY130 and the energy-harvester power blocks built from them: a single-inductor dual-output boost stage after an RF rectifier (VOUT1 at 1.8 V for the control logic, VBAT charging a Li-ion cell to 4.2 V) and a cold-start Dickson pump. Every primitive is drawn by our own generator on our own technology module (`medwell/tech`), and each generator also writes the primitive's SPICE subcircuit by separate code, so that LVS compares two independent descriptions.

## Commands

```
make               # creates .venv, builds every layout and netlist into build/, prints the cells and the sizing report
make check         # pytest, the sizing report, our layout checks, signoff run on each configuration, then signoff/pending
make sizing        # device data at the five locked corners against the committed table, then the sizing report
make characterise  # device data at all fifteen corners into medwell/sizing/devices.csv, and the report at every corner
make sizes         # rewrites medwell/sizing/sizes.toml from the committed device data
make cell-sim      # the cell benches of benches/cells at tt_27 (CELL_CORNERS=locked for all five), failing on a figure out of bounds
make cell-tables   # the cell benches at the five locked corners (CORNERS=all for all fifteen), as the tables of doc/stage.rst
make cell-figures  # the doubler, drivers and window benches at all fifteen corners into medwell/sizing/cells.csv, for the sizing
make stage-sim     # every run of benches/stage_runs.toml, the stage and its controller at schematic level (STAGE_RUNS=ci for CI's two)
```

`make` needs Python 3.11 (`python3.11`), Magic and the sky130A kit under `$PDK_ROOT`. `make check` also needs ngspice, netgen and `signoff`, the machine's sign-off command, which the project does not carry. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make check` prints at the end. `.ci/run` installs the Debian packages that the machine lacks and then runs `make check` with an empty HOME.

## Primitives

| Primitive | Cells signed off | Export path |
|---|---|---|
| `switch_n5` | `switch_n5_nf162_w10_l0p5` (MLS), `switch_n5_nf2_w5_l0p5` (MD's switch), `switch_n5_nf4_w5_l0p5` (MPW, MCL and the doubler's switches), `switch_n5_nf1_w1_l0p5` (MLS's sense replica, the p-well network's gates), `switch_n5_nf1_w0p42_l0p5` | laygo2 Magic interface, GDS written by Magic |
| `switch_p5` | `switch_p5_nf66_w10_l0p5` (MB), `switch_p5_nf1_w1_l0p5` (MB's sense replica, the p-well network's gates), `switch_p5_nf1_w3_l0p5`, `switch_p5_nf1_w4_l0p5`, `switch_p5_nf1_w8_l0p5` (the p-well network's gates), `switch_p5_nf1_w0p42_l0p5` | laygo2 Magic interface, GDS written by Magic |
| `ptap_ring` | `ptap_ring_w5_h5` | laygo2 Magic interface, GDS written by Magic |
| `nwell_ring` | `nwell_ring_w5_h5` | laygo2 Magic interface, GDS written by Magic |
| `isolated_nfet` | `isolated_n5_nf106_w10_l0p5_sel` (M1 with its selector pair and MS), `isolated_n5_nf1_w1_l0p5` (M1's sense replica), `isolated_n5_nf1_w0p42_l0p5`, `isolated_lvt_nf1_w1_l0p15` (pump diode) | laygo2 Magic interface, GDS written by Magic |
| `matched_pair` | `matched_pair_n_nf8_w4_l1`, `matched_pair_p_nf8_w4_l1` (comparator input pairs) | laygo2 Magic interface, GDS written by Magic |
| `current_mirror` | `current_mirror_n_1to4_nf2_w2_l16` (next release's bias) | laygo2 Magic interface, GDS written by Magic |
| `mim_array` | `mim_array_w10_l10_bbab_abbb_bbba_babb` (pump capacitors, C_X), `mim_array_w25_l25_abba_baab_nodummy` (a VDDG doubler flying capacitor, no dummy ring) | laygo2 Magic interface, GDS written by Magic |
| `resistor_string` | `resistor_string_n8_w0p35_l50` (pump gate bias, next release reference), `resistor_string_n1_w2p85_l1p5` (MD's series resistor) | laygo2 Magic interface, GDS written by Magic |
| `pnp_array` | `pnp_array_w0p68_1to8` (the next release's bandgap reference) | laygo2 Magic interface, GDS written by Magic |

### Switch tiles

Cell names carry the parameters: `nf` fingers of `w` um at length `l` um, with `p` for the decimal point. A switch tile is a nfet_g5v0d10v5 or pfet_g5v0d10v5 with its fingers folded into rows. Sources and drains are strapped on met2 across each row and combed on met3, with the drain bus at the top and the source bus at the bottom. Each bus runs from the outermost strap of its own net to the outer edge of the ring, 2.55 um wide on MLS and MB, so that 7 mA peak taken from the middle of a bus is about 1.4 mA/um on each side. The kit's documents give no electromigration limit, and we size met3 against the 1.5 mA/um that the open-source kit's maintainers estimate for met3 and met4. The gate is contacted between the rows and strapped on met1 on both sides. Every n-channel tile sits in a p-tap ring and every p-channel tile in an n-well ring, which is also the tile's body terminal.

| Port | Layer | Place |
|---|---|---|
| D | met3 (met1 when nf = 1) | drain bus along the top |
| S | met3 (met1 when nf = 1) | source bus along the bottom |
| G | met1 | left gate strap |
| B | met1 | bottom side of the ring |

A bad parameter (nf below 1, a width or length below the kit's minimum, a value off the 5 nm grid, a device other than the two above) raises `ParameterError` naming the parameter and its limit, before anything is written. With more than one finger the width must be at least 1.16 um, so that each of the two met2 straps holds its via1 cuts and its via2 cuts to the comb. Magic leaves a cut out of a via area too small for it, and at 1.12 um LVS found the drain and source columns open (a probe run of `switch_n5_nf2_w1p12_l0p5`, not signed off). The same holds for the isolated tile.

laygo2 0.6.9 also has a gdspy export, but it writes pin labels on GDS layer 0 and does not apply instance transforms. The Magic path paints Magic's own layer types, labels the pins as ports, and lets Magic grow the implants, the thick-oxide marker (hvi) and npc when it writes the GDS. `tests/test_export.py` reads the written GDS back and checks its layers, labels, orientation and device sizes.

### Isolated tile

`isolated_nfet` places nfet_g5v0d10v5 or nfet_01v8_lvt fingers in a p-well of their own. The fingers are folded, strapped and combed as in a switch tile. Around them lie three rings: a p-tap ring that is the p-well's body terminal, an n-well ring with an n-tap over the edge of the deep n-well (0.41 um outside it and 1.04 um inside, nwell.5 and nwell.6), and a p-tap ring to the substrate. The p-well tap ring is kept 0.3 um from the core, because Magic rebuilds the p-well from diffusion and tap when it reads the GDS and leaves it in pieces where they are more than about 1.1 um apart.

Extra devices in the same p-well stand in a row beside the top row of fingers, each with its gate contacted to its left. Their nets run on met2 bands across that row, so S and D continue the fingers' own straps and PW drops onto the p-well tap ring. M1's cell carries its selector pair (SA from D to SEL with its gate on S, SB from S to SEL with its gate on D) and MS from SEL to the p-well, each 5 um by 0.5 um. The 1.8 V tile paints its channel as Magic's low-threshold nfet, which adds the lvtn implant, and has no hvi.

| Port | Layer | Place |
|---|---|---|
| D, S | met3 (met1 when nf = 1) | drain bus along the top, source bus along the bottom, both out to the substrate ring's outer edge |
| G | met1 | left gate strap |
| SEL, GMS (M1's cell) | met2 | bands beside the top row |
| PW | met1 | bottom side of the p-well tap ring |
| DNW | met1 | bottom side of the n-tap ring |
| SUB | met1 | bottom side of the substrate ring |

A bad parameter of the isolated tile raises `ParameterError` as for the switches. It also does so for extra devices that are named twice, that use G, DNW or SUB, that are shorter than 0.4 um (no room for the gate riser), taller than the row, or that need more met2 bands than the row holds.

### Matched pair

`matched_pair` places two nfet_01v8 (or two pfet_01v8) devices of `nf` fingers each in one row, in common centroid. A unit is two fingers around their own drain, so every unit has source at both ends, and the units follow the pattern ABBA (nf = 4) or ABBAABBA (nf = 8). A dummy finger at each end of the row shares the end source column. The dummies' gates, sources and drains are all on S, so they stay off and LVS drops them as shorted devices. G1 (device A) is contacted below the row and G2 above it, each strapped on met1 along the row. D1, S and D2 run on met2 bands across the row and drop onto their own columns. The n pair sits in a p-tap ring and the p pair in an n-well ring, which is also its n-well's tap.

| Port | Layer | Place |
|---|---|---|
| D1, S, D2 | met2 | bands across the row, bottom up |
| G1 | met1 | strap below the row |
| G2 | met1 | strap above the row |
| B | met1 | bottom side of the ring |

The pairs carry the next release's VOUT1 and VBAT comparators. The comparator table allows 15 mV at VOUT1 and 10 mV at VBAT, the latter after a trim and at the divided 1.2 V node, where it is about 2.9 mV. We sized the pair so that its own 3-sigma offset takes a small part of the VOUT1 budget and sets a trim range of a few mV for VBAT. The kit gives each device a threshold sigma of sw_mm_vth0/sqrt(W*L) with sw_mm_vth0 = 3.356 mV*um for nfet_01v8 and 5.856 mV*um for pfet_01v8 ("Matching constants" in the kit's continuous models_global.spice), drawn once for each finger. The pair's A_VT is therefore sqrt(2) times that, 4.75 and 8.28 mV*um, and the nfet's delvto multiplies its whole threshold shift by a size factor, 1.098 at 4 um by 1 um. With 8 fingers of 4 um by 1 um a side (32 um^2) the Pelgrom 3-sigma is 2.76 mV for the n pair and 4.39 mV for the p pair. A length of 1 um keeps the gate near 0.27 pF a side; halving the area would cost a factor of 1.41 in offset.

A bad parameter raises `ParameterError`: a device other than the two, nf that is not a multiple of 4 (zero, odd, 2 or 6 cannot be common-centroid with source at every unit's end) or above 16, a width or length outside the kit's model bins (0.42 to 1010 um, 0.15 to 20.2 um, upper ends excluded), a width below 1.68 um (three met2 bands, each holding a via1 cut) or above 27.57 um (LU.2).

### Current mirror

`current_mirror` is a row of nfet_01v8 units of equal W and L, one input unit and N output units, with a dummy finger at each end and a p-tap ring around the row. The units stand in common centroid: the device with an odd unit count takes the centre slot and each half holds half of either device, mirrored about the centre. A unit with an even number of fingers begins and ends on a source column, so neighbouring units share their sources. A unit with an odd number ends on its own drain, and the next unit shares that column only if it belongs to the same device. Otherwise the diffusion is broken (0.27 um, difftap.3), and a break beside the centre unit is matched on its other side so that the gates stay symmetric. The signed-off 1:4 cell is `OUT OUT IN OUT OUT` between the dummies, each unit two fingers of 2 um by 16 um. Sources, the output drains and the input drain run on three met2 bands across the row (S at the bottom, IN at the top). The active gates share a poly bar above the row, strapped on met1 to a strap at the right end that drops onto the IN band, so IN is the diode-connected input. Each dummy has its own poly contact below the row, tied to its outer source column, so every terminal of a dummy is S.

| Port | Layer | Place |
|---|---|---|
| IN | met1 | gate strap at the right end of the row |
| OUT | met2 | middle band |
| S | met2 | bottom band |
| B | met1 | bottom side of the ring |

We chose L from the output conductance. At V_DS 0.5 V below the input the output nears saturation, so that side sets the length, and ff 85 C is its worst corner. Bare kit fingers at 5 uA each (10 uA into a two-finger unit) give -1.96 % there with L = 8 um and -1.09 % with L = 16 um, and +0.55 % and +0.39 % at 0.5 V above (`benches/hand/mirror_length.sp`). We took 16 um, which leaves about 0.9 points under the 2 % limit. Longer fingers would help further, but the row is already 196 um long, and a longer finger raises V_GS, while the output at V_GS + 0.5 V must stay inside the kit's 1.95 V. The extracted mirror's V_GS is at most 1.22 V (ss 85 C), which `benches/mirror.sp` prints as `mirror_vgs_v`.

A bad parameter raises `ParameterError` naming it: a zero unit count, an input and an output count that are both odd (no slot for either but the centre), a width or length outside the kit's nfet_01v8 model bins (W from 0.42 um and L from 0.15 um, each up to but not including 1010 um and 20.2 um). The upper ends are our margin: a probe run of ngspice 45 found a bin at L = 20.2 um and W = 1010 um, a width under 1.68 um (three met2 bands, each holding a via1) or over 27.57 um (LU.2). The ring check (`make ring-check`) finds tiles by their 5 V or deep-n-well gates and does not judge this cell. `tests/test_mirror.py` checks that its diffusion lies inside its closed tap ring.

### MiM array

`mim_array` is a grid of sky130_fd_pr__cap_mim_m3_1 units, each a capm top plate of `w` by `l` um on one met3 sheet that is the common bottom plate BOT. The active units form two groups, TA and TB, given as a pattern of rows read from the top as drawn, and the cell name carries that pattern. A ring of dummy units of the same size surrounds them, so every active unit sees the same neighbours when capm is etched. The library instance has 10 x 10 um units (about 207 fF each at tt) and a 4 x 4 active array, 36 units in all. TA holds 4 units, one in every row and every column, and TB the other 12:

```
B B A B
A B B B
B B B A
B A B B
```

A 1:3 array gives 0.83, 2.5 or 3.3 pF depending on how the block ties TA and TB, which covers C_X and the pump's stage capacitors from one instance. The unequal groups also make a swapped group visible in every figure. The 45 pF VDDG reservoir needs about 220 such units, so it is a block-level array of its own and is not the signed-off instance, which keeps the primitives' sign-off short.

Each top plate is covered by a via3 contact area (capm 0.26 um around the cuts, capm.4) under a met4 plate. The met4 plate reaches into the row gap above or below its unit and joins its group's track there. The row gaps alternate between TB and TA tracks, so every active row has one of each beside it and no track crosses another. The TA tracks end on a met4 bus on the left, the TB tracks on one on the right. A pattern is accepted only if both groups have the same centroid, which also rules out an odd group on an even side. Units are 1.5 um apart across a row gap, which holds one 0.8 um track, and 1.2 um apart across a column gap.

A capacitor that is matched to nothing, such as the VDDG reservoir or a flying capacitor, is drawn without the ring (`dummy_ring=False`), and its cell name ends in `_nodummy` (`mim_array_w25_l25_abba_baab_nodummy`). The active units, their plates, tracks and buses and the bottom plate's margin stay as in the ringed array. The outermost tracks then run along the edge of the sheet, 0.15 um past it, because every active row keeps a row gap above and below. The ring costs a unit pitch on every side: the doubler's 7 x 7 reservoir of 20 um units takes 37791 um2 with it and 23058 um2 without, and each 2 x 4 flying capacitor of 25 um units 17168 um2 and 5853 um2 (`medwell.sizing.area.mim_array_area_um2` at commit d25a2e7, measured from the generator's shapes, which Magic writes without growing them; `signoff run signoff/primitives.toml` gives the same 5853.44 um2 for the flying capacitor). `tied_mim_array` in the same module gives, for a capacitance and a unit size, the fewest-unit near-square array without the ring whose TA and TB are tied, with its name, tt capacitance and drawn area.

The two groups share the bottom plate because a continuous met3 sheet avoids the 1.2 um bottom-plate spacing of capm.2b, and because the pump and C_X both hang their capacitors from one node. A block that needs separate bottom plates places two arrays. The bottom plate has about 76 fF to the substrate (Magic), so it should go to the driven node. The dummies' top plates are tied to BOT through via3 in the column gaps. They hold no charge and need no extra port, and LVS sees them as capacitors from BOT to BOT, which the netlist writer lists too. An array without the ring has no via3 outside its units and no BOT-to-BOT devices.

| Port | Layer | Place |
|---|---|---|
| TA | met4 | bus along the left side |
| TB | met4 | bus along the right side |
| BOT | met3 | the bottom plate, labelled along its bottom margin |

Magic extracts the met4 plates as overlapping the met3 sheet, although the capm plate between them shields it, which adds about 8 fF (4 %) to each unit. Tracks, buses and that overlap make the TA group's wiring 86 fF and TB's 187 fF. The cell is extracted with capacitance only (`parasitics = "c"`), because it has no MOS.

A bad parameter raises `ParameterError` before anything is written: a pattern with no unit, rows of unequal length, a letter other than A and B, a group with no unit, groups with different centroids, or `w` or `l` under the 1 um of capm.1 or off the 5 nm grid.

### Resistor string

`resistor_string` places `units` straight res_xhigh_po segments of one kit width side by side and joins them on met1 at alternate ends, so the string runs up one segment and down the next. Every joint is a tap. A dummy segment at each end of the row has both heads tied to the ring, so that the outer units see the same neighbours as the inner ones. The row sits in a p-tap ring, which is the resistors' body terminal SUB.

A segment is a body of Magic's uhrpoly between two xpc heads of 2.16 um, each holding one 0.19 by 2.0 um slot licon. Magic writes the kit's POLYRES marker 80 nm into each head and extracts l as the drawn body plus 0.16 um, which is the length between the front ends of the two slot licons that the kit's model takes. We therefore draw the body l - 0.16 um long. Magic extracts every unit as `sky130_fd_pr__res_xhigh_po_0p35` (or the model of the width chosen) from our drawing.

The library instance is `resistor_string_n8_w0p35_l50`, eight units of 0.35 by 50 um:

- It is about 2.9 Mohm end to end at tt, a few megohms for the pump's gate precharge, and draws 0.6 uA at 1.8 V.
- Each body is 1600 times its unit's two heads, so the heads' spread (plus or minus 12.5 % at the res corners) does not move the taps.
- The kit's mismatch coefficient (4.64 % over sqrt(w*l) in um) gives 1.1 % one sigma for a unit.
- Seven taps in eighths serve both a precharge divider and a reference ladder.
- The cell is 10.6 by 57.2 um (608 um2).

| Port | Layer | Place |
|---|---|---|
| A | met1 | bottom head of the first unit, next to the left dummy |
| T1, T3, T5, T7 | met1 | joints along the top |
| T2, T4, T6 | met1 | joints along the bottom |
| B | met1 | free head of the last unit (bottom for an even count) |
| SUB | met1 | bottom side of the ring |

A bad parameter raises `ParameterError`: a unit count below 1 or not a whole number, a width that is none of the kit's five (0.35, 0.69, 1.41, 2.85 and 5.73 um), l below 0.51 um, and a value off the 5 nm grid. The 0.51 um is Magic's uhrpoly width rule of 0.35 um, which also holds along the body, plus the 0.16 um of the heads.

### PNP array

`pnp_array` places nine sky130_fd_pr__pnp_05v5 units in a 3 x 3 common centroid: the single unit (E1) in the middle and the eight others (E8) around it. Each unit is a square p+ emitter of 0.68 um (or 3.40 um, the kit's other model) in an n-well of its own, ringed by an n-tap base ring 0.27 um from the emitter (difftap.3) and enclosed by the well by 0.18 um (difftap.10). The wells stand 1.27 um apart (nwell.2a) in a p-tap grid, the collector, so every unit also sits in a collector ring, as the kit asks of this device against latch-up. The collector is the substrate, and C is the array's only substrate tap.

Magic paints the well as its `pnp` type and writes it as NWELL under the PNPID marker (82/44), and it reads NWELL and PNPID back as `pnp`. It extracts one device per `pnp` well, named by the emitter's area (0.45 to 0.47 um2 gives sky130_fd_pr__pnp_05v5_W0p68L0p68). A shared well would come out as one device with one of its emitters, which is why each unit has its own. The netlist writer gives one instance per unit with the model's terminals c, b, e in that order, the middle one on E1.

E8 runs on a met2 ring through the eight outer emitters. E1 rises from the middle emitter through a via stack to a met3 strap out to the top edge. The base rings are joined corner to corner by met2 jumpers across the collector strips, clear of the E8 ring.

| Port | Layer | Place |
|---|---|---|
| E1 | met3 | strap from the middle emitter to the top edge |
| E8 | met2 | bottom side of the ring through the outer emitters |
| B | met1 | bottom side of the lower left base ring |
| C | met1 | bottom collector strip |

A bad parameter raises `ParameterError`: an emitter the kit has no model for (anything but 0.68 and 3.40 um), and a ratio other than 8, the only one that a 3 x 3 common centroid around one middle unit gives.

## Rows of our own

Every row is measured by signoff on the extracted netlist, at the five locked corners unless the table says otherwise. The figures below are from `signoff run signoff/primitives.toml -j 2` at commit 40e3bdd, which ended in SIGNOFF OPEN on the two bare-ring LVS items alone. `tests/test_signed_tiles.py` fails when a switch, isolated or resistor-string tile of `cells/sido_stage.spice` or `cells/pwell_network.spice` is not in the configuration's cell list. "Worst" is the corner nearest a limit.

| Row | Limit | tt_27 | Worst (corner) |
|---|---|---|---|
| `ron_mls` (MLS, 162 x 10 um, V_GS 1.8 V, V_DS 50 mV, `benches/ron.sp`) | at most 3.620 ohm | 2.784 | 3.497 (ss_85) |
| `ron_mb` (MB, 66 x 10 um, V_GS -4.0 V) | at most 12.37 ohm | 10.43 | 12.27 (ss_85) |
| `ron_md_switch` (MD's switch, 2 x 5 um) | at most 586.5 ohm | 462.6 | 581.2 (ss_85) |
| `ron_md` (4 x 5 um, the tile of MPW, MCL and the doubler) | at most 293.25 ohm | 223.7 | 283.0 (ss_85) |
| `ioff_mls` (V_DS 4.2 V, `benches/ioff.sp`) | at most 500 nA | 1.83 | 122.4 (ff_85) |
| `ioff_mb` | at most 500 nA | 0.025 | 0.64 (ff_85) |
| `ioff_md_switch` | at most 500 nA | 0.016 | 1.05 (ff_85) |
| `ioff_md` | at most 500 nA | 0.032 | 2.10 (ff_85) |
| `r_md_vbat4` (MD's switch and resistor, gate at 4.0 V, `benches/md_damper.sp`) | 934 to 2000 ohm | 1441 | 1247 (ss_m20), 1670 at ss_85 |
| `r_md_vbat3` (gate at 3.0 V) | 934 to 2000 ohm | 1600 | 1891 (ss_85), 1399 at ss_m20 |
| `ron_m1` | at most 6.607 ohm | 4.764 | 6.142 (ss_85) |
| `selector_fwd_bias` | at most 0.3 V | 0.203 | 0.225 (ff_85) |
| `selector_fwd_diode` | at most 10 uA | 3.0e-6 | 0.0017 (ff_85) |
| `selector_isolation` | at most 1 uA | 6.2e-6 | 3.4e-4 (ff_85) |
| `pair_offset_n` | -3.87 to 3.87 mV, tt only | -3.09 to 3.05 (mean and 3 sigma of 30 samples) | |
| `pair_offset_p` | -6.15 to 6.15 mV, tt only | -4.90 to 4.44 (mean and 3 sigma of 30 samples) | |
| `mirror_err_eq` | -2 to 2 % | -0.025 | -0.029 (sf_m20) |
| `mirror_err_up` | -2 to 2 % | 0.405 | 0.463 (sf_m20) |
| `mirror_err_dn` | -2 to 2 % | -0.818 | -1.118 (ff_85) |
| `mim_ca` | 0.71 to 1.08 pF | 0.910 | 1.022 (ss_85) |
| `mim_cb` | 2.15 to 3.11 pF | 2.660 | 2.996 (ss_85) |
| `mim_ratio` | 0.3267 to 0.36 | 0.3421 | 0.3433 (ss_m20, ff_85) |
| `r_end` | 2095 to 3960 kohm | 2948 | 2506 (ss_m20, ff_85) |
| `tap_error` | at most 0.1 % | 0.0066 | 0.0066 |
| `pnp_dvbe_error` | -6 to 6 % | 5.68 | 5.80 (ss_85) |
| `pnp_dvbe` | 42.7 to 68.0 mV | 56.84 | 67.90 (ss_85) |

The on-resistance limits of the switches are 5.1 kohm*um (n) and 7.1 kohm*um (p) of the bare kit devices at ss 85 C over the total width, plus 15 % for wiring. `ron_md` and `ioff_md` keep their names from when the four-finger tile was MD.

MD is the two-finger switch with `resistor_string_n1_w2p85_l1p5` (about 1.1 kohm of res_xhigh_po) from its source to VIN. `benches/md_damper.sp` holds VX 50 mV above VIN (1.0 V), with the switch's gate at VDDH of a full cell (4.0 V, `r_md_vbat4`) and of a discharged one (3.0 V, `r_md_vbat3`). The upper limit keeps the MD return after a VBAT packet from ringing VX below -0.3 V. An ideal parallel RLC of 47 uH and 1.5 pF, started with VX 3 V above VIN and -0.55 mA in the inductor, takes VX down to -0.05 V at 2.0 kohm and to -0.37 V at 2.8 kohm (a hand calculation, not committed). The lower limit keeps L/(R + 5.6 ohm) at 50 ns or under, so that a 0.6 mA residual falls under 0.1 mA in the controller's 100 ns idle. ngspice leaves out the temperature coefficients of the resistor's body (see Resistor string below), so these rows move with the sheet-resistance corner and the switch alone.

The stretch rows `selector_held_bias` and `selector_held_diode` are described under the isolated tile below.

### Isolated tile

M1's cell is signed off by four rows of our own, each on its extracted netlist at the five locked corners.

| Row | Bench | Limit | Condition |
|---|---|---|---|
| `ron_m1` | `benches/iso_ron.sp` | 6.607 ohm | V_GS 1.8 V, V_SB 0.75 V, V_DS 50 mV. The limit is 6.09 kohm*um of the bare kit device at ss 85 C over 1060 um, plus 15 % for wiring |
| `selector_fwd_bias`, `selector_fwd_diode` | `medwell/benches/selector_fwd.py` | 0.3 V, 10 uA | M1 off, VOUT1 1.8 V, MS closed, the p-well released from 0 V 1 ns before VX rises from 0 to 2.0 V in 1 ns. VX is held 300 ns, then MS opens, MPW takes the p-well to 0 V and VX falls to 1.0 V in 2 ns (the MD return) |
| `selector_isolation` | `benches/isolation.sp` | 1 uA | MS open, the p-well held at 0 V, VOUT1 1.8 V, VX at 1.0 V and at 4.2 V |

The selector bench is a command bench, because the devices are renumbered in the extracted netlist. `medwell/benches/probes.py` finds every device whose bulk is the p-well net or one of its pieces, and the bench sums their forward ibd and ibs and takes the largest forward bias of each junction at the device's own nodes. Both modules run under the system python3 with the standard library only. The probe agrees with an ammeter on a brought-out p-well in a schematic run (`tests/test_probes.py`).

The bench opens MS and closes MPW before MD pulls VX down. With the p-well still a threshold below VOUT1, a falling VX forward-biases M1's drain junction by 0.34 V at ff 85 C when MS stays closed, and the selector's own node by 0.32 V when MS opens during the fall. The p-well network must therefore keep this order. The sequence with MS held closed still runs, as the stretch rows `selector_held_bias` and `selector_held_diode`, and is listed in `signoff/pending`.

### Matched pair

Both rows run `benches/pair_offset.sp` at tt 27 C with 30 fixed-seed mismatch samples. Each side of a pair is diode-connected on its own 10 uA source (the p pair's sources at 1.8 V), and the bench prints V_G1 - V_G2. signoff judges the mean minus and plus 3 sigma against both limits, which are 1.4 times the Pelgrom 3-sigma of the size chosen (2.76 mV for the n pair, 4.39 mV for the p pair), because the mean plus 3 sigma of 30 samples stays within that factor in more than 99 % of seed sets.

### Current mirror

`benches/mirror.sp` puts 10 uA into IN and holds OUT with a follower of V(IN), at V(IN) (`mirror_err_eq`), 0.5 V above it (`mirror_err_up`) and 0.5 V below it (`mirror_err_dn`). The figure is I_OUT / (4 I_IN) - 1 in percent, signed, and the limit of 2 % is the issue's.

### MiM array

`benches/mim.sp` drives one group at 1 MHz with the other group and BOT grounded and prints C = Im(I) / (2 pi f V) for each group (`mim_ca`, `mim_cb`) and their ratio (`mim_ratio`). The capacitance limits are the kit's unit at the cap low and cap high corners plus the wiring, estimated from Magic's metal4 coefficients before the first run. The ratio may lie 2 % below and 8 % above the drawn 1:3, because TA's wiring is the larger share of its group.

### Resistor string

`benches/res_string.sp` holds A at 1 V and B and SUB at 0 V with the taps open, and prints the end-to-end resistance (`r_end`) and the worst tap's distance from its ideal fraction k/8 (`tap_error`). The kit's equations give 2182 kohm (res low, 85 C) to 3809 kohm (res high, -20 C), and the limits of `r_end` widen that by 4 %. The hand calculation puts the shift of a tap from wiring and the substrate voltage coefficient under 0.03 %, while a shorted unit moves the worst tap by at least 7.1 %.

ngspice 45 leaves out the body's tc1 and tc2 of the kit's model, because the model writes the body as a resistor whose value depends on its own voltage. Only the heads follow temperature, so the simulated string keeps its 25 C value at every temperature. The rows at -20 C and 85 C therefore show the sheet-resistance corner alone, while the kit's equations give about 11 % more at -20 C and 14 % less at 85 C. The limits of `r_end` cover the equations' range.

### PNP array

`benches/pnp_dvbe.sp` drives 1 uA from an ideal source into each emitter, with base and collector at 0 V, and prints delta V_BE of E1 over E8 (`pnp_dvbe`) and its error from kT/q*ln 8 at the corner's temperature (`pnp_dvbe_error`). At 1 uA the single unit runs at 2.2 uA/um2 and each of the eight at 0.27 uA/um2, both inside the kit's 0.01 to 10 uA/um2. The limit of the error was set from the model's NF of 1.028 (+2.8 %), high injection at IKF (+0.9 to +1.4 %) and the emitter resistance (+0.5 to +0.7 %), about +4.5 % in all, with 1.5 points kept for what that estimate leaves out. The mV row carries the same band at -20 C and 85 C.

The figures sit 0.2 points under the limit at ss 85 C. The estimate left out the model's reverse Early term (VAR of 4.3 V), which raises the base charge of the unit with the higher V_BE. The bare kit devices of `benches/hand/pnp_kit.sp` give 56.70 mV at tt 27 C against 56.84 mV for the extracted array, and the same deck on a copy of the model card with VAR, IKF or RE taken out in turn gave 0.51, 0.73 and 0.19 mV less (runs made while sizing, not committed).

## Checks of our own

| Command | What it confirms |
|---|---|
| `make ring-check` | `medwell/checks/rings.py`: every switch tile, found by its 5 V gates, lies inside a closed ring of the right kind. An n-channel device over deep n-well, 5 V or 1.8 V, also needs an n-tap ring on an n-well that covers the deep n-well's whole outer edge and an outer p-tap ring clear of every well around both. The 1.8 V pair and mirror are not found by it, and their rings are checked by `tests/test_pair.py` and `tests/test_mirror.py` |
| `make ring-net` | `medwell/checks/ring_net.py`: a bare ring cell is one closed net labelled B with no device (it stands in for LVS, which signoff does not run on a cell with no device) |
| `make ron-compare` | `medwell/checks/ron_compare.py`: the extracted on-resistance at tt 27 C lies between 1.0 and 1.3 times that of the bare kit devices (`benches/hand/ron_kit.sp`, and `benches/hand/ron_m1_kit.sp` for M1) |
| `make hand-compare` | each new primitive's row at tt 27 C against its hand calculation, in the table below |
| `make cell-sim` | `medwell/benches/cell_sim.py`: every deck in `benches/cells` runs at tt_27 in its own folder, and each printed figure lies within its bound in `benches/cells/bounds.toml`. A run that does not complete, an ngspice error line or a missing figure fails it |
| `make stage-sim` | `medwell/benches/stage_sim.py`: each run of `benches/stage_runs.toml` (a bench, a corner, VBAT, the comparators' delay and offset sign) completes in its own folder and each figure lies within its bound, so the power runs at VBAT 4.0 V hold efficiency at 80 % or more and the battery-full runs send no VBAT packet. It exits with 1 on a run that fails or a figure out of bounds, and prints each run's CPU time |

`make hand-compare` reads signoff's `spec/values.csv` of the last run and fails when a figure leaves its band. Each band admits what the hand calculation leaves out and catches a factor of 2, a swapped group or sense, and a wrong unit count. The kit's parameters are read from its model files at run time, through `medwell/tech/kit.py`, which the sizing also uses for the MiM capacitance.

| Module | Hand calculation | Hand | Extracted at tt | Ratio | Band |
|---|---|---|---|---|---|
| `hand_pair` | Pelgrom 3-sigma, sw_mm_vth0 of the kit (sqrt(2) for the pair, delvto's size factor for the nfet) over sqrt(W*L) | 2.763 mV (n), 4.392 mV (p) | 3.068, 4.670 | 1.110, 1.063 | 0.72 to 1.38 |
| `hand_mirror` | width ratio, and 0.5 V times gds/id of the bare kit device by Simpson's rule over three operating points (`benches/hand/mirror_kit.sp`) | 4, +0.4287 %, -0.8637 % | 3.999, +0.4298 %, -0.7933 % | 1.000, 1.003, 0.919 | 0.99 to 1.01 (ratio), 0.7 to 1.4 (terms) |
| `hand_mim` | camimc times area plus cpmimc times perimeter of each group, with m3_dw | 0.826 pF, 2.479 pF, 0.3333 | 0.910, 2.660, 0.3421 | 1.101, 1.073, 1.026 | 1.0 to 1.25 (groups), 0.98 to 1.10 (ratio) |
| `hand_res` | sheet resistance times squares plus two heads, from the kit's equations at 27 C | 2934.1 kohm | 2948.3 | 1.0048 | 0.98 to 1.02 |
| `hand_pnp` | NF*kT/q*ln 8 | 55.29 mV | 56.84 | 1.028 | 0.95 to 1.05 |
| `hand_devices` | the sizing model's device data against signoff's rows and the kit, in the table under Sizing | | | | |
| `hand_cells` | the cell benches' VX slope against i_L/C_VX, M1's driver delays against the same driver into a plain capacitor of M1's gate charge, the default state's VDDH current and release level against the detector alone at DC, the doubler's droop and start-up cycles against charge sharing, and the clamp's VIN against MCL's resistance and against its threshold at DC, and the clamp's DC trip against its trip pfet alone at the reference's current, in `doc/stage.rst` | | | | |
| `hand_sizing` | each figure that the sizing takes from `medwell/sizing/cells.csv` against a fresh tt_27 run of its bench, the model's VX at turn-on and droop against the window and doubler benches, `e_mb_drv_pj` against C*V^2 of `driver_mb`'s nodes, our box of each signed-off capacitor against signoff's area, and the flying capacitor's bottom plate against its extraction, in `doc/stage.rst` | | | | |
| `hand_stage` | the sizing model's efficiency, its losses by category and its E_IN per packet against the power bench's offset-free run at tt 27 C (`make stage-sim`), each within 2 points of E_IN, in `doc/stage.rst` | | | | |
| `hand_md` | L/(R_MD + ESR) at tt 27 C and VBAT 4.0 V, R_MD from the device data (`rsp_md_vgs3v0` over MD's 10 um and `r_md_series`), against `md_decay_ns` of the same power run (`python -m medwell.benches.stage_sim --runs tt_27_3n_free` at 43b7b5f, model at 2a266b1) | 34.09 ns | 32.46 (bench) | 0.952 | 0.7 to 1.4 |

The figures are from the run of commit 40e3bdd named above. Most of the resistor's 0.48 % is the body's temperature coefficient from 25 to 27 C, which ngspice leaves out. The PNP's 2.8 % is high injection, the Early term and the emitter resistance.

The planted fault `guard_ring_deleted` (`tests/faults/guard_ring_deleted.patch`) removes the ring of the four-finger tile `switch_n5_nf4_w5_l0p5` (MPW, MCL and the doubler's switches), and `signoff run` confirms that the ring check catches it (faults, 1 of 1, at 40e3bdd).

## ngspice runs

Every ngspice run that medwell starts goes through `medwell/spice.py`: the selector bench, `ron_compare`, `hand_mirror`, `hand_devices`, `hand_cells`, the cell benches, the stage benches and the device data of the sizing. A caller may pass a dict to receive the run's CPU time, which `make stage-sim` prints. It runs one deck in batch mode in the deck's own folder and writes that folder's `.spiceinit` with one thread (`set num_threads=1`), ngspice's KLU solver (`option klu`) and the kit's compatibility settings (`set ngbehavior=hsa`, `set ng_nomodcheck`), which a caller may replace. The output is kept in a log beside the deck, so `ron_kit.sp` leaves `ron_kit.log`. A run raises `SpiceError`, naming the deck and quoting the log's last ten lines, when ngspice is not on PATH, PDK_ROOT is not set, the deck is missing, ngspice exits with a non-zero status, the hang guard stops it, or any line of the output reports an error. The last case matters because ngspice exits with 0 after an error in a `.control` block.

signoff's own runs use KLU too: `[spice] options = "klu"` in `signoff/primitives.toml` puts `klu` on the `.option` line of the header that every deck and command bench includes. `make signoff` prints how many of the spec logs name the KLU solver (80 of 80 at commit f0a43c5).

With a wider `driver_m1` under trial, KLU once found a false operating point of the cell bench `window` at tt_27 (M1's level shifter latched on against its input), where SPARSE found the right one. The committed cells give the same operating point with both solvers at the five locked corners, and the bench bounds the inductor current at release, so a false point fails its run.

At commit f0a43c5, 18 of the 24 rows of `signoff run signoff/primitives.toml` printed the same values with KLU as the SPARSE run of commit 7916ddd, at every corner. The two mirror rows and `pair_offset_n` moved by less than 3e-6 of their value and `tap_error` by less than 1e-4. The off currents moved most: 0.022 % at tt_27 (`ioff_md`, 0.0322302 to 0.0322231 nA), 0.27 % for `ioff_mls` at ss_m20 (14.6 pA), and 2.9 % for `ioff_md` at ss_m20 (0.284 to 0.276 pA), a current far below ngspice's absolute tolerance of 1 pA. `make sizing` printed the same report, and the device data of the five locked corners were the same to the table's five digits. Over all fifteen corners two figures moved, both `ioff_n` at an fs corner (0.0043299 to 0.0043521 pA/um at fs_m20, 0.15244 to 0.15246 at fs_27), and the committed table was written again by `make characterise`. The report at every corner did not change.

`signoff run signoff/primitives.toml` has a budget of 1500 s on 2 cores. Pinned to 2 cores with taskset on an 8-core machine, it took 651 s with SPARSE at commit 7916ddd (spec 644 s) and 140 s with KLU at commit f0a43c5 (spec 133 s). Those two runs went at the same time on separate cores. Alone in `.ci/run`, again on 2 cores, it took 669 s at 7916ddd and 151 s at 9cac868 (spec 144 s), and the whole of `.ci/run` 803 s and 268 s.

## Sizing

The stage's widths, its peak current and its expected losses come from `medwell/sizing`. We follow the fixed-peak-current DCM model of "Maximizing Power-Transfer Efficiency in Low-Power DC-DC Converters" (sections Energy per Cycle to Maximum Efficiency), with the boost's input energy E_IN = E_L*V_O/(V_O - VIN) per packet and every loss booked per packet. The efficiency at 1 mW follows from the mix of packets: VOUT1 packets feed its 100 uA sink first, and the rest of the input goes to VBAT.

### Device data

`medwell/sizing/devices.py` runs one ngspice deck per corner on single fingers of nfet_g5v0d10v5 and pfet_g5v0d10v5 (L 0.5 um, the junction geometry of an interior finger of our tiles) and writes `medwell/sizing/devices.csv`, all fifteen corners, by `make characterise`. In CI, `make sizing` runs the five locked corners again and fails if any figure differs from the committed table by more than 1e-3.

| Figure | Bias |
|---|---|
| `rsp_mls` | V_GS 1.8 V, V_DS 50 mV |
| `rsp_mb_vbat4v0`, `rsp_mb_vbat3v0` | V_GS -4.0 and -3.0 V, body at VBAT |
| `rsp_m1_vgs1v8`, `rsp_m1_vgs1v7`, `rsp_m1_vgs1v6`, `rsp_m1_vgs1v5`, `rsp_m1_vgs1v4` | source at VOUT1, V_SB 0.75 V, V_GS 1.8 to 1.4 V in steps of 0.1 V (the gate at 3.6 down to 3.2 V) |
| `rsp_md_vgs3v0`, `rsp_md_vgs2v0` | source at VIN, V_SB 1.0 V, V_GS 3.0 and 2.0 V (VDDH at 4.0 and 3.0 V) |
| `r_md_series` | the whole resistor_string tile in series with MD (XRD of `cells/sido_stage.spice`), in ohm, 50 mV across from VIN at 1.0 V with the substrate at 0 V |
| `cg_*` | gate charge over the swing divided by the swing, drain and source at their conducting bias |
| `cd_*` | drain charge over a 0 to 4.2 V ramp divided by 4.2 V, switch off |
| `ioff_n`, `ioff_p` | V_DS 4.2 V, V_GS 0 |

M1 sees less than 1.8 V of drive, since the drawn doubler settles below 2*VDDL and droops by each gate charge, and its on-resistance bends up steeply as the drive falls. The table therefore holds M1 every 0.1 V down to 1.4 V, so the sizing should interpolate between neighbouring points only. A straight line from 1.8 to 1.4 V would read 7.7 % (ff_85) to 19.8 % (ss_m20) above the 1.6 V point at the locked corners, and 27.5 % above it at fs_m20 (`python -m medwell.sizing.devices --corners all --out medwell/sizing/devices.csv --jobs 2` at commit 1882d8b).

The decks of ss_m20, ss_85 and ff_85 take the resistor and capacitor corners that the locked limits give them (low, high and low), as the stage benches do. The transistor rows came out the same as before to the table's five digits. `r_md_series` is 1120.2 ohm at tt 27 C and 953.9, 1278.8, 948.8 and 1119.6 ohm at ss_m20, ss_85, ff_85 and sf_m20 (`python -m medwell.sizing.devices --corners all --out medwell/sizing/devices.csv --jobs 2` at ac1ece7). ngspice leaves out the temperature coefficients of the resistor's body (see `hand_res` above), so the figure moves with temperature only through the heads. By the kit's equations with those coefficients (`unit_ohm` of `medwell/checks/hand_res.py`), the resistor would be 10 to 11 % higher at -20 C and 12 to 14 % lower at 85 C. Scaled so, the damper would still lie in the model's window at the locked corners (R_MD 1126 to 1642 ohm, L/(R_MD + ESR) at most 41.5 ns), but MD's switch would be 0.54 of the resistor at ff_85 and VBAT 3.0 V.

Charges are taken from a slow raised-cosine ramp up and down, so the leakage cancels. `make hand-compare` holds one figure of each kind at tt 27 C against a second source (`medwell/checks/hand_devices.py`, run at 40e3bdd with the signoff figures of the same commit):

| Figure | Second source | Ours | Reference | Ratio | Band |
|---|---|---|---|---|---|
| `rsp_mls` | signoff `ron_mls` over 1620 um | 2.432 ohm | 2.784 | 1.145 | 1.0 to 1.3 |
| `rsp_mb_vbat4v0` | signoff `ron_mb` over 660 um | 8.956 ohm | 10.43 | 1.164 | 1.0 to 1.3 |
| `rsp_m1_vgs1v8` | signoff `ron_m1` over 1060 um | 4.368 ohm | 4.764 | 1.091 | 1.0 to 1.3 |
| `ioff_n`, `ioff_p` | signoff `ioff_mls`, `ioff_mb` | 1.834, 0.02467 nA | 1.834, 0.02467 | 1.000 | 0.8 to 1.25 |
| `cg_mls` | C_ox*(L - 2*DLC) + 2*(CGSO + CGSL) of the kit's model | 1.516 fF/um | 1.736 | 1.145 | 1.0 to 1.43 |
| `cd_mls` | small-signal drain capacitance averaged over 11 biases | 0.3933 fF/um | 0.3954 | 1.005 | 0.9 to 1.1 |

The on-resistance and off-current comparisons use the same models at the same bias, so they catch a wrong width, unit or bias but not a model error.

### The model

`medwell/sizing/model.py` books, per packet: the inductor's ESR, each switch's conduction (i_pk^2/3 times its resistance and conduction time) and its gate with its driver, the level shifters, the VDDG doubler, the p-well switches MPW and MS, the C_VX loss 0.5*C_VX*((V_rail - VIN)^2 + VIN^2), the early turn-on loss 0.5*C_VX*(V_rail - VX_on)^2, the freewheel of the residual current left at the zero-current decision (0.2 mA plus 3 ns of slope), and the current sense: the references that the controller draws from VDDL, i_pk over 1746 into MLS's replica through t_E and the zero comparator's 0.2 mA over 1152 (M1) or 706 (MB) through t_D. The divisors are each switch's current over its 1 um replica's at tt 27 C (`benches/hand/sense_ratio.sp`); `SENSE_RATIOS` holds them, and `tests/test_sizing_model.py` holds them to the `bref_` lines of `benches/control/sido_control.sp`. The replicas' 1 um gates, 5 to 22 fJ a packet, are left out. Idle leakage is bounded by the off current at 4.2 V.

MD damps the residual between packets. Its resistance R_MD is the switch's, `rsp_md_vgs3v0` or `rsp_md_vgs2v0` over its width, plus the resistor_string tile in series with it, `r_md_series`. The damper must lie in the window below at every locked corner and cell voltage, and the model refuses (`ModelError`) a design whose damper does not, naming the corner and cell voltage where it is worst. `IDLE`, `IDLE_TIME_CONSTANTS` and `DAMPER_MAX` in `model.py` hold the window, and `tests/test_sizing_model.py` holds the idle to `delay_100n` of `benches/control/sido_control.sp`.

| Limit | Value | Reason |
|---|---|---|
| R_MD | at most 2.0 kohm | above it VX rings below -0.3 V on MD's return |
| L/(R_MD + ESR) | at most 50 ns, half the controller's least idle of 100 ns between packets | a 0.6 mA residual falls under 0.1 mA before the next packet lets VX float (finding D12) |

Inside the window at most e^-4 of the residual's energy, 0.5*L*i_res^2, is left when the next packet starts, so the whole of it is booked, split as R_MD to the ESR, as "MD freewheel conduction" and "ESR freewheel conduction". The ESR's share is 0.01 to 0.02 pJ a packet. At the locked corners R_MD is 1179 to 1602 ohm at VBAT 4.0 V and 1329 to 1818 ohm at 3.0 V, and L/(R_MD + ESR) is 25.8 to 39.7 ns (`make sizing` at 2a266b1).

C_VX's booking is kept. Once MD is on, L, C_VX and the damper are a linear network whose stored energy all ends in R_MD and the ESR, so within the model the damper's value moves none of C_VX's loss. The bench's gain from the series resistor, 91.19 to 91.68 % at tt 27 C, comes mostly from the 1.4 ns in which MD is already on while MB turns off, which draws about 10.5 pJ a VBAT packet from VBAT through the 250 ohm damper and about 3.5 pJ through the new one (`doc/stage.rst`, "The damper and close packets"). The model books neither. `hand_stage`'s rest, where C_VX and MD's freewheel are compared, went from 0.73 points below the bench (7a7ed07) to 0.28 (the run of 43b7b5f against the model at 2a266b1).

The parts of the stage that are drawn enter as drawn (`medwell/sizing/drawn.py`). Their bench figures come from `medwell/sizing/cells.csv`, every figure of the doubler, drivers and window benches at all fifteen corners, which `make cell-figures` writes:

| Model figure | Taken from |
|---|---|
| VDDG before M1's gate charge | `vddg_settled_v` of the doubler bench, at each corner and cell voltage |
| M1's drive | VDDG less the droop less VOUT1, with the on-resistance interpolated between the device table's 0.1 V points |
| droop | the charge that M1's gate and driver draw from VDDG over the reservoir as drawn, at the low cap corner |
| each driver's energy | `e_*_drv_pj` of the drivers bench, with the switch's gate energy moved from the bench's width to the model's (the driver cell stays as drawn) |
| level shifters | `e_*_ls_pj` of the drivers bench, per on and off |
| the doubler's own energy | four clocks of `e_clock_pj` a VOUT1 packet, the flying capacitors' bottom plates (met3 over the drawn plate), and the charge that VDDG gives M1 and MS at 2*VDDL a coulomb |
| VX at M1's and MB's turn-on | `vx_on_m1_v` and `vx_on_mb_v` of the window bench, scaled by the model's slew i_pk/C_VX over the bench's |
| area | each cell's tiles as our generators draw them, rings included, times a routing allowance of 1.2 |

The design is chosen in this order:

1. The ripple cap is the least i_pk whose VOUT1 ripple reaches 20 mV with the comparators at the table's worst end (peak 5 % high and 3 ns late, VIN 15 mV high, VOUT1 15 mV low), the wait for one VBAT packet at the 100 uA load, and 2.5 mV of margin. Three cases are run: charging at VBAT 4.0 V and at 3.0 V, and VIN held by the clamp at 1.115 V (1.1 V plus the comparator's offset) with no VBAT packet ahead.
2. The optimum i_pk is the most efficient at tt 27 C, with the widths re-optimised at every point from 1 to 15 mA. i_pk is the optimum or the cap, whichever is lower.
3. MLS, MB and M1 start from the width where conduction and gate energy are equal, at the locked corner that needs each widest. That width leaves out what a switch's width costs elsewhere (its drain on VX in every packet of either kind, and for M1 the reservoir), so from there the three widths are searched in whole fingers for the highest least efficiency over the locked corners at VBAT 4.0 V. The least efficiency is flat near its peak, so each width is then taken at the narrowest within 0.01 points of the peak, and the widths now drawn (`sizes.toml`) are kept while they are within 0.01 points of the search. MD is the least whole number of 5 um fingers whose switch is at most half of its series resistor at every locked corner and cell voltage, so that the resistor sets the damping.
4. M1 is sized together with the VDDG reservoir, which holds M1's gate charge within the allowed droop at the low cap corner. The loss is flat in the droop while the reservoir shrinks as its inverse, so we take the largest droop whose VOUT1 packet loss is within 0.1 % of the least, and raise it further, up to 0.2 V, while the area misses 0.05 mm2. The reservoir is then the fewest 20 um units, without the dummy ring, that hold it.
5. C_X is added only if VX would pass a destination's rail plus 0.3 V before it turns on.

What is still an estimate stays in `Stage` in `model.py`: four doubler clocks per VOUT1 packet (the controller is not built), 0.2 pF of VX wiring, the selector devices at 5 um and the routing allowance. The turn-on delay cell, the p-well network's gates and the shifters' command inputs switch every packet but are not in any bench figure, so the model leaves them out.

`make sizing` prints the design and, at each locked corner at VBAT 4.0 and 3.0 V, the packet rates, t_E and t_D, M1's drive, VX at turn-on, the i_pk that corner alone would choose, and the loss breakdown in pJ and percent of each packet type's input energy. It fails if `medwell/sizing/sizes.toml` differs from what the model gives. The cells and benches must name the tiles of `sizes.toml` (`tests/test_drawn.py`), so a width that changes is followed by every cell that places it.

### The design

The design before is the one the model chose from estimates (`make sizing` at 1d18ef6). The design after is the one it chooses from the drawn cells (`make sizing` at the commit that closes issue 27, with `medwell/sizing/cells.csv` from `make cell-figures` on the same cells).

| Quantity | Before | After |
|---|---|---|
| i_pk | 6.659 mA, the ripple cap (clamp case); optimum 7.19 mA at tt 27 C | 6.659 mA, the same cap; optimum 8.44 mA |
| Ripple at i_pk, worst end | 19.27, 19.47, 20.00 mV | the same |
| MLS | 1860 um (186 x 10 um) | 1620 um (162 x 10 um) |
| MB | 600 um (60 x 10 um) | 660 um (66 x 10 um) |
| M1 | 1370 um (137 x 10 um) at 1.61 V of drive (1.8 V less 0.19 V) | 1060 um (106 x 10 um) at 1.54 to 1.58 V over the locked corners, VDDG 3.525 to 3.552 V from the doubler bench less 0.17 to 0.19 V of droop at the low cap corner |
| MD | 15 um (3 x 5 um) | 10 um (2 x 5 um), and the same by the series resistor's rule: its switch 0.48 of `resistor_string_n1_w2p85_l1p5` at ff_85 and VBAT 3.0 V, the most of any corner, R_MD 1.18 to 1.82 kohm, and 104 um2 for the resistor, which takes the area to 0.0555 mm2 (`make sizing` at 2a266b1) |
| VDDG reservoir | 39.1 pF, 6.40 pC at 0.19 V droop | 36.59 pF drawn (5 x 9 units of 20 um without the ring), 5.85 pC with M1's driver, sized for 0.20 V |
| Flying capacitors | a quarter of the reservoir, one counted | two of 10.13 pF as drawn (2 x 4 units of 25 um without the ring) |
| C_X | none | none |
| Area | 0.0474 mm2 | 0.0554 mm2, every cell's tiles as drawn (limit 0.2 mm2, budget 0.05 mm2) |

| Corner | Before, VBAT 4.0 V | VBAT 3.0 V | After, VBAT 4.0 V | VBAT 3.0 V | Now, VBAT 4.0 V | VBAT 3.0 V |
|---|---|---|---|---|---|---|
| tt_27 | 92.69 % | 93.19 % | 92.48 % | 93.17 % | 92.11 % | 92.94 % |
| ss_m20 | 92.89 % | 93.41 % | 92.74 % | 93.41 % | 92.35 % | 93.20 % |
| ss_85 | 92.27 % | 92.64 % | 92.05 % | 92.60 % | 91.74 % | 92.44 % |
| ff_85 | 92.43 % | 92.91 % | 92.16 % | 92.85 % | 91.85 % | 92.63 % |
| sf_m20 | 93.02 % | 93.52 % | 92.82 % | 93.52 % | 92.35 % | 93.24 % |

The last two columns are `make sizing` after the stage netlist's two changes to what the model books, with the same widths, i_pk and reservoir. The drawn sense (below) costs about 0.1 points. MB now turns on with M1's delayed copy of EN_LS, at 0.88 to 2.22 V of VX over the fifteen corners rather than 2.57 to 3.73 V (window bench, `medwell/sizing/cells.csv`), so that VX stays within 0.3 V of a 3.0 V cell, and the early turn-on costs about 0.25 points more. The optimum at tt 27 C moves to 8.65 mA.

The before widths, booked with the drawn cells, give 92.02 % (ss_85) to 92.71 % (sf_m20) at VBAT 4.0 V, so the estimates were 0.2 to 0.35 points optimistic and the new widths win back 0.03 to 0.11 points of it. The area before counted each capacitor's plates only. Drawn as the cells then were, with every MiM array in its dummy ring, the before design takes 0.104 mm2.

Loss per packet at tt 27 C, VBAT 4.0 V, in percent of the packet's input energy (1389 pJ for VBAT, 2344 pJ for VOUT1), from `make sizing` with the stage netlist's sense and turn-on:

| Loss | VBAT | VOUT1 |
|---|---|---|
| inductor ESR | 2.49 | 2.49 |
| MLS conduction, gate and driver | 0.81, 0.74 | 0.48, 0.44 |
| MB conduction, gate and driver | 0.99, 1.61 | |
| M1 conduction, gate and driver | | 1.46, 0.89 |
| VDDG doubler, p-well switches | | 0.84, 0.04 |
| C_VX | 0.55 | 0.05 |
| early turn-on | 0.38 | 0.01 |
| MD and ESR freewheel conduction | 0.26 | 0.06 |
| current sense | 0.16 | 0.10 |
| MD, level shifters | 0.12 | 0.13 |
| total | 8.11 | 6.98 |

The doubler's own clocks are most of its 0.84 %: four clocks of 4.4 pJ a VOUT1 packet, drawn from VDDL by the overlap of the charge switches at each clock edge (finding D9). MB's driver draws 1.5 times MB's gate energy, since its last stages are large for its 0.91 pF.

The drawn sense replaced an estimate of a hundredth of each switch's conduction and gate energy. It books 2.20 pJ a VBAT packet and 2.27 pJ a VOUT1 packet at tt 27 C, against 0.58 and 0.77 pJ before, which lowered every efficiency by 0.09 to 0.11 points before MB's turn-on moved; i_pk, the widths, the reservoir and `sizes.toml` stayed (`make sizing` before and after).

`python -m medwell.checks.hand_stage [--log PATH]`, part of `make hand-compare`, compares the model with the power bench's offset-free run at tt 27 C (`build/stage-sim/tt_27_3n_free/run.log` by default, which `make check` makes) over the bench's window, one VOUT1 period: one VOUT1 packet and the run's `n_vbat_packets` VBAT packets of the design in `sizes.toml`, at VBAT 4.0 V. It prints the efficiency, each category as a share of E_IN, and E_IN per packet with the model at the bench's peak current `il_peak_ma`, each with a band of 2 points, and exits non-zero on a figure outside its band and on a log that is missing, garbled, lacks a figure or comes from a run that did not complete. The bench's e_vddl + e_vddh is set against the model's gate and driver, level-shifter, doubler and p-well energies, which all come from VDDL, VDDG or VDDH, and the bench's rest with MD's conduction against C_VX, the early turn-on and MD's freewheel conduction. The ESR's share of the freewheel goes with the ESR. At c21d118 (`make check` in CI, 1 VOUT1 and 7 VBAT packets) it gives:

| Figure | Bench | Model | Model less bench |
|---|---|---|---|
| efficiency | 91.83 % | 92.11 % | +0.28 |
| ESR | 2.55 | 2.49 | -0.06 |
| MLS conduction | 0.75 | 0.75 | -0.01 |
| M1 conduction | 0.19 | 0.28 | +0.09 |
| MB conduction | 0.72 | 0.80 | +0.08 |
| drivers, shifters, doubler, p-well | 2.55 | 2.45 | -0.11 |
| sense | 0.14 | 0.15 | +0.00 |
| rest | 1.25 | 0.98 | -0.28 |
| E_IN per packet, model at il_peak | 1578.2 pJ | 1560.3 pJ | -1.14 |

The first version of the bench fed VIN through 10 nF, and VIN fell to 0.843 V in a VOUT1 packet (0.947 V on average, weighted by the inductor's charge), where the model holds 1.0 V. E_IN per packet was then 2.83 points off, so the bench now holds VIN with 1 uF. The rest of the E_IN line is the series drops, which the model's lossless E_IN, L*i_pk^2/2*V/(V - VIN), leaves out: ESR and MLS drawn from VIN while energizing add their energy, and ESR and the destination shorten t_D. `doc/stage.rst` gives the comparison with the power runs.

`make hand-compare` compares each figure that the model takes from a drawn cell with its cell bench at tt 27 C (`medwell/checks/hand_sizing.py`), and the conduction energy of the MLS tile's schematic (162 x 10 um) under a 0 to 6 mA ramp over 282 ns in ngspice (`benches/hand/er_triangle.sp`, `tests/test_sizing_er.py`) is 7.94 pJ against the model's 8.23 pJ, within the test's 10 % (`pytest -s tests/test_sizing_er.py` at 40e3bdd).

Notes on the figures:

- The fs 85 C corner is not locked, but it has the highest nfet on-resistance of the fifteen. `make characterise` prints the design at every corner.
- The area misses the plan's 0.05 mm2 budget at the largest droop the model takes (0.20 V), by 0.0054 mm2. The reservoir is 0.021 mm2 of it and the doubler's flying capacitors 0.012 mm2.

## Stage cells

The drivers, the level shifters with their default state, the turn-on delay, the VDDG doubler, M1's p-well network and the VIN clamp of the power stage are SPICE subcircuits in `cells/`, built only from instances of our switch, isolated, MiM and resistor-string tiles and of each other. `doc/stage.rst` describes them, with their ports and sizes, and gives the figures of their seven benches (`benches/cells/drivers.sp`, `window.sp`, `default.sp`, `doubler.sp`, `pwell.sp`, `clamp.sp` and `stopped.sp`, the last on the stage netlist itself) at all fifteen corners, from `python -m medwell.benches.cell_sim --corners all` at the cells of efca60e, which the widths of `make sizing` name (`stopped.sp` at a52f762). Every bound holds at every corner. `make check` runs the benches at tt_27 through `make cell-sim`. `python -m medwell.benches.cell_sim --corners all --csv FILE` also writes every figure of every bench that ran to one CSV table (corner, bench, figure, value) whose first line quotes the command, and writes nothing and exits non-zero if a run fails or a figure is missing.

## Power stage

`cells/sido_stage.spice` is the SIDO stage as one subcircuit of our tiles and cells: MLS, MB and MD's switch as switch tiles at the widths of `make sizing`, MD's series resistor as a resistor-string tile, M1 in `pwell_network`, the drivers, level shifters, turn-on delay, doubler, clamp, VDDL-low detector and a 1 um sense replica beside MLS, M1 and MB. `benches/control/sido_control.sp` is the XSPICE controller that the benches instance, and `benches/power.sp` runs both over one VOUT1 period. `doc/stage.rst` gives the ports, the controller's comparators and sequence, and the figures of every run of `make stage-sim`.

MD damps the switch node after each packet through about 1.1 kohm of res_xhigh_po in series with its switch, 1.1 to 1.9 kohm in all, and the controller leaves at least 100 ns between packets. The inductor's residual current then dies out before the next packet lets VX float, also when packets follow each other at the least gap (finding D12). The power bench's runs ending in `_vin_high` start VIN 15 mV above its threshold to hold that case. `doc/stage.rst` ("The damper and close packets") gives the runs that chose this over a longer idle alone and over MLS taking the current from MD without a gap.

## Layout

| Path | Contents |
|---|---|
| `medwell/tech` | SKY130 layer map, rule values, placement and routing grids, templates, and the reader of the kit's model files |
| `medwell/spice.py` | the one ngspice runner |
| `medwell/output.py` | the reader of the `name = number` figures that a run prints |
| `medwell/primitives` | generators and netlist writers |
| `medwell/checks` | our own layout and figure checks |
| `medwell/sizing` | device data, the sizing model, the report and the sizes file |
| `benches/` | ngspice decks that signoff runs on the extracted netlists |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | pytest, with our inputs in `tests/cases` and planted faults in `tests/faults` |
| `doc/` | the design review table |
