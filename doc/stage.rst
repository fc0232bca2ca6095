Stage cells
===========

The controller gives its switch commands at VDDL levels (0 to 1.8 V). Between
a command and a power switch's gate sit a level shifter, where the gate swings
on VDDH or VDDG, and a tapered inverter chain sized for the gate charge of
the tile it drives. MLS is driven straight from VDDL. M1 and MB are not
turned on by their own commands alone. They turn on from MLS's turn-off
command through ``turn_on_delay``, because VX passes VOUT1 + 0.3 V about 1 ns
after MLS releases it and no comparator fits in that time.

Three more cells keep the stage safe at its mode changes. ``vddg_doubler``
makes VDDG, ``pwell_network`` holds M1's p-well, and ``vin_clamp`` holds
VIN when the stage cannot take the input power.

Every cell here is a SPICE subcircuit in ``cells/`` built only from
instances of our ``switch_n5``, ``switch_p5``, ``isolated_nfet`` and
``mim_array`` tiles and of the other cells, so the stage netlist and its
layout can place exactly these cells. Each tile is named as our generator
names it, and ``make cell-sim`` writes the tile subcircuits from those names
with our netlist writer (``medwell.cells.tile_subckt``). All devices are
nfet_g5v0d10v5 and pfet_g5v0d10v5 at L = 0.5 um, except the weak pull-ups
and the long devices of the clamp's threshold.

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 18 30 14 38

   * - Cell
     - Ports
     - Supply
     - What it does
   * - ``driver_mls``
     - IN OUT VDD GND
     - VDDL
     - MLS's gate from EN_LS, non-inverting, four stages
   * - ``driver_m1``
     - IN OUT VDD GND
     - VDDG
     - M1's gate from its shifter's OUTB, inverting, three stages
   * - ``driver_ms``
     - IN OUT VDD GND
     - VDDG
     - MS's gate (GMS of M1's tile) from OUTB, one inverter
   * - ``driver_mb``
     - IN OUT VDD GND
     - VDDH
     - MB's gate from OUTB, non-inverting, four stages
   * - ``driver_md``, ``driver_mpw``, ``driver_mcl``
     - IN OUT VDD GND
     - VDDH
     - MD's, MPW's and MCL's gates from OUTB, one inverter each
   * - ``level_shifter``
     - IN OUT OUTB RST SET VDDL VDDO GND
     - VDDL to VDDO (VDDH or VDDG)
     - OUT follows IN, OUTB is its complement. RST pulls OUT low and SET
       pulls OUTB low.
   * - ``vddl_low_detect``
     - VDDL VLOW VDDH GND
     - VDDH
     - VLOW is at VDDH while VDDL is below its valid level and at 0 V above it
   * - ``turn_on_delay``
     - EN_LS EN_1 EN_B ON_1 ON_B VDDL GND
     - VDDL
     - ON_1 follows EN_1 and ON_B follows EN_B, each held low until a delayed
       copy of EN_LS has fallen
   * - ``vddg_doubler``
     - CK VDDL VDDG VDDH GND
     - VDDL, VDDH
     - VDDG at twice VDDL while CK toggles, precharged from VDDH
   * - ``pwell_network``
     - VX VOUT1 GM1 EN_S EN_PW VLOW VDDL VDDG VDDH GND
     - VDDG, VDDH
     - M1 (gate GM1) with its selector and MS, and MPW, with MS and MPW
       break-before-make and MPW on when both are asked for
   * - ``vin_clamp``
     - VIN EN_CL VLOW VDDL VDDH GND
     - VDDH
     - MCL on while EN_CL is high, and before VDDL is valid while VIN is
       above a coarse threshold

Every driver that follows a shifter takes its OUTB, because OUTB is the node
that falls when the command rises. A falling edge is pulled down by the
shifter's 4 um nfet, while a rising edge waits for its 1 um latch pfet, so
each switch turns on through the fast edge. MB's driver therefore has an
even number of stages and the n-channel switches' drivers an odd number.

Drivers
-------

The loads are the tiles at the widths of ``make sizing``
(``medwell/sizing/sizes.toml``), with the gate charge per micron of the
committed device table at tt 27 C. The drivers were drawn when MLS, M1 and MB
had 186, 137 and 60 fingers. They are unchanged at the new widths, which move
the loads by -33 to +10 %, and the drivers bench holds their delays at every
corner. MPW and MCL are 20 um each, as drawn in the p-well network and the
clamp. Widths are n/p in um, input stage first.

.. list-table::
   :header-rows: 1
   :widths: 16 22 14 48

   * - Driver
     - Load
     - Gate charge
     - Stages (n/p, um)
   * - ``driver_mls``
     - MLS, 162 x 10 um
     - 2.46 pF over 1.8 V
     - 1/2, 5/10, 20/40, 80/160
   * - ``driver_m1``
     - M1, 106 x 10 um
     - 1.37 pF over 3.6 V
     - 2/4, 8/16, 40/100
   * - ``driver_mb``
     - MB, 66 x 10 um
     - 0.91 pF over 4.0 V
     - 1/2, 4/8, 15/30, 40/80
   * - ``driver_md``
     - MD, 2 x 5 um
     - 14 fF
     - 2/4
   * - ``driver_ms``
     - MS, 5 um in M1's tile
     - 7 fF
     - 1/2
   * - ``driver_mpw``, ``driver_mcl``
     - MPW and MCL, 4 x 5 um each
     - 32 fF
     - 3/6

The taper is about 4 per stage, except into the big gates, where the last
stage sees 5 to 9 times its own input. A ``driver_m1`` with a 60/160 last
stage and a 12/24 middle stage was tried in the ``window`` bench, and
M1 reached half its gate swing later at ss_m20 and ss_85 (VX 1.51 and 1.50 V
against 1.40 and 1.35 V), so the smaller driver was kept.

Level shifter and default state
-------------------------------

``level_shifter`` is a cross-coupled pair of 1 um pfets on VDDO with 4 um
nfet pull-downs driven by IN and by IN's complement from an inverter on
VDDL. At 1.8 V of gate drive the nfets win against the pfets at every locked
corner with VDDO at 3.0, 3.6 and 4.2 V.

With the battery present and VDDL at 0 V both pull-downs are off, so the
latch alone would come up at random (finding R3). ``vddl_low_detect`` gives
VLOW, which is at VDDH while VDDL is below its valid level. Its sense node is
pulled up by three 0.42 x 20 um pfets in series, whose gates are on VDDL, and
pulled down by two nfets in series, whose gates are also on VDDL. Two
inverters on VDDH square it up. As VDDL rises, the pull-up fades and the
pull-down strengthens, so VLOW falls at 0.68 to 1.0 V of VDDL over the
corners and both cell voltages. With VDDL valid the pull-up still carries
0.17 to 0.25 uA at VBAT 4.2 V and at most 0.03 uA at 3.0 V, which is the
detector's whole standing current.

VLOW goes to RST of the shifters of M1, MS, MB, MD and MCL, which holds them
as if their command were low (M1, MS, MD and MCL off, MB's gate at VDDH),
and to SET of MPW's shifter, which holds MPW on. The unused input of each
shifter is tied to GND. The commands are assumed low while VDDL comes up
(EN_PW high as soon as VDDL allows), as a controller in reset gives them.
Between VLOW's release and VDDL's valid level each shifter is already in the
state that its low command asks for, so nothing has to switch.

Turn-on delay
-------------

MLS's release and M1's turn-on are two paths from the same EN_LS edge. MLS's
path is ``driver_mls``. M1's path is ``turn_on_delay``, then the VDDG shifter
and ``driver_m1``. The delay is four VDDL inverters of 1/2 um, three of them
loaded with a 2 um gate tile, built from the same devices at the same gate
drive as ``driver_mls``. It therefore moves with MLS's release over the
corners, which is slowest at ss 85 C and fastest at ff 85 C. The shifter's
turn-on edge is only 0.06 to 0.12 ns of M1's path, so the 1.5 to 1 spread of
its pull-down costs about 0.04 ns. Two more inverters give MB's later turn-on.
ON_1 and ON_B are NOR gates of the delayed EN_LS and the complement of EN_1
or EN_B, so a destination is only turned on when the controller has chosen
it during the energize phase.

M1's whole path exceeds MLS's turn-off at every corner, by 0.17 to 0.24 ns
between the two gates' half swings. It does not exceed the slowest corner's
MLS turn-off at the fastest corner, and it need not, since on one die both
paths sit at the same corner. Mismatch between the two paths has not been
run (see Not run).

VDDG doubler
------------

``vddg_doubler`` is a cross-coupled doubler. Two flying capacitors
(``mim_array_w25_l25_abba_baab_nodummy``, 10.1 pF each) have their bottom
plates driven in antiphase from CK on VDDL. Each top plate is recharged to
VDDL by a 10 um nfet whose gate is the other top plate, and passes its charge
to VDDG through a 10 um pfet gated the same way. The reservoir is
``mim_array_w20_l20`` with 45 units in 5 rows of 9, 36.59 pF drawn, the tile
that ``make sizing`` names in ``medwell/sizing/sizes.toml``. None of the
three is matched to anything, so they are drawn without the dummy ring
(finding D7). The dummies were shorted to BOT in the netlist, so
``.venv/bin/python -m medwell.benches.cell_sim --corners tt_27 --bench
doubler --jobs 1`` printed the same figures with the ringed tiles (commit
33be0df) and without them (commit d25a2e7).

Both output pfets sit in one n-well, which two 2 um pfets take to the higher
top plate. The top plates move in antiphase, so their pull on the well
cancels at the clock edges. The bottom-plate drivers are a pair of
cross-coupled NOR gates, so a bottom plate falls only after the other
driver's input has fallen. With the opposite order both top plates are low
for a moment, both output switches open onto VDDG, and the well was pulled
0.35 to 0.50 V below VDDG in the first trials of the ``doubler`` bench.
Source followers from VDDH precharge VDDG and the n-well, to about a
threshold below VDDH, before the clock starts. With VDDL at 0 V the
followers, the output pfets and the charge nfets form a path from VDDH into
VDDL, which carries 80 to 230 uA at the stopped stage's operating point with
both top plates near 1 V (an operating-point probe of the stage at a52f762,
the locked corners, cell at 4.0 and 4.2 V), so the stopped stage fails the
leakage row at cold start. Without the precharge, the first clock edges take
a top plate that has just shared its charge with an empty reservoir below
GND.

With no load VDDG settles at 3.52 to 3.56 V, not 3.6 V. The top plates'
own capacitance is not the cause. The switches put about 41 fF on each top
plate (their gate and junction charge per micron from the device table), and
the extraction of the flying capacitor adds 13 fF, which together would cost
under 10 mV. The shortfall comes from the clock edges. A bottom plate rises
while the other top plate is still high, so the rising top plate's charge
switch is on and passes part of the edge back into VDDL (finding D9). A probe
of the bench at tt_27 showed each top plate swinging from 1.800 to 3.546 V
on a 1.80 V bottom-plate step. The same overlap draws 4.4 pJ from VDDL per
clock cycle with no load (``e_clock_pj``). The sizing takes the settled level
and that energy from the bench (``medwell/sizing/cells.csv``).

M1 therefore has 1.72 to 1.76 V of drive before its gate charge is drawn.
After it M1 has 1.54 to 1.58 V over the locked corners, with the reservoir
at its low cap corner (``make sizing``). The controller
sends no VOUT1 packet until VDDG is at least VDDL + 1.6 V, and four clock
cycles bring VDDG back above 3.5 V.

P-well network
--------------

``pwell_network`` holds M1's tile (``isolated_n5_nf106_w10_l0p5_sel``) with
its selector pair and MS, MPW (``switch_n5_nf4_w5_l0p5``) from the p-well to
GND, and the shifters and drivers of MS and MPW. M1's own gate, GM1, comes
from its shifter and ``driver_m1`` outside the cell, since M1 turns on
through ``turn_on_delay``.

The controller gives EN_S and EN_PW. Each passes through a NOR gate on VDDL
whose other input is the other switch's gate, so MS's command waits until
MPW's gate is low and MPW's waits until MS's gate is low. The order then
holds whatever the timing of the two commands, and the controller can
change both at the same instant, as the ``pwell`` bench does.

MS's NOR gate has EN_PW as a third input, so a request for both resolves to
MPW on and MS off, with the p-well at 0 V, which is safe in every phase. The
cell does this itself and the controller is free to ask for both. With only
the two inputs, both commands rising while both switches were off started
both paths at once. In the ``pwell`` bench's double request at tt_27 that
cell closed MS (its gate at 3.6 V) and left MPW open until EN_S fell.

EN_PW drives the NOR's middle series pfet directly, so it cuts the pull-up
before EN_SB has fallen. The matching pull-down nfet is driven through two
inverters (EN_PWB, then EN_PWD). At the end of a VOUT1 drain, where EN_S
falls and EN_PW rises together, MS therefore still opens on EN_SB, and MPW
keeps its delay after M1. In a trial with EN_PW on that nfet directly, MS
opened 0.24 ns earlier at tt_27 and MPW's gate crossed half swing only 0.04 ns
after M1's gate had fallen, where it had been 0.28 ns. The three series
pfets are 8 um each (the two-input gate had two of 4 um), and the pfets of
the EN_S and EN_PW inverters are 3 um instead of 2 um to drive the added
gates. At the locked corners ``bbm_start_ns``, ``bbm_end_ns``,
``mpw_before_md_ns`` and ``md_after_m1_ns`` then lie within 0.035 ns of
their values with the two-input gate.

Once both are asked for, releasing EN_S changes nothing and MPW stays on.
Releasing EN_PW first opens MPW, and MS then closes through the normal
interlock, so the hand-over is break-before-make as at the start of a VOUT1
drain.

SEL, where the selector devices meet MS, is joined to the p-well by a
0.21 pF MiM capacitor (``mim_array_w5_l5_ab_ba``). When MS opens, its gate
falls by 3.6 V. Without the capacitor, MS's overlap pulled SEL 0.37 to
0.45 V below the floating p-well over the five corners in the first runs of
the ``pwell`` bench. With it, the same junction stays within 0.04 V.

While VDDL is below its valid level, VLOW holds MS open and MPW closed
through their shifters, as for the other switches.

VIN clamp
---------

``vin_clamp`` has MCL (``switch_n5_nf4_w5_l0p5``, 20 um, the sizing model's
estimate) from VIN to GND. Its gate is the controller's EN_CL through a VDDH
shifter, ORed on VDDH with a coarse threshold and driven by ``driver_mcl``.
With VDDL valid, VLOW is low, the threshold is switched off and only EN_CL
turns MCL on.

The coarse threshold works only while VLOW is high. It compares a pfet from
VIN (``XPC``, 0.42 by 16 um, its source and n-well on VIN and its gate at
0 V) with an nfet sink that mirrors a reference current. While VIN is below
the trip the sink holds node D low. Above it the pfet wins, D rises toward
VIN, an nfet pulls E low against a mirrored pull-up, and MCL turns on. No
device of the trip path sees the cell voltage, so the trip does not follow
it.

The reference is a beta multiplier on VDDH. A pfet diode and a pfet of four
times its width share a gate, the wider one with two 0.35 by 50 um
res_xhigh_po units (``resistor_string_n2_w0p35_l50``) in its source, and an
nfet mirror closes the loop. Its current, about 90 nA at 27 C, is set by the
width ratio and the resistor and rises with absolute temperature. The pfet's
threshold falls with temperature as the sink current rises, so the two
nearly cancel. The middle of the held band moves by at most 21 mV from -20
to 85 C at any process corner, and by at most 16 mV between a cell of 3.0
and 4.2 V. The spread that is left comes from the pfet's process corner
(sf high, fs low). With the cell at 4.2 V the threshold draws 0.16 to
0.22 uA from it, mostly in the reference.

A beta multiplier also has a state with no current, so the reference has
three ways out of it. When VLOW rises, an 80 fF MiM capacitor from VLOWB pulls
PG down and another from VLOW pushes NG up, and NG passes 0.7 V about 1 ns
before VLOW reaches half its swing. A ramp of the cell leaves PG behind
VDDH through its own capacitance, and the leakage of an off 5 um nfet on
PG keeps the zero-current state from being an operating point (in the
``rise_*`` case NG sits at 0.80 to 1.00 V at the first point, tt_27, sf_85
and fs_m20). The start matters because the trip pfet is enabled at
once. With the reference still off, D would rise, and MCL would pull VIN
down to about 0.25 V and hold it there until the reference came up. The
bench's ``fall_*`` case on the cell of 7931836, which had one smaller
capacitor on PG only, took 16 us to start at tt_27 and did not start within
30 us at sf_m20.

Above the trip MCL pulls VIN down by 0.08 to 0.15 V before it turns off
again, so on the bench's source the clamp cycles every 1.8 to 2.7 us (a probe at tt_27,
ff_85 and sf_m20 with the cell at 4.2 V). A
second mirrored pull-up, switched on by HIGH, snaps E high at the end of
each cycle. Without it the slow edges of E and HIGH cost about 6 uA of
crossover current in the gates that follow (tt_27, cell at 4.2 V, the cell
of d0cba63). The cell's draw while the clamp holds VIN is printed by the
clamp bench (``coarse_hold_iddh_ua``) and is not bounded.

Benches
-------

Each bench is a plain ngspice deck in ``benches/cells/`` with a title line,
one ``.control`` block and its figures printed as ``name = value``.
``make cell-sim`` runs every bench at tt_27 in CI and fails when a run does
not complete or a figure leaves its bound in ``benches/cells/bounds.toml``.
``make cell-tables`` runs them at the five locked corners and writes the
tables below. Each run has its own folder under ``build/cell-sim`` and runs
ngspice with one thread and the KLU solver. The deck includes
``corner.sp``, which the runner writes with the kit's corner, the
temperature and our cells.

``drivers``
   One command pulse (on at 5 ns, off at 35 ns) drives every path at once,
   each into its own tile with drain and source tied, VDDL 1.8 V, VDDG
   3.6 V and VDDH 4.0 V, then again with VDDH at 3.0 V for the VDDH paths.
   ``<switch>_on_ns`` and ``<switch>_off_ns`` run from the command's half
   swing to the gate's half swing, ``ls_<supply>_on_ns`` and ``_off_ns`` to
   the half swing of the shifter's OUTB, and ``_rise_ns`` and ``_fall_ns``
   are 10 to 90 % of the gate swing.

   The command repeats every 100 ns and each run lasts two cycles. Each
   supply of every driver and every shifter comes through its own 0 V
   source from the rail, and the energies are integrated over the second
   cycle (100 to 200 ns, one on and one off edge), away from the operating
   point. ``e_<switch>_drv_pj`` is what the driver draws, its switch's gate
   included, and ``e_<switch>_ls_pj`` what the shifter draws from VDDL and
   VDDO together, the driver's input included. The command source charges
   the shifters' inputs and ``driver_mls``'s, so that charge is in no
   figure. The ``_vbat3`` energies are those of the VDDH cells with VDDH at
   3.0 V. With the meters in place KLU's Newton no longer finds the
   operating point directly, so a ``.nodeset`` starts every shifter's latch
   in the state that a low command gives it.

``window``
   MLS, M1 with its selector, MB, MD and MPW at their sized widths, with all
   their drivers and shifters, ``turn_on_delay`` and the 47 uH, 5.6 ohm
   inductor. The source first sits at the voltage that holds 6.659 mA
   through the inductor and MLS (found by an operating point), then steps to
   1.0 V, so the run starts at the end of an energize phase. EN_LS falls at
   5 ns. In a VOUT1 packet EN_PW falls 3 ns earlier and EN_S rises with
   EN_LS's fall; in a VBAT packet MPW holds the p-well. ``vx_on_m1_v`` and
   ``vx_on_mb_v`` are VX when the gate passes half its swing, at most the
   rail plus 0.3 V. ``dead_*_ns`` runs from MLS's gate at half swing to the
   destination's, and must be positive, so the two never overlap.
   ``vg_mls_at_*_v`` is MLS's gate at that instant and ``vx_peak_*_v`` the
   highest VX after release. ``vx_slope_v_per_ns`` is taken between 1.0 and
   2.5 V with no destination switch commanded. ``il_release_ma`` must stay
   between 6.6 and 7.0 mA, so that a false operating point fails the run.

``default``
   Every shifter and driver with its tile. VDDL is held at 0 V while the cell
   (VBAT and VDDH together, VDDG taken as precharged to VDDH) rises from 0 V
   in 10 us, and then VDDL ramps from 0 to 1.8 V in 10 us with the cell up,
   at 4.2 V and again at 3.0 V. ``held_*_v`` and ``ramp_*_v`` are the largest
   gate voltage of each n-channel switch over the run, at most 0.3 V, well
   under a 5 V nfet's threshold. ``*_mb_drop_v`` and ``*_mpw_drop_v`` are
   how far MB's and MPW's gates fall below VDDH (MB from the cell's 1.7 V on,
   MPW over the last 10 us of the held run and over the whole ramp).
   ``*_iddh_ua`` is the mean current from VDDH over the last 5 us, at most
   1 uA. ``release_vddl_v`` is VDDL when VLOW falls through half of VDDH.

``stopped``
   The stage netlist itself, stopped, with every command low and EN_PW
   following VDDL. VIN is held at 1.0 V behind the inductor, VOUT1 at 0 V,
   and every source is metered by itself. Where ``default`` wires shifters
   of its own, this bench takes the wiring of ``cells/sido_stage.spice``.
   VDDL stays at 0 V while the cell (VBAT and VDDH) rises from 0 V in
   10 us, to 4.2 V and again to 3.0 V. ``held_*_v``, ``held_mb_drop_v``
   and ``held_mpw_drop_v`` are taken as in ``default``, except MCL's gate,
   which is the coarse threshold's output. That threshold has no headroom
   while the cell is near 1 V and its gate may pulse on there, so MCL is
   held from the cell's 3.0 V on and its peak over the whole ramp is
   printed as ``ramp_mcl_peak_v``. ``held_ibat_ua`` and ``held_iddh_ua``
   are the mean currents out of VBAT and VDDH over the last 5 us. The
   current out of VBAT is held to the leakage row's 5 uA, and VDDH's is
   printed only, since the leak bench holds the two together. The ``dip``
   case starts from an operating point with the cell at 4.2 V and VDDL
   valid, drops VDDL to 0 V for 10 us and brings it back.
   ``dip_il_start_ma`` is the inductor current at that operating point,
   which a false one (such as the damper loop's second DC solution) moves,
   ``dip_mb_drop_v`` MB's gate drop over the run and ``dip_ibat_ua`` the
   mean current out of VBAT from 5 to 20 us, over the dip and its edges.

``doubler``
   ``vddg_doubler`` with VDDG at 0 V (``.ic``), VDDL 1.8 V and the cell at
   4.2 V, then at 3.0 V. The load is M1's tile through its shifter and
   ``driver_m1``, its channel at VOUT1 (1.8 V) and its p-well at 1.0 V.
   CK runs at 10 MHz for 30 cycles from 200 ns, pauses while M1's gate
   rises at 3.3 us, and runs 4 more cycles. ``vddg_precharge_v`` is VDDG
   before the first clock edge, ``startup_cycles`` the count of rising
   clock edges until VDDG reaches VDDL + 1.6 V, ``vddg_settled_v`` VDDG
   before M1's gate rises, ``droop_v`` its fall until the clock restarts
   (at most 0.19 V) and ``vddg_recovered_v`` VDDG after the 4 cycles.
   ``fwd_v`` is the largest forward bias of any junction of the doubler's
   switches and bottom-plate drivers over the run.

   The doubler takes VDDL through its own 0 V source. ``e_clock_pj`` is
   the energy it draws from VDDL per clock cycle, the mean of the last two
   cycles before M1's gate rises, when VDDG has settled. ``q_restore_pc``
   is the charge it draws from VDDL from M1's gate rise to the end of the
   4 cycles that follow, less the charge of four idle cycles. M1's gate
   falls again during those cycles, so the off edge's draw on VDDG is
   included. VDDG is not quite back at its settled level after the 4
   cycles (``vddg_recovered_v``), and the rest of the restore is left out.
   The clock is an ideal source, so the charge of the bottom-plate
   drivers' inputs is in neither figure.

``pwell``
   MLS, M1's gate path, ``pwell_network``, MB and MD with all their
   drivers, ``turn_on_delay`` and the inductor, with VIN 1.0 V, VOUT1 1.8 V
   and VDDH 4.2 V stiff. The commands are ideal sources: a VOUT1 packet,
   the MD return, and after 600 ns with MD on, a VBAT packet and its MD
   return. A first run finds each zero crossing of the inductor current,
   and the second run ends each packet there, less M1's or MB's turn-off
   delay (1.2 and 1.0 ns). At the end of the VOUT1 packet EN_1 and EN_S
   fall and EN_PW rises at once, and EN_D rises 3.1 ns later. After the
   VBAT packet EN_D rises 0.8 ns after EN_B falls. ``fwd_v`` is the
   largest forward bias of the p-well over VX, VOUT1 and SEL (at most
   0.3 V), and ``body_ua`` the peak of the summed forward body-diode
   currents of every device in M1's tile (at most 10 uA). ``bbm_*_ns`` run
   from one switch's gate at half swing to the other's, ``mpw_before_md_ns``
   from MPW's gate to MD's and ``md_after_m1_ns`` from M1's to MD's.
   ``mpw_discharge_ua`` is MPW's peak current while it pulls the p-well
   down after the VOUT1 packet, ``mpw_peak_ua`` its peak at any other time,
   and ``mpw_quiet_ua`` the largest mean over the idle and energize
   intervals (at most 1 uA). These figures are taken before 2.1 us.

   The bench then runs a double request with MD on. EN_PW falls at 2150 ns,
   so both switches are off, and EN_S and EN_PW rise together at 2250 ns.
   EN_S is released first (2400 ns) and then EN_PW (2500 ns). At 2600 ns
   both rise together again, and this time EN_PW is released first
   (2750 ns), so MS closes. At 2850 ns EN_S falls and EN_PW rises, as at
   the end of a VOUT1 packet. ``both_gms_max_v`` is MS's largest gate
   voltage from each request until EN_PW falls, and ``both_gpw_drop_v``
   the largest fall of MPW's gate below VDDH over the same intervals, from
   20 ns after the request. ``both_mpw_on_ns`` runs from EN_PW at half
   swing to MPW's gate at half swing, the slower of the two requests.
   ``both_lower_gate_v`` is the largest over the whole case, from 2150 ns,
   of the lower of the two gate voltages, so it stays low only if one
   switch is off at every instant. ``both_fwd_v`` is ``fwd_v`` over the
   same case, and ``both_bbm_ns`` runs from MPW's gate to MS's when EN_PW
   is released first. The bound of 0.2 V on both gate figures is well
   below conduction. In a DC sweep at 1.8 V of drain, MPW carries 1 uA at
   0.41 V of gate-source voltage and a 5 um MS at 0.50 V at sf_85, the
   lowest of the fifteen corners.

``clamp``
   Three ``vin_clamp`` instances: on the bench's 2.0 V, 1 kohm source with
   10 nF on VIN, on a 2 mA current source, and with VIN held at 1.0 V.
   ``vin_on_v`` and ``vin_2ma_v`` are VIN with EN_CL high at an operating
   point (at most 1.1 V), with the cell at 4.2 V and then 3.0 V.
   ``off_vin_na`` and ``off_iddh_na`` are what the clamp draws from VIN and
   VDDH with EN_CL low and VIN at 1.0 V. With VDDL at 0 V, the source's
   capacitor starts at 2.0 V and the run lasts 40 us, with the cell at 4.2,
   3.0 and 3.6 V. ``coarse_max_v`` and ``coarse_min_v`` are VIN's extremes
   over the last 20 us (1.1 to 1.6 V), ``coarse_iddh_ua`` and
   ``coarse_vin_ua`` the mean currents of the clamp held at VIN 1.0 V (at
   most 1 uA), and ``coarse_hold_iddh_ua`` the mean VDDH current of the
   clamp on the source while it holds VIN. ``rise_*`` start the source's
   capacitor at 0 V, with the reference already running at the operating
   point, and take VIN's highest value over 60 us and its lowest over the
   last 20 us, so MCL must stay off while VIN is low. ``fall_*`` start with VDDL valid and VIN
   at 1.1 V, where the controller leaves it, and drop VDDL at 0.1 us.
   ``fall_start_vbat3_us`` runs from VLOW's half swing to NG at 0.7 V, and
   ``fall_max_vbat3_v`` and ``fall_min_vbat3_v`` are VIN's extremes over
   30 us and from 1 us on. ``ramp_*`` connect the cell while VDDL is at
   0 V and VIN at 1.1 V, with VDDH rising to 3.0 V in 10 us, and take VIN's
   highest value over 40 us and its lowest over the last 20 us. A reference
   that failed to start would let VIN climb to 2.0 V or, with the trip pfet
   already on, pull it to about 0.25 V, so one of the two bounds catches
   it.

Results
-------

The tables are printed by ``python -m medwell.benches.cell_sim --corners all
--jobs 8`` at the cells of efca60e (the widths of ``make sizing``), at
schematic level with one run a bench and corner. The ``pwell`` bench ran
again on its own (``--bench pwell``) after its sum over M1's fingers was
made to follow the tile. The five locked corners are the columns tt_27,
ss_m20, ss_85, ff_85 and sf_m20, and a separate run at those five was not
made. Spread is the greatest over the least of a delay over the fifteen
corners. All 90 runs completed, and no figure is outside its bound at any
corner, so ``signoff/pending`` gains no row for the stage cells.

The doubler reaches VDDL + 1.6 V in 4 to 5 clock cycles with the cell at
4.2 V and 7 to 9 at 3.0 V, where the precharge leaves VDDG lower. It settles
at 3.525 to 3.556 V, and one gate charge of the 106-finger M1 lowers it by
0.143 to 0.151 V (most at ff_85). No junction of the doubler is
forward-biased by more than 0.26 V (fs_85, cell at 3.0 V, at the first
clock edges). In the ``pwell`` run M1's largest forward bias is 0.08 V
(ss_m20; 0.097 V in the run at b714be5 with MD's resistor) and its body current stays below 0.0001 uA at every corner. MPW
carries up to 5.3 mA while VX swings past the p-well's capacitance, which is
what it is there for, and at most 0.30 uA on average when nothing switches.
MPW turns on 0.85 to 1.56 ns before MD, and MD 1.25 to 1.80 ns after M1
turns off. In the double request MS's gate stays below 0.054 V and MPW's
within 0.2 mV of VDDH, the lower of the two gates never exceeds 0.020 V,
M1's junctions are at most 0.043 V forward, and when EN_PW is released first
MS closes 0.61 to 0.86 ns after MPW has opened.

M1 turns on with VX at 1.12 to 1.75 V and MB at 0.88 to 2.22 V (0.44 to
1.67 V with the cell at 3.0 V), 0.17 to 0.28 ns and 0.21 to 0.35 ns after
MLS's gate passes half its swing (the ``window`` table below, at 43b7b5f, with
MB's turn-on from M1's delayed command of finding D11).

The clamp holds VIN at 0.34 V or less when commanded. The coarse threshold
holds it between 1.212 V (fs_27, cell at 4.2 V) and 1.492 V (sf_m20, cell at
4.2 V) at the fifteen corners with the cell at 3.0, 3.6 and 4.2 V, and draws
at most 0.222 uA from the cell (sf_85, 4.2 V). While the cell is connected
VIN rises to at most 1.538 V (ss_85) before the logic on VDDH works. The
clamp cell and its bench did not change since cc80f58, and its figures are
the same.

With VDDL at 0 V the stage netlist itself holds MB's gate within 0.53 mV of
VDDH, MPW on and every n-channel gate at or below 0.22 V, with the cell at
4.2 and 3.0 V at the fifteen corners (the ``stopped`` table below). The cell
draws at most 0.0011 uA from VBAT and 0.42 uA from VDDH, since the doubler's
top plates latch apart during the ramp (its operating point draws far more,
see "VDDG doubler"), and a 10 us dip of VDDL leaves MB off. Early in the
cell's ramp, before the coarse threshold has headroom, MCL's gate pulses to
1.19 to 1.60 V. At tt_27 this happens while the cell passes 1.04 to 1.35 V,
and MCL then draws at most 11.4 uA from the held VIN (a probe of the bench).
From the cell's 3.0 V on MCL's gate stays at 0 V.

All fifteen corners
~~~~~~~~~~~~~~~~~~~

The ``drivers``, ``window`` and ``pwell`` tables were run again after MD gained its series
resistor, with ``python -m medwell.benches.cell_sim --corners all --bench NAME`` at 43b7b5f
(``pwell`` at b714be5, with its guess for MD's source). Every bound held at every corner. The
``default``, ``doubler`` and ``clamp`` tables are from the run at efca60e described above, and the
``stopped`` table from ``python -m medwell.benches.cell_sim --corners all --bench stopped`` at a52f762.

``drivers``
^^^^^^^^^^^

========================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  ======  =========
Figure                    tt_m20   tt_27    tt_85    ss_m20   ss_27    ss_85    ff_m20   ff_27    ff_85    sf_m20   sf_27    sf_85    fs_m20   fs_27    fs_85    Spread  Bound
========================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  ======  =========
``mls_on_ns``             1.629    1.693    1.76     1.856    1.915    1.979    1.441    1.505    1.574    1.778    1.81     1.845    1.581    1.663    1.75     1.37    at most 5
``mls_off_ns``            1.717    1.777    1.839    1.958    2.01     2.065    1.518    1.579    1.644    1.834    1.859    1.885    1.685    1.766    1.852    1.36    at most 5
``m1_on_ns``              0.5751   0.6204   0.6778   0.6154   0.664    0.7253   0.5394   0.5815   0.6353   0.5558   0.6      0.6557   0.6097   0.6558   0.7149   1.34    at most 5
``m1_off_ns``             1.091    1.16     1.246    1.202    1.274    1.362    0.9976   1.063    1.146    1.128    1.186    1.26     1.085    1.161    1.255    1.37    at most 5
``ms_on_ns``              0.1572   0.1673   0.1797   0.1735   0.1845   0.1982   0.1445   0.1535   0.1647   0.1443   0.1539   0.1657   0.1803   0.1906   0.2036   1.41    at most 5
``ms_off_ns``             0.5622   0.5804   0.6003   0.6511   0.6685   0.6874   0.4892   0.5072   0.5267   0.5952   0.6027   0.6111   0.5584   0.5826   0.6091   1.41    at most 5
``mb_on_ns``              0.5647   0.6144   0.6801   0.5999   0.6533   0.7234   0.537    0.5832   0.6444   0.5396   0.5873   0.6498   0.6048   0.6566   0.7255   1.35    at most 5
``mb_off_ns``             0.9847   1.039    1.107    1.096    1.153    1.222    0.8915   0.9434   1.007    1.022    1.066    1.121    0.9815   1.042    1.115    1.37    at most 5
``md_on_ns``              0.1913   0.2027   0.218    0.2132   0.2255   0.242    0.1729   0.1833   0.1975   0.1662   0.1768   0.1909   0.2316   0.2431   0.2591   1.56    at most 5
``md_off_ns``             0.6134   0.6358   0.6616   0.7062   0.7276   0.7523   0.5373   0.5595   0.585    0.6453   0.6569   0.6712   0.6153   0.6435   0.6759   1.40    at most 5
``mpw_on_ns``             0.2543   0.269    0.289    0.2834   0.2994   0.321    0.23     0.2435   0.2619   0.2217   0.2357   0.2544   0.3049   0.3195   0.3401   1.53    at most 5
``mpw_off_ns``            0.6822   0.7115   0.7458   0.7797   0.8084   0.8423   0.6022   0.6307   0.6641   0.7147   0.733    0.7556   0.6851   0.7203   0.7615   1.40    at most 5
``mcl_on_ns``             0.254    0.2687   0.2887   0.2832   0.2991   0.3206   0.2298   0.2432   0.2616   0.2216   0.2356   0.2542   0.3045   0.3191   0.3397   1.53    at most 5
``mcl_off_ns``            0.6822   0.7115   0.7457   0.7796   0.8084   0.8422   0.6022   0.6306   0.664    0.7146   0.7329   0.7555   0.685    0.7202   0.7614   1.40    at most 5
``ls_vddg_on_ns``         0.09454  0.09871  0.1047   0.1046   0.1093   0.1161   0.08608  0.08975  0.09513  0.07768  0.08093  0.08565  0.1215   0.1265   0.1342   1.73    at most 5
``ls_vddg_off_ns``        0.5192   0.5338   0.548    0.6031   0.6162   0.6287   0.4505   0.4653   0.4799   0.5649   0.5702   0.5748   0.504    0.5234   0.5427   1.40    at most 5
``ls_vddh_on_ns``         0.08324  0.08609  0.0906   0.09232  0.09554  0.1006   0.07557  0.07811  0.08204  0.06837  0.07062  0.07398  0.1081   0.1115   0.1171   1.71    at most 5
``ls_vddh_off_ns``        0.479    0.4881   0.4964   0.5621   0.5689   0.5745   0.4117   0.4217   0.431    0.5164   0.5157   0.5136   0.474    0.4878   0.5012   1.40    at most 5
``mls_rise_ns``           0.9869   1.019    1.052    1.105    1.127    1.151    0.8884   0.9264   0.9656   1.234    1.237    1.238    0.8189   0.8657   0.9171   1.51
``mls_fall_ns``           0.5633   0.6227   0.7015   0.6105   0.672    0.753    0.5232   0.5804   0.6565   0.5394   0.5921   0.6625   0.6189   0.683    0.7676   1.47
``m1_rise_ns``            0.2982   0.3364   0.384    0.3039   0.3433   0.3924   0.2928   0.3296   0.3762   0.3149   0.3545   0.4036   0.2836   0.3203   0.367    1.42
``m1_fall_ns``            0.2709   0.3017   0.3444   0.2742   0.3057   0.3494   0.2683   0.2982   0.34     0.2682   0.2983   0.34     0.2752   0.3068   0.3508   1.31
``mb_rise_ns``            0.2205   0.2475   0.2824   0.227    0.2553   0.2914   0.2139   0.2401   0.2738   0.2253   0.2526   0.2873   0.2165   0.2436   0.2785   1.36
``mb_fall_ns``            0.2101   0.2366   0.2732   0.2139   0.2416   0.2798   0.2069   0.2319   0.2668   0.2015   0.2271   0.2624   0.2201   0.2474   0.2854   1.42
``e_mls_drv_pj``          10.24    10.35    10.47    9.968    10.07    10.2     10.53    10.63    10.76    10.41    10.51    10.63    10.08    10.18    10.31
``e_m1_drv_pj``           21.16    21.38    21.7     20.47    20.68    20.98    21.91    22.15    22.48    21.4     21.63    21.95    20.93    21.16    21.46
``e_ms_drv_pj``           0.1458   0.148    0.1511   0.1424   0.1448   0.1476   0.1485   0.1511   0.1543   0.1466   0.1488   0.1518   0.1459   0.1484   0.1518
``e_mb_drv_pj``           22.13    22.42    22.79    21.64    21.91    22.27    22.67    22.97    23.36    21.98    22.24    22.62    22.31    22.6     22.99
``e_md_drv_pj``           0.3566   0.3645   0.3757   0.3454   0.3531   0.3644   0.3705   0.378    0.3895   0.3502   0.358    0.3685   0.3736   0.3807   0.3925
``e_mpw_drv_pj``          0.7482   0.7622   0.7819   0.7303   0.7441   0.7636   0.768    0.7822   0.8023   0.7385   0.7522   0.7709   0.774    0.7872   0.8075
``e_mcl_drv_pj``          0.748    0.762    0.7817   0.7301   0.7438   0.7633   0.7678   0.7819   0.802    0.7383   0.752    0.7708   0.7736   0.7868   0.8071
``e_m1_ls_pj``            0.5562   0.5575   0.5621   0.5582   0.5582   0.5615   0.556    0.5583   0.5642   0.535    0.5346   0.5383   0.5937   0.5936   0.5967
``e_ms_ls_pj``            0.4641   0.4653   0.4694   0.4678   0.4679   0.4707   0.4621   0.4643   0.4694   0.4479   0.4469   0.4493   0.4959   0.4962   0.4993
``e_mb_ls_pj``            0.5894   0.5881   0.5907   0.5982   0.595    0.5954   0.5835   0.5838   0.5881   0.5666   0.563    0.5639   0.6346   0.6311   0.6314
``e_md_ls_pj``            0.713    0.7116   0.7143   0.7204   0.7166   0.717    0.709    0.7093   0.714    0.6833   0.68     0.6819   0.7668   0.7623   0.7621
``e_mpw_ls_pj``           0.8378   0.8361   0.839    0.8437   0.8393   0.8394   0.8356   0.8361   0.8411   0.8034   0.8003   0.8026   0.8976   0.8922   0.8915
``e_mcl_ls_pj``           0.8372   0.8356   0.8384   0.8431   0.8387   0.8388   0.835    0.8355   0.8405   0.8029   0.7997   0.802    0.897    0.8916   0.8909
``mb_on_vbat3_ns``        0.6567   0.7169   0.793    0.7025   0.7677   0.8496   0.6168   0.6723   0.7428   0.6425   0.7      0.7719   0.6816   0.7448   0.8252   1.38    at most 5
``mb_off_vbat3_ns``       1.133    1.203    1.285    1.262    1.337    1.423    1.023    1.087    1.164    1.183    1.242    1.312    1.112    1.188    1.278    1.39    at most 5
``md_on_vbat3_ns``        0.1648   0.1749   0.1877   0.1824   0.1934   0.207    0.1502   0.1594   0.171    0.1513   0.1612   0.1733   0.1873   0.1976   0.2103   1.40    at most 5
``md_off_vbat3_ns``       0.6428   0.6707   0.7011   0.7381   0.7663   0.7969   0.5638   0.5902   0.6193   0.6842   0.7014   0.7204   0.6267   0.6609   0.6986   1.41    at most 5
``mpw_on_vbat3_ns``       0.2216   0.2368   0.2557   0.2439   0.2604   0.2808   0.2026   0.2164   0.2338   0.2065   0.2211   0.2391   0.2488   0.2642   0.2836   1.40    at most 5
``mpw_off_vbat3_ns``      0.7351   0.7706   0.8103   0.8394   0.8761   0.9166   0.648    0.6816   0.7194   0.7769   0.802    0.8302   0.7192   0.7614   0.8086   1.41    at most 5
``mcl_on_vbat3_ns``       0.2215   0.2367   0.2556   0.2438   0.2603   0.2807   0.2025   0.2163   0.2337   0.2064   0.2211   0.2391   0.2486   0.264    0.2834   1.40    at most 5
``mcl_off_vbat3_ns``      0.735    0.7706   0.8102   0.8394   0.876    0.9165   0.6479   0.6815   0.7193   0.7768   0.8019   0.8301   0.7191   0.7613   0.8085   1.41    at most 5
``ls_vddh_on_vbat3_ns``   0.06502  0.06738  0.07064  0.07098  0.07356  0.07724  0.06006  0.06201  0.06477  0.05536  0.05708  0.05964  0.07874  0.08168  0.08577  1.55    at most 5
``ls_vddh_off_vbat3_ns``  0.474    0.4852   0.4948   0.5533   0.5629   0.5706   0.4091   0.4206   0.4307   0.5213   0.5234   0.5232   0.4522   0.4683   0.4832   1.40    at most 5
``mb_rise_vbat3_ns``      0.2696   0.3026   0.3443   0.2817   0.3159   0.3591   0.2585   0.2904   0.3306   0.2822   0.3153   0.3567   0.2595   0.2927   0.3347   1.39
``mb_fall_vbat3_ns``      0.2371   0.2701   0.3156   0.2432   0.2779   0.3262   0.2314   0.2626   0.3057   0.2242   0.2555   0.2987   0.2526   0.2876   0.3359   1.50
``e_mb_drv_vbat3_pj``     11.65    11.82    12.06    11.39    11.55    11.77    11.93    12.12    12.37    11.53    11.69    11.92    11.78    11.96    12.2
``e_md_drv_vbat3_pj``     0.1648   0.1684   0.1734   0.1604   0.1637   0.1683   0.1698   0.1737   0.179    0.1677   0.1714   0.1763   0.1623   0.166    0.1712
``e_mpw_drv_vbat3_pj``    0.3637   0.3707   0.3803   0.3544   0.3609   0.3699   0.3738   0.3814   0.3916   0.3695   0.3765   0.3859   0.359    0.3662   0.3764
``e_mcl_drv_vbat3_pj``    0.3637   0.3707   0.3803   0.3544   0.3609   0.3699   0.3738   0.3814   0.3916   0.3695   0.3765   0.3859   0.3589   0.3662   0.3763
``e_mb_ls_vbat3_pj``      0.3128   0.3159   0.321    0.3122   0.315    0.3197   0.3141   0.3174   0.3229   0.303    0.3044   0.3081   0.3298   0.3332   0.3385
``e_md_ls_vbat3_pj``      0.3706   0.3745   0.3807   0.3685   0.3719   0.3776   0.3736   0.3778   0.3846   0.3579   0.3605   0.3658   0.3917   0.3953   0.4013
``e_mpw_ls_vbat3_pj``     0.4326   0.4368   0.4437   0.4289   0.4326   0.4388   0.4372   0.442    0.4494   0.4171   0.4203   0.4265   0.4568   0.4605   0.4668
``e_mcl_ls_vbat3_pj``     0.4323   0.4365   0.4434   0.4287   0.4323   0.4385   0.4369   0.4416   0.449    0.4168   0.42     0.4262   0.4565   0.4602   0.4664
========================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  ======  =========

``window``
^^^^^^^^^^

======================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ===========
Figure                  tt_m20  tt_27   tt_85   ss_m20  ss_27   ss_85   ff_m20  ff_27   ff_85   sf_m20  sf_27   sf_85   fs_m20  fs_27   fs_85   Spread  Bound
======================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ===========
``il_release_ma``       6.785   6.785   6.783   6.789   6.788   6.786   6.782   6.782   6.781   6.788   6.787   6.786   6.81    6.834   6.781           6.6 to 7
``vx_on_m1_v``          1.3150  1.3260  1.3086  1.5997  1.6016  1.5789  1.1584  1.1529  1.1158  1.2459  1.2395  1.1993  1.7496  1.7405  1.5004          at most 2.1
``dead_m1_ns``          0.1993  0.2118  0.2297  0.2445  0.2576  0.2757  0.1657  0.1776  0.1957  0.209   0.2183  0.2355  0.1836  0.192   0.2214  1.66    at least 0
``vg_mls_at_m1_v``      0.5849  0.6124  0.6310  0.5220  0.5620  0.5957  0.6368  0.6507  0.6545  0.5217  0.5524  0.5687  0.6934  0.7196  0.6985
``vx_peak_m1_v``        2.0341  2.0456  2.0306  2.3493  2.3664  2.3549  1.9008  1.9094  1.9080  1.9358  1.9385  1.9285  2.5522  2.5649  2.2847
``tod_m1_ns``           1.186   1.213   1.237   1.396   1.419   1.437   1.015   1.044   1.07    1.316   1.318   1.314   1.131   1.173   1.212   1.42
``vx_on_mb_v``          1.2348  1.3943  1.6376  1.4645  1.6033  1.9945  1.1600  1.3373  1.5991  0.8796  0.9937  1.1812  2.0247  2.2155  2.2176          at most 4.3
``dead_mb_ns``          0.2405  0.2614  0.2913  0.2907  0.3138  0.3451  0.2057  0.2239  0.2507  0.2402  0.254   0.2775  0.2403  0.2609  0.3019  1.68    at least 0
``vg_mls_at_mb_v``      0.4664  0.5172  0.5748  0.3897  0.4488  0.5335  0.5341  0.5808  0.6368  0.3822  0.4358  0.4925  0.6104  0.6617  0.6834
``vx_peak_mb_v``        4.0518  4.0594  4.0683  4.0542  4.0621  4.0774  4.0496  4.0568  4.0654  4.0537  4.0615  4.0707  4.0572  4.0658  4.0660          at most 4.3
``tod_mb_ns``           1.186   1.213   1.237   1.397   1.419   1.437   1.015   1.045   1.071   1.317   1.319   1.316   1.131   1.173   1.212   1.42
``vx_on_mb_vbat3_v``    0.9209  1.0583  1.2463  1.2657  1.6215  1.5751  0.6851  0.8338  1.0377  0.7210  0.4395  0.9417  0.9005  1.5462  1.6653          at most 3.3
``dead_mb_vbat3_ns``    0.2832  0.314   0.3531  0.3346  0.367   0.4158  0.2427  0.269   0.3033  0.2893  0.3122  0.3459  0.2848  0.3074  0.3545  1.71    at least 0
``vx_peak_mb_vbat3_v``  3.0654  3.0748  3.0858  3.0690  3.0865  3.0905  3.0619  3.0709  3.0813  3.0688  3.0551  3.0900  3.0471  3.0755  3.0819          at most 3.3
``vx_on_m1_vbat3_v``    1.3072  1.3186  1.3022  1.5859  1.7336  1.5670  1.1531  1.1481  1.0268  1.2386  1.0787  1.1940  1.2632  1.5985  1.4916          at most 2.1
``dead_m1_vbat3_ns``    0.1997  0.2123  0.2302  0.2449  0.2505  0.2762  0.1661  0.178   0.204   0.2095  0.231   0.2359  0.2114  0.2006  0.2219  1.66    at least 0
``vx_peak_m1_vbat3_v``  2.0222  2.0341  2.0195  2.3268  2.5152  2.3328  1.8976  1.9065  1.8732  1.9270  1.8716  1.9256  1.9823  2.3847  2.2665
``vx_slope_v_per_ns``   4.906   4.835   4.767   4.775   5.072   4.662   5.021   4.949   4.874   5.191   3.89    5.046   3.823   4.745   4.492
======================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ===========

``default``
^^^^^^^^^^^

=========================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ===========
Figure                     tt_m20  tt_27   tt_85   ss_m20  ss_27   ss_85   ff_m20  ff_27   ff_85   sf_m20  sf_27   sf_85   fs_m20  fs_27   fs_85   Spread  Bound
=========================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ===========
``held_mls_v``             0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``held_m1_v``              0.0442  0.0406  0.0348  0.0508  0.0484  0.0420  0.0408  0.0359  0.0288  0.0331  0.0271  0.0201  0.0378  0.0392  0.0476          at most 0.3
``held_ms_v``              0.1943  0.1589  0.1050  0.2182  0.1869  0.1358  0.1691  0.1288  0.0780  0.1456  0.0976  0.0499  0.1908  0.1811  0.1841          at most 0.3
``held_md_v``              0.1894  0.1524  0.1039  0.2135  0.1779  0.1294  0.1647  0.1265  0.0808  0.1545  0.1100  0.0617  0.1852  0.1652  0.1524          at most 0.3
``held_mcl_v``             0.1475  0.1185  0.0818  0.1665  0.1379  0.1005  0.1285  0.0991  0.0648  0.1221  0.0879  0.0511  0.1449  0.1285  0.1218          at most 0.3
``held_mb_drop_v``         0.0007  0.0002  0.0000  0.0015  0.0005  0.0000  0.0005  0.0001  0.0000  0.0000  0.0000  0.0000  0.0004  0.0002  0.0000          at most 0.3
``held_mpw_drop_v``        0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.1
``held_iddh_ua``           0.0010  0.0019  0.0067  0.0006  0.0012  0.0036  0.0015  0.0030  0.0135  0.0316  0.0332  0.0290  0.0003  0.0003  0.0016          at most 1
``ramp_mls_v``             0.0389  0.0322  0.0247  0.0423  0.0359  0.0278  0.0352  0.0286  0.0221  0.0344  0.0240  0.0141  0.0407  0.0366  0.0352          at most 0.3
``ramp_m1_v``              0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_ms_v``              0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_md_v``              0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_mcl_v``             0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_mb_drop_v``         0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_mpw_drop_v``        0.0000  0.0000  0.0000  0.0000  0.0000  0.0001  0.0000  0.0000  0.0000  0.0000  0.0001  0.0001  0.0000  0.0000  0.0000          at most 0.3
``ramp_iddh_ua``           0.2412  0.2164  0.2015  0.2095  0.1883  0.1735  0.2915  0.2597  0.2457  0.2166  0.1970  0.2063  0.2676  0.2384  0.2167          at most 1
``release_vddl_v``         0.9325  0.8854  0.8242  0.9969  0.9468  0.8857  0.8712  0.8208  0.7593  0.7812  0.7309  0.6697  1.0872  1.0368  0.9756          0.5 to 1.5
``held_mls_vbat3_v``       0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``held_m1_vbat3_v``        0.0446  0.0407  0.0326  0.0517  0.0476  0.0396  0.0382  0.0344  0.0268  0.0316  0.0259  0.0188  0.0409  0.0382  0.0477          at most 0.3
``held_ms_vbat3_v``        0.1885  0.1504  0.0954  0.2133  0.1792  0.1250  0.1627  0.1198  0.0703  0.1387  0.0901  0.0440  0.1868  0.1764  0.1764          at most 0.3
``held_md_vbat3_v``        0.1838  0.1450  0.0954  0.2082  0.1706  0.1202  0.1589  0.1190  0.0735  0.1479  0.1026  0.0551  0.1811  0.1602  0.1464          at most 0.3
``held_mcl_vbat3_v``       0.1433  0.1129  0.0755  0.1624  0.1324  0.0936  0.1241  0.0936  0.0594  0.1171  0.0824  0.0462  0.1418  0.1247  0.1180          at most 0.3
``held_mb_drop_vbat3_v``   0.0002  0.0001  0.0000  0.0004  0.0001  0.0000  0.0002  0.0000  0.0000  0.0001  0.0000  0.0000  0.0001  0.0000  0.0000          at most 0.3
``held_mpw_drop_vbat3_v``  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.1
``held_iddh_vbat3_ua``     0.0007  0.0013  0.0047  0.0004  0.0008  0.0025  0.0010  0.0021  0.0095  0.0206  0.0228  0.0205  0.0002  0.0002  0.0011          at most 1
``ramp_mls_vbat3_v``       0.0388  0.0322  0.0247  0.0424  0.0359  0.0278  0.0353  0.0286  0.0221  0.0344  0.0240  0.0141  0.0407  0.0366  0.0352          at most 0.3
``ramp_m1_vbat3_v``        0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_ms_vbat3_v``        0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_md_vbat3_v``        0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_mcl_vbat3_v``       0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_mb_drop_vbat3_v``   0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_mpw_drop_vbat3_v``  0.0000  0.0001  0.0001  0.0000  0.0001  0.0001  0.0000  0.0001  0.0001  0.0001  0.0001  0.0001  0.0000  0.0000  0.0000          at most 0.3
``ramp_iddh_vbat3_ua``     0.0061  0.0092  0.0163  0.0043  0.0068  0.0114  0.0088  0.0128  0.0254  0.0033  0.0067  0.0283  0.0102  0.0137  0.0186          at most 1
``release_vddl_vbat3_v``   0.8676  0.8136  0.7488  0.9288  0.8748  0.8100  0.8064  0.7524  0.6843  0.7164  0.6624  0.5976  1.0188  0.9648  0.8999          0.5 to 1.5
=========================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ===========

``doubler``
^^^^^^^^^^^

==========================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ============
Figure                      tt_m20  tt_27   tt_85   ss_m20  ss_27   ss_85   ff_m20  ff_27   ff_85   sf_m20  sf_27   sf_85   fs_m20  fs_27   fs_85   Spread  Bound
==========================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ============
``vddg_precharge_v``        2.3378  2.2769  2.1918  2.2548  2.1930  2.1076  2.4227  2.3627  2.2780  2.4324  2.3703  2.2835  2.2430  2.1832  2.1001          at least 1.5
``startup_cycles``          5       5       5       5       5       5       4       4       4       5       5       5       5       5       5
``vddg_settled_v``          3.5489  3.5469  3.5438  3.5524  3.5505  3.5473  3.5452  3.5432  3.5401  3.5249  3.5322  3.5353  3.5559  3.5528  3.5486          at least 3.4
``droop_v``                 0.1470  0.1468  0.1469  0.1435  0.1435  0.1438  0.1503  0.1504  0.1505  0.1451  0.1456  0.1464  0.1471  0.1471  0.1474          at most 0.19
``vddg_recovered_v``        3.5320  3.5291  3.5249  3.5357  3.5326  3.5280  3.5283  3.5257  3.5215  3.5130  3.5164  3.5166  3.5389  3.5350  3.5298          at least 3.4
``fwd_v``                   0.1202  0.1349  0.1626  0.1180  0.1412  0.1908  0.1342  0.1375  0.1902  0.0897  0.1234  0.1363  0.1520  0.1777  0.2116          at most 0.3
``e_clock_pj``              4.215   4.382   4.579   3.919   4.078   4.272   4.525   4.709   4.919   4.741   4.875   5.049   3.663   3.845   4.071
``q_restore_pc``            10.94   10.87   10.82   10.65   10.55   10.46   11.25   11.22   11.15   11.15   10.94   10.84   10.88   10.87   10.82
``vddg_precharge_vbat3_v``  1.4122  1.3769  1.3278  1.3435  1.3081  1.2595  1.4826  1.4475  1.3980  1.5025  1.4656  1.4141  1.3217  1.2882  1.2416          at least 1
``startup_vbat3_cycles``    8       8       8       9       9       9       7       7       7       9       9       8       8       8       8
``vddg_settled_vbat3_v``    3.5489  3.5469  3.5438  3.5524  3.5505  3.5473  3.5452  3.5432  3.5401  3.5249  3.5322  3.5353  3.5559  3.5528  3.5486          at least 3.4
``droop_vbat3_v``           0.1470  0.1468  0.1469  0.1435  0.1435  0.1438  0.1503  0.1504  0.1505  0.1451  0.1456  0.1464  0.1471  0.1471  0.1474          at most 0.19
``vddg_recovered_vbat3_v``  3.5320  3.5291  3.5249  3.5357  3.5326  3.5280  3.5283  3.5257  3.5214  3.5130  3.5164  3.5166  3.5389  3.5350  3.5298          at least 3.4
``fwd_vbat3_v``             0.1299  0.1572  0.2067  0.1332  0.1728  0.2411  0.1303  0.1623  0.2360  0.1308  0.1301  0.1605  0.1610  0.2101  0.2530          at most 0.3
``e_clock_vbat3_pj``        4.215   4.382   4.578   3.919   4.078   4.272   4.525   4.709   4.919   4.741   4.875   5.05    3.663   3.845   4.071
``q_restore_vbat3_pc``      10.94   10.87   10.82   10.65   10.54   10.46   11.25   11.22   11.15   11.15   10.94   10.84   10.88   10.87   10.82
==========================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ============

``pwell``
^^^^^^^^^

=====================  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  ======  ===========
Figure                 tt_m20     tt_27      tt_85      ss_m20     ss_27      ss_85      ff_m20     ff_27      ff_85      sf_m20     sf_27      sf_85      fs_m20     fs_27      fs_85      Spread  Bound
=====================  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  ======  ===========
``fwd_v``              0.0376     0.0399     0.0397     0.0969     0.0675     0.0394     0.0700     0.0409     0.0416     0.0379     0.0399     0.0417     0.0813     0.0479     0.0398             at most 0.3
``body_ua``            0.0000     0.0000     0.0000     0.0000     0.0000     0.0000     0.0000     0.0000     0.0001     0.0000     0.0000     0.0000     0.0000     0.0000     0.0000             at most 10
``bbm_start_ns``       0.6838     0.7003     0.7198     0.7997     0.8095     0.8239     0.592      0.6189     0.6421     0.7522     0.7466     0.7515     0.6672     0.6983     0.7335     1.39    at least 0
``bbm_end_ns``         0.8536     0.8729     0.9103     0.9825     1          1.035      0.7329     0.7596     0.7907     0.8907     0.8995     0.9238     0.8354     0.8737     0.9219     1.41    at least 0
``mpw_before_md_ns``   1.311      1.232      1.149      1.007      0.9393     0.8484     1.562      1.484      1.4        1.229      1.191      1.128      1.316      1.219      1.101      1.84    at least 0
``md_after_m1_ns``     1.646      1.556      1.446      1.456      1.375      1.249      1.802      1.716      1.615      1.591      1.525      1.436      1.662      1.563      1.437      1.44    at least 0
``mpw_discharge_ua``   989.7000   1071.1800  804.5460   1009.1200  1058.3200  874.6010   976.3640   980.8120   808.7930   1020.2300  972.7840   788.0500   1028.1700  842.0560   810.2870
``mpw_peak_ua``        5489.5500  4569.8200  4112.9900  4988.8100  4391.8100  3887.7600  5151.5500  4838.4400  4036.1500  5274.2500  4457.8700  3920.8500  5308.3400  4664.2400  4062.2400
``mpw_quiet_ua``       0.0681     0.1173     0.0583     0.0750     0.0360     0.0439     0.1193     0.0446     0.0776     0.0286     0.1198     0.1310     0.1396     0.0613     0.0823             at most 1
``both_gms_max_v``     0.0325     0.0403     0.0489     0.0302     0.0336     0.0376     0.0315     0.0333     0.0444     0.0271     0.0331     0.0434     0.0383     0.0439     0.0532             at most 0.2
``both_gpw_drop_v``    0.0001     0.0001     0.0002     0.0001     0.0001     0.0001     0.0001     0.0001     0.0002     0.0001     0.0001     0.0001     0.0001     0.0002     0.0002             at most 0.1
``both_mpw_on_ns``     1.033      1.077      1.112      1.199      1.239      1.278      0.892      0.933      0.981      1.074      1.091      1.109      1.06       1.101      1.162      1.43
``both_lower_gate_v``  0.0137     0.0143     0.0179     0.0123     0.0157     0.0175     0.0133     0.0148     0.0187     0.0129     0.0134     0.0159     0.0136     0.0172     0.0197             at most 0.2
``both_fwd_v``         0.0398     0.0408     0.0390     0.0378     0.0384     0.0384     0.0431     0.0410     0.0389     0.0408     0.0390     0.0352     0.0403     0.0413     0.0392             at most 0.3
``both_bbm_ns``        0.709      0.735      0.755      0.827      0.852      0.863      0.613      0.651      0.676      0.776      0.791      0.777      0.7        0.73       0.768      1.41    at least 0
=====================  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  ======  ===========

``clamp``
^^^^^^^^^

===============================  =========  =========  =========  =========  =========  =========  ==========  =========  =========  ========  =========  =========  =========  =========  =========  ======  ============
Figure                           tt_m20     tt_27      tt_85      ss_m20     ss_27      ss_85      ff_m20      ff_27      ff_85      sf_m20    sf_27      sf_85      fs_m20     fs_27      fs_85      Spread  Bound
===============================  =========  =========  =========  =========  =========  =========  ==========  =========  =========  ========  =========  =========  =========  =========  =========  ======  ============
``vin_on_v``                     0.1568     0.1800     0.2116     0.1621     0.1867     0.2201     0.1517      0.1736     0.2035     0.1524    0.1746     0.2050     0.1615     0.1857     0.2187             at most 1.1
``vin_2ma_v``                    0.1710     0.1991     0.2388     0.1774     0.2074     0.2498     0.1649      0.1912     0.2284     0.1657    0.1925     0.2303     0.1767     0.2062     0.2480             at most 1.1
``vin_on_vbat3_v``               0.1934     0.2253     0.2683     0.2019     0.2361     0.2820     0.1853      0.2151     0.2555     0.1851    0.2151     0.2557     0.2027     0.2367     0.2825             at most 1.1
``vin_2ma_vbat3_v``              0.2167     0.2581     0.3172     0.2277     0.2727     0.3371     0.2064      0.2446     0.2990     0.2062    0.2445     0.2991     0.2288     0.2737     0.3381             at most 1.1
``off_vin_na``                   0.005194   0.01417    0.271      0.005062   0.008447   0.1209     0.005612    0.0295     0.6188     0.007124  0.07436    1.462      0.005018   0.006211   0.05406            at most 100
``off_iddh_na``                  0.06888    0.1147     1.09       0.06779    0.0827     0.4609     0.07302     0.2157     2.766      0.0878    0.4988     6.465      0.06756    0.07319    0.2654             at most 100
``coarse_max_v``                 1.4225     1.4199     1.4176     1.4773     1.4784     1.4814     1.3673      1.3643     1.3576     1.4920    1.4874     1.4870     1.3536     1.3548     1.3541             at most 1.6
``coarse_min_v``                 1.2918     1.2827     1.2905     1.3344     1.3315     1.3509     1.2661      1.2365     1.2347     1.3405    1.3435     1.3546     1.2389     1.2119     1.2254             at least 1.1
``coarse_iddh_ua``               0.1604     0.1841     0.2159     0.1610     0.1847     0.2158     0.1599      0.1836     0.2171     0.1610    0.1852     0.2224     0.1598     0.1834     0.2142             at most 1
``coarse_vin_ua``                0.0016     0.0052     0.0134     0.0009     0.0032     0.0090     0.0029      0.0084     0.0194     0.0004    0.0020     0.0080     0.0049     0.0117     0.0231             at most 1
``coarse_hold_iddh_ua``          1.1835     1.0181     1.0033     0.9660     0.7152     0.7782     1.1288      1.2096     1.3284     0.8490    0.8472     1.0194     0.9669     0.9861     0.9676
``coarse_max_vbat3_v``           1.4055     1.4033     1.4034     1.4577     1.4631     1.4666     1.3550      1.3469     1.3426     1.4759    1.4739     1.4723     1.3400     1.3400     1.3399             at most 1.6
``coarse_min_vbat3_v``           1.3196     1.3115     1.3033     1.3731     1.3635     1.3660     1.2696      1.2571     1.2466     1.3880    1.3709     1.3721     1.2517     1.2397     1.2389             at least 1.1
``coarse_iddh_vbat3_ua``         0.1520     0.1754     0.2064     0.1526     0.1760     0.2065     0.1515      0.1749     0.2070     0.1526    0.1763     0.2111     0.1515     0.1748     0.2050             at most 1
``coarse_hold_iddh_vbat3_ua``    0.4556     0.7130     0.6361     0.4532     0.5483     0.5332     0.4500      0.8971     0.7913     0.6030    0.6085     0.5935     0.4740     0.7068     0.7152
``coarse_max_vbat3p6_v``         1.4116     1.4124     1.4105     1.4643     1.4711     1.4739     1.3609      1.3562     1.3500     1.4854    1.4809     1.4794     1.3462     1.3479     1.3470             at most 1.6
``coarse_min_vbat3p6_v``         1.3087     1.2968     1.2952     1.3673     1.3459     1.3565     1.2580      1.2482     1.2412     1.3624    1.3555     1.3624     1.2443     1.2268     1.2296             at least 1.1
``coarse_iddh_vbat3p6_ua``       0.1560     0.1795     0.2107     0.1566     0.1801     0.2108     0.1555      0.1790     0.2116     0.1566    0.1805     0.2163     0.1554     0.1788     0.2092             at most 1
``coarse_hold_iddh_vbat3p6_ua``  0.5601     0.9019     0.8391     0.5702     0.7051     0.6789     0.6788      0.9805     0.9002     0.7188    0.6013     0.7490     0.5962     0.9712     0.7499
``rise_max_vbat3_v``             1.4079     1.4034     1.4061     1.4605     1.4630     1.4700     1.3580      1.3471     1.3456     1.4759    1.4754     1.4748     1.3437     1.3403     1.3443             at most 1.6
``rise_min_vbat3_v``             1.3213     1.3141     1.3029     1.3735     1.3644     1.3660     1.2680      1.2610     1.2461     1.3860    1.3720     1.3717     1.2534     1.2412     1.2385             at least 1.1
``fall_start_vbat3_us``          -0.001012  -0.001186  -0.001212  -0.001518  -0.001357  -0.001374  -0.0008576  -0.001352  -0.001112  -0.00106  -0.001065  -0.001675  -0.001074  -0.001192  -0.001146
``fall_max_vbat3_v``             1.4082     1.4033     1.4061     1.4603     1.4631     1.4693     1.3582      1.3472     1.3462     1.4755    1.4751     1.4751     1.3437     1.3403     1.3447             at most 1.6
``fall_min_vbat3_v``             1.1858     1.1857     1.1862     1.1860     1.1862     1.1859     1.1858      1.1858     1.1859     1.1856    1.1858     1.1864     1.1864     1.1859     1.1860             at least 1.1
``ramp_max_vbat3_v``             1.4303     1.4756     1.5244     1.4645     1.4937     1.5381     1.4208      1.4605     1.4699     1.4757    1.4763     1.5071     1.4611     1.4651     1.4751             at most 1.6
``ramp_min_vbat3_v``             1.3193     1.3093     1.3053     1.3757     1.3655     1.3659     1.2673      1.2626     1.2459     1.3871    1.3711     1.3712     1.2527     1.2412     1.2384             at least 1.1
===============================  =========  =========  =========  =========  =========  =========  ==========  =========  =========  ========  =========  =========  =========  =========  =========  ======  ============


``stopped``
^^^^^^^^^^^

=========================  =========  =========  =========  =========  ========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  ======  =============
Figure                     tt_m20     tt_27      tt_85      ss_m20     ss_27     ss_85      ff_m20     ff_27      ff_85      sf_m20     sf_27      sf_85      fs_m20     fs_27      fs_85      Spread  Bound
=========================  =========  =========  =========  =========  ========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  ======  =============
``held_mls_v``             0.0320     0.0521     0.1133     0.0262     0.0520    0.1139     0.0336     0.0515     0.1451     0.0238     0.0547     0.1121     0.0389     0.0470     0.1405             at most 0.3
``held_m1_v``              0.0340     0.0734     0.1538     0.0322     0.0757    0.1592     0.0465     0.0702     0.1885     0.0292     0.0732     0.1444     0.0577     0.0692     0.1969             at most 0.3
``held_ms_v``              0.0472     0.0522     0.0526     0.0443     0.0508    0.0585     0.0484     0.0511     0.0505     0.0406     0.0278     0.0416     0.0350     0.0360     0.0566             at most 0.3
``held_md_v``              0.1906     0.1557     0.1732     0.2139     0.1808    0.1832     0.1669     0.1318     0.1569     0.1553     0.1122     0.1401     0.1881     0.1688     0.1795             at most 0.3
``held_mcl_v``             0.0000     0.0000     0.0000     0.0000     0.0000    0.0000     0.0000     0.0000     0.0000     0.0000     0.0000     0.0000     0.0000     0.0000     0.0000             at most 0.3
``ramp_mcl_peak_v``        1.3851     1.3470     1.2978     1.4368     1.4003    1.3506     1.3372     1.2948     1.2477     1.3076     1.1901     1.3634     1.3740     1.2898     1.6000
``held_mb_drop_v``         0.0004     0.0002     0.0003     0.0004     0.0002    0.0001     0.0002     0.0002     0.0003     0.0003     0.0002     0.0000     0.0003     0.0001     0.0005             at most 0.3
``held_mpw_drop_v``        0.0000     0.0000     0.0000     0.0000     0.0000    0.0000     0.0000     0.0000     0.0000     0.0000     0.0000     0.0000     0.0000     0.0000     0.0000             at most 0.1
``held_ibat_ua``           0.0000     0.0001     0.0003     0.0004     0.0003    0.0003     0.0003     0.0002     0.0006     0.0003     0.0002     0.0002     0.0002     0.0002     0.0010             at most 5
``held_iddh_ua``           0.2885     0.3363     0.3979     0.2888     0.3333    0.3923     0.2916     0.3414     0.4065     0.3464     0.3971     0.4228     0.2841     0.3296     0.3887
``held_mls_vbat3_v``       0.0329     0.0425     0.0943     0.0227     0.0424    0.0945     0.0366     0.0420     0.1229     0.0295     0.0447     0.0934     0.0428     0.0383     0.1290             at most 0.3
``held_m1_vbat3_v``        0.0393     0.0602     0.1293     0.0319     0.0620    0.1335     0.0505     0.0576     0.1614     0.0272     0.0602     0.1216     0.0630     0.0566     0.1820             at most 0.3
``held_ms_vbat3_v``        0.0441     0.0472     0.0498     0.0412     0.0464    0.0544     0.0460     0.0478     0.0423     0.0389     0.0247     0.0357     0.0318     0.0331     0.0525             at most 0.3
``held_md_vbat3_v``        0.1850     0.1482     0.1463     0.2085     0.1736    0.1544     0.1612     0.1226     0.1329     0.1487     0.1049     0.1205     0.1840     0.1644     0.1797             at most 0.3
``held_mcl_vbat3_v``       0.0000     0.0000     0.0000     0.0000     0.0000    0.0000     0.0000     0.0000     0.0000     0.0000     0.0000     0.0000     0.0000     0.0000     0.0000             at most 0.3
``held_mb_drop_vbat3_v``   0.0003     0.0002     0.0002     0.0003     0.0002    0.0001     0.0003     0.0002     0.0001     0.0003     0.0001     0.0000     0.0001     0.0000     0.0003             at most 0.3
``held_mpw_drop_vbat3_v``  0.0000     0.0000     0.0000     0.0000     0.0000    0.0000     0.0000     0.0000     0.0000     0.0000     0.0000     0.0000     0.0000     0.0000     0.0000             at most 0.1
``held_ibat_vbat3_ua``     0.0000     0.0001     0.0002     0.0001     0.0001    0.0002     0.0002     0.0001     0.0004     0.0001     0.0001     0.0001     0.0001     0.0001     0.0006             at most 5
``held_iddh_vbat3_ua``     0.2801     0.3245     0.3848     0.2813     0.3231    0.3803     0.2802     0.3269     0.3918     0.3130     0.3539     0.4039     0.2788     0.3216     0.3790
``dip_il_start_ma``        7.721e-08  9.352e-07  2.733e-05  6.592e-08  4.08e-07  1.262e-05  1.104e-07  2.276e-06  5.975e-05  2.442e-07  6.639e-06  0.0001492  6.174e-08  1.687e-07  4.345e-06          -0.01 to 0.01
``dip_mb_drop_v``          0.0000     0.0000     0.0000     0.0000     0.0000    0.0000     0.0000     0.0000     0.0000     0.0000     0.0000     0.0000     0.0000     0.0000     0.0000             at most 0.3
``dip_ibat_ua``            0.0002     0.0002     0.0003     0.0002     0.0002    0.0003     0.0002     0.0002     0.0006     0.0002     0.0002     0.0002     0.0002     0.0002     0.0010             at most 5
=========================  =========  =========  =========  =========  ========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  ======  =============


Checks of the benches
---------------------

``make hand-compare`` runs ``medwell/checks/hand_cells.py`` on the tt_27
runs of ``make cell-sim``. The rows below were printed at efca60e on the
tt_27 runs of the tables above.

.. list-table::
   :header-rows: 1
   :widths: 24 36 10 10 10 10

   * - Figure
     - Second source
     - Ours
     - Reference
     - Ratio
     - Band
   * - ``vx_slope_v_per_ns``
     - i_L / C_VX, with C_VX the drain charge per micron of the device table
       (``cd_*``) times the four switches' widths, 1.309 pF
     - 4.835
     - 5.185
     - 0.932
     - 0.75 to 1.1
   * - ``m1_on_ns``
     - the same shifter and driver into a 1.375 pF capacitor, M1's
       ``cg_m1`` times 1060 um (``benches/hand/driver_m1_cap.sp``)
     - 0.6204
     - 0.6631
     - 0.935
     - 0.8 to 1.25
   * - ``m1_off_ns``
     - the same run
     - 1.160
     - 1.157
     - 1.003
     - 0.8 to 1.25
   * - ``ramp_iddh_ua``
     - ``vddl_low_detect`` alone at VDDH 4.2 V and VDDL 1.8 V, an operating
       point (``benches/hand/detect_dc.sp``)
     - 0.2164
     - 0.2160
     - 1.002
     - 0.8 to 1.25
   * - ``release_vddl_v``
     - the same detector in a DC sweep of VDDL
     - 0.8854
     - 0.8705
     - 1.017
     - 0.95 to 1.05
   * - ``droop_v``
     - the charge that the shifter, ``driver_m1`` and the 1.777 pF capacitor
       draw from a stiff VDDG (5.867 pC, ``driver_m1_cap.sp``) over the
       reservoir and one flying capacitor at tt (36.59 + 10.13 pF)
     - 0.1468
     - 0.1256
     - 1.169
     - 0.9 to 1.4
   * - ``startup_cycles``
     - half cycles of charge sharing, each closing C_F/(C_F + C_res) of the
       gap from the bench's precharge level to 2*VDDL, until VDDL + 1.6 V
     - 5
     - 4
     - 1.250
     - 0.75 to 1.35
   * - ``vin_on_vbat3_v``
     - 2.0 V divided by 1 kohm and MCL's 126.4 ohm, ``rsp_md_vgs3v0`` of
       the device table over 20 um
     - 0.2253
     - 0.2244
     - 1.004
     - 0.9 to 1.15
   * - mean of ``coarse_max_v`` and ``coarse_min_v``
     - ``vin_clamp`` alone in a DC sweep of VIN with VDDL at 0 V, where
       MCL's gate passes half of VDDH (``benches/hand/clamp_dc.sp``)
     - 1.351
     - 1.383
     - 0.977
     - 0.95 to 1.05
   * - the DC trip of the same sweep
     - the trip pfet (``switch_p5_nf1_w0p42_l16``) alone, its drain at
       0.8 V, swept until it carries the reference current that the sweep's
       operating point gives at VIN 1.0 V, 91.1 nA
       (``benches/hand/clamp_pfet.sp``)
     - 1.383
     - 1.384
     - 0.999
     - 0.97 to 1.03

Half or twice the capacitance falls outside both bands, and M1's on and off
delays differ by about two, so a swapped edge falls outside too. With VDDL
valid only the detector's pull-up conducts from VDDH, so the default bench's
current is the detector's own plus the drivers' off current, and VDDL's 10 us
ramp is slow enough for the DC sweep to place VLOW's fall within 2 %.

The droop lies between the charge over both capacitors and the charge over
the reservoir alone (a ratio of 1 to 1.25), because the flying capacitor's
output switch passes its share in about 15 ns. Half or twice the
capacitance, or a charge of half or twice the size, falls outside the band.
The same holds for MCL's resistance in ``vin_on_vbat3_v``, and a clamp of
the wrong sense would leave VIN near 0 V or at the source's 2.0 V, far
outside the coarse band. VIN cycles a little below the DC trip on average,
because MCL pulls it down faster than the source raises it. The lone trip
pfet at half or twice the reference current trips at 0.90 or 1.15 of the
cell's DC trip, so a wrong mirror ratio between the reference and the sink
falls outside its band.

Each bench's step was halved once at tt_27 (``drivers`` 10 to 5 ps,
``window`` 10 to 5 ps, ``default`` 20 to 10 ns). The largest move of a
bounded figure was 0.7 % of its margin (``held_m1_v``, 1.9 mV), and no delay
moved by more than 0.5 ps.

The ``doubler``, ``pwell`` and ``clamp`` steps were halved once at tt_27
(0.2 to 0.1 ns, 0.1 to 0.05 ns, 10 to 5 ns). The doubler's forward bias
rose by 15 mV (``fwd_v``) and 28 mV (``fwd_vbat3_v``), because the finer
step resolves the spike at the first clock edges better. At ss_85 and ff_85,
where it is largest, the same figure moved by at most 8 mV from 0.2 to 0.1
and again to 0.05 ns, and stayed at or below 0.249 V. M1's forward bias in
``pwell`` rose by 8 mV and ``mpw_quiet_ua`` fell from 0.13 to 0.04 uA. No
other bounded figure moved by more than 1 % of its margin, and the start-up
cycle counts did not change.

The ``clamp`` halving (10 to 5 ns) was run again at b0baa74 with the new
threshold. No bounded figure moved by more than 3.7 mV (``rise_min_vbat3_v``,
against a margin of 0.21 V). The draw while the clamp holds VIN moved by up
to 13 % (``coarse_hold_iddh_ua``, 1.02 to 0.89 uA), because it follows the
cycling.

The ``pwell`` halving was run again with the double request. It moved
``both_gms_max_v`` by 3 mV and ``both_lower_gate_v`` by 1 mV, against bounds
of 0.2 V, and each other new figure by less than 1 mV or 10 ps.

The sizing's own figures are held by ``medwell/checks/hand_sizing.py`` in
the same ``make hand-compare``, printed at efca60e. Every figure that the
sizing takes from ``medwell/sizing/cells.csv`` agreed with the fresh tt_27
run of its bench to the printed digits (bands 0.995 to 1.005 for levels and
0.97 to 1.03 for energies). The model's VX at turn-on at the window bench's
own current (6.785 mA) gives 1.306 and 3.118 V, as the bench does. The
bench's droop of 0.1468 V is 1.17 times the model's 5.85 pC over the
reservoir and one flying capacitor (band 0.9 to 1.4). ``e_mb_drv_pj`` is 1.13
times the C*V^2 of ``driver_mb``'s nodes and MB's gate (band 1.0 to 1.4),
the rest being the crowbar current. Both signed-off capacitors' boxes equal
signoff's area of each (4948 and 5853 um2), and the flying capacitor's
bottom plate, met3 to substrate over its drawn plate, is 0.84 times its
extracted capacitance to the substrate (69.9 against 82.9 fF, band 0.7 to
1.05).

Mutants of the random draw
~~~~~~~~~~~~~~~~~~~~~~~~~~

A random draw on the cells' netlists, scored by the six benches at tt_27,
left four changed tiles that nothing caught. Each was run again in a copy of
the cells at 43b7b5f, on the bench of its cell at all fifteen corners
(``python -m medwell.benches.cell_sim --corners all --bench NAME``), with
every other bench at tt_27 unchanged.

* ``vddg_doubler`` XNA1 at 2 fingers instead of 1 is caught at fs_85: with
  the cell at 3.0 V the top plate's junction to its n-well is 0.323 V
  forward at the first clock edge (``fwd_vbat3_v``, 0.253 V unchanged),
  against the bench's bound of 0.3 V. The draw ran tt_27 only, where it
  gives 0.211 V.
* ``pwell_network`` XPP1 at 2 um instead of 4 um slows MPW's NOR, so MPW
  closes 0.18 to 0.32 ns later. MPW still leads MD by 0.59 ns or more,
  M1's p-well is at most 0.102 V forward and every bound holds.
* ``pwell_network`` XPS2 at 4 um instead of 8 um moves MS's and MPW's
  edges by at most 0.09 ns, and M1's p-well is at most 0.103 V forward.
* ``vin_clamp`` XMCL at 8 fingers instead of 4 holds VIN lower when
  commanded and lowers the coarse band's bottom to 1.139 V, still above
  1.1 V.

The last three do no harm that a bound of the design would show, and each
is a ``todo:miss:`` row in ``signoff/pending`` with its figures. The same
probe with the controller's own command times at the end of a VOUT1 packet
(EN_PW 0.5 ns and EN_D 1.5 ns after EN_1) found that MD's gate leads MPW's
by 0.44 to 0.98 ns at the locked corners, because MD's command path is the
faster. M1's p-well stays at most 0.097 V forward, since MD now pulls VX
down slowly, and the row ``todo:miss:md_before_mpw`` records it.

Not run
-------

* Mismatch. M1's turn-on leads MLS's release by 0.17 ns at the least, and
  no Monte Carlo run of the two paths has been made. The body bench's
  Monte Carlo rows at ss_m20 will include the drivers.
* Extracted netlists. These are schematic runs of our tiles, with no wiring.
  The extracted flying capacitor adds 0.24 pF between each top plate and
  its bottom plate and 83 fF from the bottom plate to the substrate, which
  the doubler bench does not see.
* The five locked corners were not run on their own after the widths
  changed. Their figures are the columns of the fifteen-corner tables.
* VDDG from the doubler's real start-up value through the first packets,
  and the controller's wait for VDDG >= VDDL + 1.6 V, belong to the
  startup bench. The doubler's droop was measured with the clock paused,
  and VDDG under a run of VOUT1 packets with four clock cycles each has not
  been run.
* The ``pwell`` bench runs ideal commands at one cell voltage (4.2 V) and
  with the inductor's zero crossings found beforehand. The comparator ends
  belong to the body and power benches.
* The ``pwell`` double request was run with both commands rising at the
  same instant only, not with EN_PW arriving after EN_S.
* The crossings of the kit's resistor and capacitor corners with its
  transistor corners are not a command of the project. For the clamp, whose
  trip depends on a res_xhigh_po resistor, one probe ran the ``clamp``
  bench of 9798afa with the transistor corners tt, ss, ff, sf and fs each
  crossed with the kit's res and cap low and high, at -20, 27 and 85 C (30
  runs, the library's sections copied with the resistor and capacitor
  parameter files swapped). Every bound held. VIN stayed between 1.171 V
  (fs -20 C, res high, cell at 4.2 V) and 1.547 V (sf 85 C, res low, cell
  at 4.2 V), and the threshold drew at most 0.27 uA. The resistor moves the
  trip by about 45 mV either way.
* Mismatch of the clamp's reference and trip pfet has not been run.
* The clamp's draw while it holds VIN (``coarse_hold_iddh_ua``) has no
  bound. It depends on how often the clamp cycles, which the bench's 10 nF
  on VIN and its source set, and halving the step moved it by up to 13 %.

While a wider ``driver_m1`` was being tried, ngspice's KLU solver found a
false operating point of the ``window`` bench at tt_27 (M1's shifter latched
on against its input, the inductor at -126 mA), where the SPARSE solver found
the right one. The committed cells give the same point with both. The bound
on ``il_release_ma`` makes such a point fail the run.

The stage netlist
-----------------

``cells/sido_stage.spice`` joins the cells above and the four power
switches into the subcircuit ``sido_stage``, which the layout will draw and
LVS will hold. MLS (``switch_n5_nf162_w10_l0p5``), MB
(``switch_p5_nf66_w10_l0p5``) and MD (``switch_n5_nf2_w5_l0p5``) are
instances of our switch tiles at the widths of ``make sizing``. MD's source
reaches VIN through ``resistor_string_n1_w2p85_l1p5``, about 1.1 kohm of
res_xhigh_po, which sets the damper's resistance (see "The damper and close
packets" below). M1 is the
106-finger isolated tile inside ``pwell_network``, and the VDDG reservoir
is inside ``vddg_doubler``. The netlist holds no ideal element, no
behavioural source and no ``m=``.

.. list-table::
   :header-rows: 1
   :widths: 12 16 72

   * - Port
     - Type
     - Description
   * - VX
     - analog
     - switch node, to the off-chip inductor
   * - VIN
     - analog
     - rectifier side of the inductor, for MD and MCL
   * - VOUT1
     - power
     - 1.8 V rail, 100 nF off chip
   * - VBAT
     - power
     - battery, MB's source and n-well
   * - VDDL
     - power
     - VDDL-level logic, MLS's driver, the shifters' inputs and the doubler
   * - VDDH
     - power
     - VDDH drivers, the shifters' defaults, M1's deep n-well
   * - GND
     - ground
     - substrate and power ground
   * - EN_LS, EN_1, EN_B, EN_D
     - digital in, VDDL levels
     - MLS, M1, MB and MD commands, active high. M1 and MB turn on only
       once ``turn_on_delay``'s copy of EN_LS has fallen.
   * - EN_PW, EN_S
     - digital in, VDDL levels
     - MPW and MS, break-before-make inside ``pwell_network``
   * - EN_CL
     - digital in, VDDL levels
     - MCL, the VIN clamp
   * - CK_G
     - digital in, VDDL levels
     - the doubler's clock
   * - VDDG
     - analog out
     - the doubler's output and reservoir, for the controller's VDDG
       comparator
   * - SNS_LS, SNS_1, SNS_B
     - analog
     - drains of the sense replicas of MLS, M1 and MB

The current sense is one 1 um finger beside each of MLS, M1 and MB, with
its gate on the switch's gate and its source on the switch's source (M1's
replica has its own p-well on VOUT1, not M1's floating one). A reference
current into SNS_LS drops across the MLS replica what MLS drops at the
reference times the ratio, so the peak comparator compares VX with SNS_LS.
The zero comparators compare VX with SNS_1 or SNS_B, and an offset current
into that replica moves the crossing by the offset times the ratio. A 1 um
finger carries 7 to 8 % less than a tenth of a 10 um one, so the ratios
are measured rather than drawn. ``benches/hand/sense_ratio.sp`` gives
1746 (MLS), 1152 (M1) and 706 (MB) at tt 27 C and 20 mV, against 1620,
1060 and 660 by width. The controller uses these, as a trim at tt would.
Over the fifteen corners the same deck gives 1669 to 1825 for MLS (ff_85
to ss_m20, -4.4 to +4.5 %), 1093 to 1217 for M1 and 666 to 744 for MB, so
the peak current moves with the corner by that much on top of the
comparator's own offset. The reference is i_pk/1746, 3.8 uA, for the 313 ns
of energize.

Controller
----------

``benches/control/sido_control.sp`` is the controller that the benches
instance as ``sido_control``. It is an XSPICE netlist of the bench, not part
of the stage. Each comparator is a behavioural difference of the sensed
voltage and its threshold into an ``adc_bridge`` whose delay is the deck's
``td_cmp``. The sequencing is ``d_srlatch``, ``d_dlatch`` and ``d_dff``
with ``d_buffer`` delays, and the priority table is three ``d_lut``. The
commands leave through a ``dac_bridge`` scaled to VDDL.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Comparator
     - Senses
     - Offset at ``offset = 1`` (the sign flips with ``offset = -1``)
   * - VIN
     - VIN against 1.0 V (packet start), 1.1 and 1.05 V (clamp)
     - +15 mV
   * - VOUT1
     - VOUT1 against 1.8 V
     - -15 mV
   * - VBAT
     - VBAT against 4.2 V
     - +10 mV
   * - start-up
     - VIN against VOUT1 - 0.3 V
     - +15 mV
   * - VDDG
     - VDDG against VDDL + 1.6 V
     - none
   * - peak
     - VX against SNS_LS with i_pk/1746 in the replica
     - +5 % of i_pk, in the reference current
   * - zero
     - VX against SNS_1 or SNS_B
     - +0.2 mA, as 0.2 mA/1152 or 0.2 mA/706 in the replica

The signs at ``offset = 1`` are the ripple's worst end: a late VOUT1
request, a packet started at a high VIN and a high peak. Every comparator
has the same delay, 1 or 3 ns. A packet runs as follows.

#. A packet starts when VIN has recovered to 1.0 V, at least 100 ns after
   the last one ended, so that MD has damped the inductor's residual
   current (finding D12). The route is taken from the priority table then and
   held to the packet's end. EN_D falls.
#. EN_LS rises 5 ns later, MD's slowest turn-off. In a VOUT1 packet EN_PW
   falls 10 ns into the energize phase. The peak comparator is ignored for
   its first 20 ns, while VX falls.
#. At the peak, EN_LS falls and EN_1 with EN_S (or EN_B) rises.
   ``turn_on_delay`` holds M1's or MB's turn-on until its copy of EN_LS has
   fallen. The zero comparator is ignored for the first 15 ns.
#. At the zero crossing EN_1 and EN_S (or EN_B) fall. After a VBAT packet
   EN_D rises with them. After a VOUT1 packet EN_PW rises 0.5 ns later and
   EN_D 1.5 ns after M1's command, as the plan's finding D1 has it.

The priority table sends VOUT1 packets while VOUT1 is below its threshold
and VDDG is at least VDDL + 1.6 V, VBAT packets while VOUT1 is above and
VBAT below, and nothing while both are above. While VIN is above
VOUT1 - 0.3 V and VBAT is below its threshold, VBAT packets go first (the
start-up exception). EN_CL rises above 1.1 V and falls below 1.05 V. The
doubler's clock runs at 10 MHz for four whole periods after each VOUT1
packet, and without stop while VDDG is below VDDL + 1.6 V. A power-on reset
of 10 ns clears every latch.

Power bench
-----------

``benches/power.sp`` runs the stage and the controller from a 2.0 V source
behind the resistance that gives ``pin_uw`` at VIN = ``vdd`` (1 kohm at
1 mW), with 1 uF on VIN, the 47 uH inductor with its 5.6 ohm, VBAT and
VDDH as sources at ``vbat``, VDDL and the sense's reference at ``vout1``, and
100 nF with a sink of 18 % of the input power on VOUT1. The conditions come
with the corner, as signoff gives them, and the comparator case is the
deck's ``td_cmp`` and ``offset``, which a run may set again after the
deck's defaults. An ``.ic`` puts VIN and VX at the VIN comparator's
threshold (``vdd`` plus its offset), plus ``vin_above``, VDDG at 3.53 V
(the doubler's settled level) and VOUT1 2 mV above the VOUT1 comparator's
threshold, so the first VOUT1 packet comes after a few VBAT packets. With
``vin_above`` at 0 the packets are about 1.3 us apart from the start. A run
with ``vin_above`` at 15 mV starts with VBAT packets at the least gap, as
at start-up with C_IN charged, until VIN has come down. VX starts at VIN's
value so that the inductor starts without current. An earlier version
started VX at ``vdd``, which put 15 mV across the 5.6 ohm and started the
first packet with 2.5 mA in the inductor. The run lasts 22 us with a 1 ns largest
step and measures one VOUT1 period, between the first two M1 turn-on
commands.

Efficiency is the energy into VBAT and VOUT1, less all energy drawn at VDDL,
VDDH and the sense's reference, over the energy drawn from VIN by the
inductor and the stage's VIN pin. The bench also prints the ripple of VOUT1
over the window, VX at M1's and MB's turn-on (when each gate passes half
its swing), VX's greatest and least values, VDDG's droop in the microsecond
after M1's command, the inductor current at M1's command (the start figure,
which a false operating point would move), the packets in the window, and
energies in pJ: each supply's, the ESR's, and each switch's conduction
while its gate is past half its swing. Over the whole run it prints VX's
greatest and least values from 50 ns (``vx_peak_run_v``, ``vx_least_run_v``)
and the inductor current at each packet's start, when EN_D falls, least and
greatest (``il_residual_min_ma``, ``il_residual_max_ma``). ``md_decay_ns`` is
the time for the inductor current to fall to 1/e of its value 20 ns after
MB's turn-off command, after the window's first VBAT packet. It is printed
only where more than 50 uA is left then, so a run that loses it fails.
``e_rest_pj`` is what remains of
the input: C_VX, the switching transitions and the gate charge that the
inductor supplies. With the battery full (``vbat`` above 4.205 V) MB's
turn-on is not measured and the run must send no VBAT packet.

``python -m medwell.benches.stage_sim`` runs the cases of
``benches/stage_runs.toml``, each in its own folder under
``build/stage-sim`` with one thread and the KLU solver, the corner's
resistor and capacitor files for the locked corners that set them, and the
figures held to the table's bounds. ``make stage-sim`` runs all of them on
the cores there are, and ``make check`` runs the two marked ``ci``. It
prints each run's CPU time against the run table's 120 s a power run on the
extracted stage.

Power runs
----------

The table is ``make stage-sim`` at a52f762 (``python -m medwell.benches.stage_sim --runs all``,
eight runs at a time on eight cores, 751 s). All 37 runs completed and every figure held its bound.
Offset + is the ripple's worst end (peak 5 % high, VIN 15 mV high, VOUT1 15 mV low, VBAT 10 mV high,
zero comparator 0.2 mA early), and - the opposite sign. The runs at 4.21 and 4.22 V have the battery
full, so the stage sends only VOUT1 packets and the clamp holds VIN. Their efficiency counts the
clamp's current as input drawn at VIN and means little, since the efficiency row applies while
charging. The runs ending in ``_vin_high`` start VIN 15 mV above its threshold, so their window does
not start at steady state and their efficiency is printed, not a steady figure. ``vx_peak_run_v``
and ``vx_least_run_v`` are VX's extremes over the whole run, and ``il_residual_min_ma`` the most
negative inductor current at any packet's start.

======================  ======  ========  ==========  ======  ==============  ==================  =============  ==============  ==============  =================  ==================  ======================  ===============  ================  ===============  ==================
Run                     Corner  VBAT (V)  Delay (ns)  Offset  VIN start (mV)  ``efficiency_pct``  ``ripple_mv``  ``vx_on_m1_v``  ``vx_on_mb_v``  ``vx_peak_run_v``  ``vx_least_run_v``  ``il_residual_min_ma``  ``md_decay_ns``  ``vddg_droop_v``  ``il_start_ma``  ``n_vbat_packets``
======================  ======  ========  ==========  ======  ==============  ==================  =============  ==============  ==============  =================  ==================  ======================  ===============  ================  ===============  ==================
tt_27_3n_free           tt_27   4         3           none    0               91.83               12.31          1.3036          1.3604          4.1995             0.0001              6.076e-07               32.46            0.1139            6.732            7
tt_27_3n_pos            tt_27   4         3           +       0               92.09               13.99          1.3464          1.4164          4.2171             0.0001              6.065e-07               32.92            0.1144            7.058            7
tt_27_3n_neg            tt_27   4         3           -       0               91.13               11             1.2597          1.2752          4.1871             0.0001              6.089e-07               32.66            0.1134            6.393            7
tt_27_1n_pos            tt_27   4         1           +       0               92.13               13.83          1.3410          1.4091          4.2259             0.0001              -1.604e-05              32.76            0.1144            7.017            7
tt_27_1n_neg            tt_27   4         1           -       0               91.28               10.87          1.2546          1.2715          4.1935             0.0001              6.089e-07               32.52            0.1134            6.354            7
ss_85_3n_pos            ss_85   4         3           +       0               91.74               15.04          1.6675          1.9543          4.1967             0.0001              2.37e-06                27.32            0.0987            7.358            7
ss_85_3n_neg            ss_85   4         3           -       0               91.04               11.96          1.5447          1.7574          4.1667             0.0001              2.423e-06               27.41            0.1013            6.649            7
ss_85_1n_pos            ss_85   4         1           +       0               91.61               14.89          1.6624          1.9454          4.2126             0.0001              -2.335e-05              27.83            0.1247            7.318            7
ss_85_1n_neg            ss_85   4         1           -       0               91.21               11.82          1.5386          1.7462          4.1710             0.0001              2.423e-06               27.3             0.1013            6.617            7
ss_m20_3n_pos           ss_m20  4         3           +       0               92.55               15.32          1.7232          1.5662          4.2276             0.0001              5.058e-07               38.46            0.1275            7.383            7
sf_m20_3n_pos           sf_m20  4         3           +       0               92.42               13.7           1.2467          0.9453          4.2365             0.0000              5.285e-07               33.7             0.1369            6.961            7
ff_85_1n_pos            ff_85   4         1           +       0               91.25               12.62          1.0740          1.6277          4.1875             0.0001              7.836e-06               37.12            0.1254            6.709            7
tt_27_vbat3_3n_pos      tt_27   3         3           +       0               93.03               14.05          1.3234          1.1554          3.2119             0.0001              -1.707e-05              29.89            0.1116            7.077            6
ss_m20_vbat3_3n_pos     ss_m20  3         3           +       0               93.36               15.33          1.7030          1.4691          3.2155             0.0001              4.908e-07               34.58            0.1271            7.382            6
tt_27_full_3n_free      tt_27   4.21      3           none    0               93.12               12.33          1.3047                          2.0593             0.0001              2.622e-06                                0.1139            6.734            0
tt_27_full_1n_pos       tt_27   4.22      1           +       0               92.55               13.85          1.3296                          2.0897             0.0001              2.271e-06                                0.1136            7.018            0
tt_27_full_3n_neg       tt_27   4.22      3           -       0               92.47               10.8           1.2551                          2.0416             0.0001              2.659e-06                                0.1554            6.407            0
ss_85_full_3n_free      ss_85   4.21      3           none    0               92.89               13.26          1.6166                          2.4464             0.0002              9.824e-06                                0.1017            7.012            0
ss_85_full_1n_pos       ss_85   4.22      1           +       0               92.35               14.92          1.6692                          2.5436             0.0001              9.52e-06                                 0.1003            7.32             0
ss_85_full_3n_neg       ss_85   4.22      3           -       0               91.78               11.55          1.5378                          2.3822             0.0001              9.434e-06                                0.1367            6.651            0
tt_27_3n_neg_vin_high   tt_27   4         3           -       15              91.01               11.19          1.2502          1.3232          4.1863             0.0000              -0.03929                32.61            0.1134            6.39             16
ss_m20_3n_neg_vin_high  ss_m20  4         3           -       15              91.54               12.28          1.5588          1.3903          4.1973             0.0000              -0.06172                38.64            0.1254            6.676            15
ss_85_3n_neg_vin_high   ss_85   4         3           -       15              90.75               12.16          1.5382          1.7511          4.1709             0.0001              -0.0241                 27.4             0.1133            6.658            15
ff_85_3n_neg_vin_high   ff_85   4         3           -       15              90.04               10.02          1.0535          1.5271          4.1489             0.0000              -0.05139                36.77            0.1518            6.11             17
sf_m20_3n_neg_vin_high  sf_m20  4         3           -       15              91.2                11.7           1.1788          0.8230          4.2082             0.0000              -0.04266                33.89            0.1358            6.319            17
tt_27_1n_pos_vin_high   tt_27   4         1           +       15              92.04               15.32          1.3428          1.4372          4.2271             0.0001              -0.01253                32.74            0.1144            7.025            15
ff_85_1n_pos_vin_high   ff_85   4         1           +       15              91.17               14             1.0732          1.6345          4.1894             0.0001              -0.01613                37.1             0.1263            6.721            16
tt_m20_3n_pos           tt_m20  4         3           +       0               92.41               14.16          1.3381          1.2568          4.2314             0.0000              -3.769e-07              33.79            0.1133            7.088            7
tt_85_3n_pos            tt_85   4         3           +       0               91.54               13.78          1.2970          1.6914          4.1834             0.0001              4.287e-06               31.24            0.1088            7.025            7
ss_27_3n_pos            ss_27   4         3           +       0               92.24               15.21          1.7078          1.7825          4.2203             0.0001              -1.761e-06              32.5             0.1125            7.372            7
ff_m20_3n_pos           ff_m20  4         3           +       0               92.14               13.22          1.1268          1.1734          4.2268             0.0000              5.187e-07               34.1             0.1165            6.843            7
ff_27_3n_pos            ff_27   4         3           +       0               91.77               13.02          1.1132          1.3510          4.2095             0.0001              7.835e-07               32.78            0.1118            6.801            7
sf_27_3n_pos            sf_27   4         3           +       0               91.89               13.63          1.2355          1.0719          4.2207             0.0001              1.288e-06               32.66            0.1569            6.953            7
sf_85_3n_pos            sf_85   4         3           +       0               91.45               13.38          1.1796          1.2376          4.1979             0.0001              2.097e-05               31.54            0.1060            6.907            7
fs_m20_3n_pos           fs_m20  4         3           +       0               92.42               14.8           1.6011          1.8513          4.2244             0.0000              4.807e-07               33.22            0.1140            7.265            7
fs_27_3n_pos            fs_27   4         3           +       0               92.06               14.6           1.5767          2.0518          4.2054             0.0001              9.828e-08               32.34            0.1121            7.233            7
fs_85_3n_pos            fs_85   4         3           +       0               91.5                14.36          1.5197          2.3200          4.1851             0.0001              9.982e-07               31.28            0.1078            7.198            7
======================  ======  ========  ==========  ======  ==============  ==================  =============  ==============  ==============  =================  ==================  ======================  ===============  ================  ===============  ==================

At VBAT 4.0 V the least efficiency of a run started at steady state is 91.04 % (ss_85, 3 ns, offset
-), where the zero comparator turns each switch off late and MD returns the reverse current to VIN.
The runs started with VIN high give 90.04 % (ff_85) to 92.04 %. The greatest ripple is 15.33 mV, at
ss_m20 with the cell at 3.0 V, and 15.32 mV at VBAT 4.0 V, against 20 mV. M1 turns on with VX at
1.05 to 1.72 V and MB at 0.82 to 2.32 V, both well before their rails. VX never goes below 0 V by
more than 0.1 mV, and the inductor carries at most 0.062 mA backwards when a packet starts. VX rises
at most 0.24 V above VBAT (4.237 V at sf_m20), at MB's turn-off (see "The damper and close
packets"). The battery-full runs send no VBAT packet. A change of the netlist that does not act
while VDDL is valid (MB's shifter default, between f63bd98 and a52f762) moved the efficiency of
single runs by up to 0.62 points (tt_27_full_1n_pos) and 0.15 points at tt_27_3n_free, with VLOW
within 18 mV of 0 V in both (a probe of tt_27_3n_free), so a difference of that size between single
runs says nothing about the stage. Each run takes 100 to 185 s of CPU at schematic level, and most
take more than the run table's 120 s a power run, which was set for the extracted stage. So the
table must be set again from timed runs, as the plan's finding D8 asks, before the stage is drawn.

The start figure ``il_start_ma`` (the inductor current at M1's turn-on command) lies between 6.11
and 7.38 mA in every run, against a bound of 6.0 to 7.6 mA, so no run started from a false operating
point. The peak current follows the sense replica's ratio over the corners, 7.38 mA at ss_m20 (3 ns)
and 6.71 mA at ff_85 (1 ns) with the same offsets, as ``benches/hand/sense_ratio.sp`` leads one to
expect.

Against the table of 7a7ed07 (before the damper's resistor), efficiency rose by 0.13 to 0.71
points in every run at VBAT 4.0 V and by 0.09 and 0.12 points at 3.0 V. The power bench shows where: the energy left after the conduction terms
(``e_rest_pj``) fell from 211 to 169 pJ over the window of ``tt_27_3n_neg``. MD's command rises with
MB's turn-off command, and MD's short path turns it on about 1.4 ns before MB's gate has risen, so
for that time VBAT feeds VIN through MB and MD. The 250 ohm damper carried about 2.7 mA of it, and
the damper with its resistor carries 0.9 mA, so each VBAT packet loses about 7 pJ less (waveforms of
``tt_27_3n_neg`` at 425f32b and at 43b7b5f, written out once with ``wrdata`` and not committed).

The damper and close packets
----------------------------

A packet that starts while the inductor still carries current from the last one is the hard case
for MD (finding D12). With the zero comparator late (offset -, 3 ns) a VBAT packet ends with -0.4 to
-0.6 mA in the inductor. While the stage idles that current circulates through MD into VIN. At the
next packet's start MD turns off, and for the 5 ns until MLS turns on nothing but C_VX carries it,
so VX falls by about i*5 ns/C_VX, 1.7 V at 0.5 mA and 1.5 pF, and the drain junctions of MLS and MD
clamp it near -0.5 V. The runs started with VIN at its threshold space their packets about 1.3 us
apart, and the old damper's 180 ns had let the current die out. The runs ``*_vin_high`` start VIN
15 mV above the threshold, so VBAT packets follow each other at the controller's least idle until
VIN has come down, as they do at start-up with C_IN charged (finding C2).

The stage before the change (``make stage-sim``'s runs at 425f32b, with MD a 2 x 5 um switch
straight to VIN, about 250 ohm, and a least idle of 20 ns) gave:

========================  ==============  ======================  ======================  ==================
Run                       ``vx_least_v``  ``il_residual_min_ma``  ``il_residual_max_ma``  ``efficiency_pct``
========================  ==============  ======================  ======================  ==================
tt_27_3n_neg_vin_high     -0.507          -0.555                  0.000                   90.78
ss_m20_3n_neg_vin_high    -0.590          -0.584                  0.000                   91.38
ss_85_3n_neg_vin_high     -0.473          -0.565                  0.000                   90.64
ff_85_3n_neg_vin_high     -0.426          -0.544                  0.000                   89.97
sf_m20_3n_neg_vin_high    -0.506          -0.565                  0.000                   90.98
tt_27_1n_pos_vin_high     -0.00004        -0.073                  0.128                   91.54
ff_85_1n_pos_vin_high     -0.00006        -0.092                  0.122                   90.87
========================  ==============  ======================  ======================  ==================

Every run at the late end fails the bench's bound of -0.3 V, and the early end passes, because its
residual is small and positive. The two runs at the early end are from the bench with VX started at
VIN, the others from the bench before that change, which leaves a run at the late end as it was.

Three ways out were tried on copies of the stage and controller (not committed), each at the three
late-end runs of tt_27, ss_m20 and sf_m20, the corner with the strongest MD:

=====================================================  ================  ==================  ==================
Change                                                 ``vx_least_v``    residual at start   ``efficiency_pct``
=====================================================  ================  ==================  ==================
none                                                   -0.51 to -0.59    -0.56 to -0.58 mA   90.78 to 91.38
MD with 1.1 kohm in series, idle 20 ns                 -0.50 to -0.60    -0.46 to -0.49 mA   91.17 to 91.74
idle 100 ns                                            -0.18 to -0.32    -0.36 to -0.40 mA   90.61 to 91.23
idle 200 ns                                            -0.0003           -0.21 to -0.26 mA   90.51 to 91.15
idle 600 ns                                            0.000             -0.03 to -0.04 mA   90.67 to 91.08
EN_LS with EN_D, no gap                                -0.001            -0.56 to -0.58 mA   90.68 to 91.35
MD with 1.1 kohm in series, idle 100 ns (chosen)       0.000             -0.04 to -0.06 mA   90.96 to 91.54
=====================================================  ================  ==================  ==================

A damper near critical damping does not help alone. VX swings from VBAT to VIN at MD's turn-on, and
with a weaker MD that swing leaves as much current in the inductor as the residual it damps, which
still flows when the next packet starts 20 ns later. A longer idle helps alone, but with the 250 ohm
damper it must be about 600 ns (200 ns still leaves a quarter of a milliampere at a packet's
start), which caps the packet rate near 1 MHz at start-up. Starting MLS
before MD is off carries the residual into the packet, but relies on MD's shifter being slower than
MLS's driver at every corner and shorts C_IN through both for that time, which the plan forbids.
The two together give the largest margin. With about 1.1 kohm in series, the damper is 1.1 to 1.8
kohm over the corners and cell voltages (``signoff`` rows ``r_md_vbat4`` and ``r_md_vbat3``), 0.2 to
0.35 times sqrt(L/C_VX), so it is just overdamped, and its slow time constant L/(R_MD + ESR) is 26 to
40 ns in the sizing's device data. A 100 ns idle is then more than twice that, and the residual at a packet's start is at most
0.062 mA. The least idle is a requirement on the next release's controller and goes into its
datasheet.

The resistor is ``resistor_string_n1_w2p85_l1p5`` on MD's VIN side, where its capacitance to the
substrate sits on a quiet node. MD's switch stays at 2 x 5 um, under half the resistor at every
locked corner, so the damping hardly follows the cell voltage. The sizing now takes MD from this
rule and refuses a damper above 2.0 kohm or with L/(R_MD + ESR) over 50 ns (README, Sizing).

With the change, every ``_vin_high`` run keeps VX above -0.1 mV and the residual at a packet's start
is -0.012 to -0.062 mA (table above). The inductor's decay after a VBAT packet, ``md_decay_ns``, is
27.3 to 38.6 ns over all runs. ``python -m medwell.checks.hand_md`` (``make hand-compare``) compares
the offset-free tt_27 run's 32.46 ns with L/(R_MD + ESR) = 34.09 ns, with R_MD = 252.7 + 1120.2 ohm
from the sizing's device data, a ratio of 0.952 against a band of 0.7 to 1.4. The overdamped
network's slow root is 0.935 of L/(R_MD + ESR) at the model's C_VX of 1.52 pF.

Two effects came with it. MD's command rises with MB's turn-off command, and MD's shorter path turns
it on about 1.4 ns before MB's gate has risen, so VBAT feeds VIN through MB and MD for that time.
With the resistor this costs about 3.5 pJ a VBAT packet instead of about 10.5 pJ, which is most of
the 0.13 to 0.71 points that efficiency gained. A turn-on of MD that waits for MB's gate is not drawn
yet. And MB's gate, rising 4 V in about 0.3 ns, kicks VX upward through MB's gate-drain
capacitance, which the 250 ohm damper used to absorb. VX now peaks at up to 0.24 V above VBAT
(4.237 V at sf_m20, against 4.124 V before), inside the bound of the rail plus 0.3 V.

The kit's res_xhigh_po model lowers its resistance with the voltage across it, and for this short
body it turns negative past about 12 V. The loop of the inductor, MD and the resistor therefore has a
second DC solution with 13 V across the resistor. The ``pwell`` bench found it at tt_m20, tt_85 and
sf_85, with either solver, and failed those runs because its first measurement found no zero
crossing. The bench now gives the operating point a guess of 1.0 V for MD's source
(``.nodeset``). A resistor of 5.73 by 3 um moves the second solution to about 25 V and the bench
still found it at sf_85, so the short resistor was kept. The power runs start from an ``.ic`` and
bound their start figure, and none of them found it. An extracted netlist must keep MD's source net
reachable by name for the same guess.

M1's largest forward bias over the whole ``pwell`` sequence, which includes the MD return after each
packet, is 0.097 V (ss_m20) at the fifteen corners after the change, and was 0.097 V (ss_m20) before it
(``python -m medwell.benches.cell_sim --corners all --bench pwell`` at 425f32b and at b714be5).
MPW turns on 0.85 to 1.56 ns before MD, and MD 1.25 to 1.80 ns after M1 turns off.

Model against the bench
-----------------------

``python -m medwell.checks.hand_stage`` (part of ``make hand-compare``) compares the offset-free run
at tt_27 with the sizing model over the same window, one VOUT1 packet and the run's seven VBAT
packets of the design in ``sizes.toml``. Each category is a share of E_IN, and the difference is the
model's less the bench's, in points, with a band of 2 points. The run is ``tt_27_3n_free`` of the
table above.

=========================================  =======  =======  ===========
Figure                                     Bench    Model    Difference
=========================================  =======  =======  ===========
efficiency (%)                             91.83    92.11    +0.28
ESR                                        2.55     2.49     -0.06
MLS conduction                             0.75     0.75     -0.01
M1 conduction                              0.19     0.28     +0.09
MB conduction                              0.72     0.80     +0.08
drivers, shifters, doubler, p-well         2.55     2.45     -0.11
sense                                      0.14     0.15     +0.00
rest (C_VX, transitions, MD)               1.25     0.98     -0.28
E_IN per packet, pJ, model at the peak     1578.2   1560.3   -1.14
=========================================  =======  =======  ===========

The figures are ``make hand-compare`` in CI at c21d118, on the run of the table above. Every line is within 2 points, so neither the model nor
the bench was changed for it. The bench's supplies are set against the model's gate and driver,
level-shifter, doubler and p-well energies, which all come from VDDL, VDDG or VDDH. The bench also
draws there what the model leaves out: the turn-on delay cell, the p-well network's logic, the
shifters' input inverters and the detector's 0.2 uA from VDDH. The rest is what VX loses outside the
conduction integrals: C_VX, the early turn-on, the freewheel of the zero-current residual, MLS's
turn-off overlap, MB and MD conducting together at MB's turn-off, and conduction while a gate is
short of half its swing. The model books 0.98 points of it and the bench shows 1.25, against 1.71
with the 250 ohm damper at 7a7ed07. Most of that drop is the overlap of MB and MD (see "The damper
and close packets"), which the model does not book. The model's E_IN per packet is the lossless
L*i_pk^2/2*V/(V - VIN) at the bench's peak current of 6.772 mA, 1.7 % above the design's i_pk by
the sense's ratio and the peak comparator's delay. With the 10 nF of the first version of the
bench, VIN fell to 0.84 V in a VOUT1 packet and this line was 2.83 points off, so the bench now
holds VIN with 1 uF as the condition VIN = 1.0 V asks.

Halving the largest step
~~~~~~~~~~~~~~~~~~~~~~~~

A copy of the run ``tt_27_3n_free`` at 7a7ed07 with ``tran 0.5n 22u`` in place of ``tran 1n 22u``
took 158 s of CPU against 140 s. Efficiency moved from 91.188 to 91.206 % (0.02 points, against a
margin of 11 points to the row), VX's peak from 4.096 to 4.093 V and VDDG's droop from 114.1 to
113.6 mV. The ripple, VX at both turn-ons, the start and peak currents and the packet counts agreed
to four digits. So no figure moved by a tenth of its margin, and the bench keeps 1 ns.

Not run
~~~~~~~

* The stage's own benches other than the power bench. The body, leak, prio and startup benches, and
  the ratings check, belong to later work, so ``rating_margin_v`` is not printed yet. Forward bias
  of M1's junctions through the power runs was not measured.
* The short form of the power bench for sign-off (one VOUT1 packet with the VBAT packets around it)
  is not written. The runs here measure the long form, one whole VOUT1 period.
* 50 uW. Only ``pin_uw = 1000`` was run.
* Mismatch, and extracted netlists. These are schematic runs of our tiles.
* The ``_vin_high`` runs at the ten other corners, and at 1 ns with the offsets at -. The late
  end at 3 ns leaves the largest residual, and the 1 ns runs at + check the early end.
* A turn-on of MD that waits for MB's gate after a VBAT packet (see "The damper and close
  packets").
* The probe runs of the other ways out of finding D12 ran on copies of the stage and controller,
  which are not committed; their figures are in the table of that section.
