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

Cell names carry the parameters: `nf` fingers of `w` um at length `l` um, with `p` for the decimal point. A switch tile is a nfet_g5v0d10v5 or pfet_g5v0d10v5 with its fingers folded into rows. Sources and drains are strapped on met2 across each row and combed on met3, with the drain bus at the top and the source bus at the bottom. Each bus runs from the outermost strap of its own net to the outer edge of the ring, 2.55 um wide on MLS and MB, so that 7 mA peak taken from the middle of a bus is about 1.4 mA/um on each side. The kit's documents give no electromigration limit, and we size met3 against the 1.5 mA/um that the open-source kit's maintainers estimate for met3 and met4. The gate is contacted between the rows and strapped on met1 on both sides. Every n-channel tile sits in a p-tap ring and every p-channel tile in an n-well ring, which is also the tile's body terminal.

| Port | Layer | Place |
|---|---|---|
| D | met3 (met1 when nf = 1) | drain bus along the top |
| S | met3 (met1 when nf = 1) | source bus along the bottom |
| G | met1 | left gate strap |
| B | met1 | bottom side of the ring |

laygo2 0.6.9 also has a gdspy export, but it writes pin labels on GDS layer 0 and does not apply instance transforms. The Magic path paints Magic's own layer types, labels the pins as ports, and lets Magic grow the implants, the thick-oxide marker (hvi) and npc when it writes the GDS. `tests/test_export.py` reads the written GDS back and checks its layers, labels, orientation and device sizes.

A bad parameter (nf below 1, a width or length below the kit's minimum, a value off the 5 nm grid, a device other than the two above) raises `ParameterError` naming the parameter and its limit, before anything is written.

## Checks of our own

| Command | What it confirms |
|---|---|
| `make ring-check` | `medwell/checks/rings.py`: every switch tile, found by its 5 V gates, lies inside a closed ring of the right kind |
| `make ring-net` | `medwell/checks/ring_net.py`: a bare ring cell is one closed net labelled B with no device (it stands in for LVS, which signoff does not run on a cell with no device) |
| `make ron-compare` | `medwell/checks/ron_compare.py`: the extracted on-resistance at tt 27 C lies between 1.0 and 1.3 times that of the bare kit devices (`benches/hand/ron_kit.sp`) |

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
