# medwell

medwell is a Python library of laygo2 layout primitives for SKY130 and the energy-harvester power blocks built from them: a single-inductor dual-output boost stage after an RF rectifier (VOUT1 at 1.8 V for the control logic, VBAT charging a Li-ion cell to 4.2 V) and a cold-start Dickson pump. Every primitive is drawn by our own generator on our own technology module (`medwell/tech`), and each generator also writes the primitive's SPICE subcircuit by separate code, so that LVS compares two independent descriptions.

## Commands

```
make          # creates .venv, builds every layout and netlist into build/, prints the cells
make check    # pytest, our layout checks, signoff run on each configuration, then signoff/pending
```

`make` needs Python 3.11 (`python3.11`), Magic and the sky130A kit under `$PDK_ROOT`. `make check` also needs ngspice, netgen and `signoff`, the machine's sign-off command, which the project does not carry. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make check` prints at the end. `.ci/run` installs the Debian packages that the machine lacks and then runs `make check` with an empty HOME.

## Primitives

| Primitive | Cells signed off | Export path |
|---|---|---|
| `switch_n5` | `switch_n5_nf150_w10_l0p5` (MLS), `switch_n5_nf4_w5_l0p5` (MD), `switch_n5_nf1_w0p42_l0p5` | laygo2 Magic interface, GDS written by Magic |
| `switch_p5` | `switch_p5_nf50_w10_l0p5` (MB), `switch_p5_nf1_w0p42_l0p5` | laygo2 Magic interface, GDS written by Magic |
| `ptap_ring` | `ptap_ring_w5_h5` | laygo2 Magic interface, GDS written by Magic |
| `nwell_ring` | `nwell_ring_w5_h5` | laygo2 Magic interface, GDS written by Magic |
| `isolated_nfet` | `isolated_n5_nf90_w10_l0p5_sel` (M1 with its selector pair and MS), `isolated_n5_nf1_w0p42_l0p5`, `isolated_lvt_nf1_w1_l0p15` (pump diode) | laygo2 Magic interface, GDS written by Magic |
| `resistor_string` | `resistor_string_n8_w0p35_l50` (pump gate bias, next release reference) | laygo2 Magic interface, GDS written by Magic |

Cell names carry the parameters: `nf` fingers of `w` um at length `l` um, with `p` for the decimal point. A switch tile is a nfet_g5v0d10v5 or pfet_g5v0d10v5 with its fingers folded into rows. Sources and drains are strapped on met2 across each row and combed on met3, with the drain bus at the top and the source bus at the bottom. Each bus runs from the outermost strap of its own net to the outer edge of the ring, 2.55 um wide on MLS and MB, so that 7 mA peak taken from the middle of a bus is about 1.4 mA/um on each side. The kit's documents give no electromigration limit, and we size met3 against the 1.5 mA/um that the open-source kit's maintainers estimate for met3 and met4. The gate is contacted between the rows and strapped on met1 on both sides. Every n-channel tile sits in a p-tap ring and every p-channel tile in an n-well ring, which is also the tile's body terminal.

| Port | Layer | Place |
|---|---|---|
| D | met3 (met1 when nf = 1) | drain bus along the top |
| S | met3 (met1 when nf = 1) | source bus along the bottom |
| G | met1 | left gate strap |
| B | met1 | bottom side of the ring |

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

laygo2 0.6.9 also has a gdspy export, but it writes pin labels on GDS layer 0 and does not apply instance transforms. The Magic path paints Magic's own layer types, labels the pins as ports, and lets Magic grow the implants, the thick-oxide marker (hvi) and npc when it writes the GDS. `tests/test_export.py` reads the written GDS back and checks its layers, labels, orientation and device sizes.

A bad parameter (nf below 1, a width or length below the kit's minimum, a value off the 5 nm grid, a device other than the two above) raises `ParameterError` naming the parameter and its limit, before anything is written.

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

| Row | Bench | Limit | Condition |
|---|---|---|---|
| `r_end` | `benches/res_string.sp` | 2095 to 3960 kohm | A at 1 V, B and SUB at 0 V, taps open. The kit's equations give 2182 kohm (res low, 85 C) to 3809 kohm (res high, -20 C), and the limits widen that by 4 % |
| `tap_error` | `benches/res_string.sp` | 0.1 % | the same bias, worst tap from its ideal drop k/8 of the voltage from A to B |

ngspice 45 leaves out the body's tc1 and tc2 of the kit's model, because the model writes the body as a resistor whose value depends on its own voltage. Only the heads follow temperature, so the simulated string keeps its 25 C value at every temperature. The rows at -20 C and 85 C therefore show the sheet-resistance corner alone, while the kit's equations give about 11 % more at -20 C and 14 % less at 85 C. The limits of `r_end` cover the equations' range.

`python -m medwell.checks.hand_res` compares `r_end` at tt_27 with the kit's equations: eight times the sheet resistance times the squares (l - 0.0592 um over the effective width) plus two heads, at 27 C. It reads the sheet resistance and the head factor from the kit's `parameters_res_nom.spice` and confirms that `models_resistors.spice` still holds the equation lines its constants come from. The band is 0.98 to 1.02, which a missing or extra unit (7/8, 9/8) and a factor of two fall outside. In the try run on this branch (`signoff run` with the resistor string alone) the extracted figure was 2948.3 kohm against 2934.1 kohm by hand, a ratio of 1.0048. Most of that is the body's temperature coefficient from 25 to 27 C (0.49 %), which ngspice leaves out.

## Checks of our own

| Command | What it confirms |
|---|---|
| `make ring-check` | `medwell/checks/rings.py`: every switch tile, found by its 5 V gates, lies inside a closed ring of the right kind. An n-channel device over deep n-well, 5 V or 1.8 V, also needs an n-tap ring on an n-well that covers the deep n-well's whole outer edge and an outer p-tap ring clear of every well around both |
| `make ring-net` | `medwell/checks/ring_net.py`: a bare ring cell is one closed net labelled B with no device (it stands in for LVS, which signoff does not run on a cell with no device) |
| `python -m medwell.checks.hand_res` | `medwell/checks/hand_res.py`: the extracted end-to-end resistance of the resistor string at tt 27 C lies between 0.98 and 1.02 times the kit's equations |
| `make ron-compare` | `medwell/checks/ron_compare.py`: the extracted on-resistance at tt 27 C lies between 1.0 and 1.3 times that of the bare kit devices (`benches/hand/ron_kit.sp`, and `benches/hand/ron_m1_kit.sp` for M1) |

## Rows of the isolated tile

M1's cell is signed off by four rows of our own, each on its extracted netlist at the five locked corners.

| Row | Bench | Limit | Condition |
|---|---|---|---|
| `ron_m1` | `benches/iso_ron.sp` | 7.78 ohm | V_GS 1.8 V, V_SB 0.75 V, V_DS 50 mV. The limit is 6.09 kohm*um of the bare kit device at ss 85 C over 900 um, plus 15 % for wiring |
| `selector_fwd_bias`, `selector_fwd_diode` | `medwell/benches/selector_fwd.py` | 0.3 V, 10 uA | M1 off, VOUT1 1.8 V, MS closed, the p-well released from 0 V 1 ns before VX rises from 0 to 2.0 V in 1 ns. VX is held 300 ns, then MS opens, MPW takes the p-well to 0 V and VX falls to 1.0 V in 2 ns (the MD return) |
| `selector_isolation` | `benches/isolation.sp` | 1 uA | MS open, the p-well held at 0 V, VOUT1 1.8 V, VX at 1.0 V and at 4.2 V |

The selector bench is a command bench, because the devices are renumbered in the extracted netlist. `medwell/benches/probes.py` finds every device whose bulk is the p-well net or one of its pieces, and the bench sums their forward ibd and ibs and takes the largest forward bias of each junction at the device's own nodes. Both modules run under the system python3 with the standard library only. The probe agrees with an ammeter on a brought-out p-well in a schematic run (`tests/test_probes.py`).

The bench opens MS and closes MPW before MD pulls VX down. With the p-well still a threshold below VOUT1, a falling VX forward-biases M1's drain junction by 0.34 V at ff 85 C when MS stays closed, and the selector's own node by 0.32 V when MS opens during the fall. The p-well network must therefore keep this order. The sequence with MS held closed still runs, as the stretch rows `selector_held_bias` and `selector_held_diode`, and is listed in `signoff/pending`.

The planted fault `guard_ring_deleted` (`tests/faults/guard_ring_deleted.patch`) removes the ring of the MD tile, and `signoff run` confirms that the ring check catches it.

## Layout

| Path | Contents |
|---|---|
| `medwell/tech` | SKY130 layer map, rule values, placement and routing grids, templates |
| `medwell/primitives` | generators and netlist writers |
| `medwell/checks` | our own layout and figure checks |
| `benches/` | ngspice decks that signoff runs on the extracted netlists |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | pytest, with our inputs in `tests/cases` and planted faults in `tests/faults` |
| `doc/` | the design review table |
