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
| `current_mirror` | `current_mirror_n_1to4_nf2_w2_l16` (next release's bias) | laygo2 Magic interface, GDS written by Magic |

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

### Current mirror

`current_mirror` is a row of nfet_01v8 units of equal W and L, one input unit and N output units, with a dummy finger at each end and a p-tap ring around the row. The units stand in common centroid: the device with an odd unit count takes the centre slot and each half holds half of either device, mirrored about the centre. A unit with an even number of fingers begins and ends on a source column, so neighbouring units share their sources. A unit with an odd number ends on its own drain, and the next unit shares that column only if it belongs to the same device. Otherwise the diffusion is broken (0.27 um, difftap.3), and a break beside the centre unit is matched on its other side so that the gates stay symmetric. The signed-off 1:4 cell is `OUT OUT IN OUT OUT` between the dummies, each unit two fingers of 2 um by 16 um. Sources, the output drains and the input drain run on three met2 bands across the row (S at the bottom, IN at the top). The active gates share a poly bar above the row, strapped on met1 to a strap at the right end that drops onto the IN band, so IN is the diode-connected input. Each dummy has its own poly contact below the row, tied to its outer source column, so every terminal of a dummy is S.

| Port | Layer | Place |
|---|---|---|
| IN | met1 | gate strap at the right end of the row |
| OUT | met2 | middle band |
| S | met2 | bottom band |
| B | met1 | bottom side of the ring |

We chose L from the output conductance. At V_DS 0.5 V below the input the output nears saturation, so that side sets the length, and ff 85 C is its worst corner. Bare kit fingers at 5 uA each (10 uA into a two-finger unit) give -1.96 % there with L = 8 um and -1.09 % with L = 16 um, and +0.55 % and +0.39 % at 0.5 V above (`benches/hand/mirror_length.sp`). We took 16 um, which leaves about 0.9 points under the 2 % limit. Longer fingers would help further, but the row is already 196 um long, and a longer finger raises V_GS, while the output at V_GS + 0.5 V must stay inside the kit's 1.95 V. The extracted mirror's V_GS is at most 1.22 V (ss 85 C, in the try run of the mirror rows).

A bad parameter raises `ParameterError` naming it: a zero unit count, an input and an output count that are both odd (no slot for either but the centre), a width or length outside the kit's nfet_01v8 model bins (W from 0.42 um and L from 0.15 um, each up to but not including 1010 um and 20.2 um, where ngspice finds no bin), a width under 1.68 um (three met2 bands, each holding a via1) or over 27.57 um (LU.2). The ring check (`make ring-check`) finds tiles by their 5 V or deep-n-well gates and does not judge this cell. `tests/test_mirror.py` checks that its diffusion lies inside its closed tap ring.

laygo2 0.6.9 also has a gdspy export, but it writes pin labels on GDS layer 0 and does not apply instance transforms. The Magic path paints Magic's own layer types, labels the pins as ports, and lets Magic grow the implants, the thick-oxide marker (hvi) and npc when it writes the GDS. `tests/test_export.py` reads the written GDS back and checks its layers, labels, orientation and device sizes.

A bad parameter (nf below 1, a width or length below the kit's minimum, a value off the 5 nm grid, a device other than the two above) raises `ParameterError` naming the parameter and its limit, before anything is written.

## Checks of our own

| Command | What it confirms |
|---|---|
| `make ring-check` | `medwell/checks/rings.py`: every switch tile, found by its 5 V gates, lies inside a closed ring of the right kind. An n-channel device over deep n-well, 5 V or 1.8 V, also needs an n-tap ring on an n-well that covers the deep n-well's whole outer edge and an outer p-tap ring clear of every well around both |
| `make ring-net` | `medwell/checks/ring_net.py`: a bare ring cell is one closed net labelled B with no device (it stands in for LVS, which signoff does not run on a cell with no device) |
| `python -m medwell.checks.hand_mirror` | `medwell/checks/hand_mirror.py`: at tt 27 C the extracted current ratio lies within 1 % of the width ratio (4), and each side's conductance term (`mirror_err_up` or `mirror_err_dn` less `mirror_err_eq`) between 0.7 and 1.4 times the hand figure, 0.5 V times gds/id of the bare kit device by Simpson's rule over three operating points (`benches/hand/mirror_kit.sp`) |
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

## Rows of the current mirror

Each row is measured by `benches/mirror.sp` on the extracted netlist at the five locked corners, with 10 uA into IN and its output held by a follower of V(IN). The figure is I_OUT / (4 I_IN) - 1 in percent, signed.

| Row | Limit | Output V_DS |
|---|---|---|
| `mirror_err_eq` | -2 to 2 % | V_DS(in) |
| `mirror_err_up` | -2 to 2 % | V_DS(in) + 0.5 V |
| `mirror_err_dn` | -2 to 2 % | V_DS(in) - 0.5 V |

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
