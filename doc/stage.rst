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
committed device table at tt 27 C. MPW and MCL are not sized yet, and their
drivers are sized for the model's estimate of 20 um each until the p-well
network and the clamp replace it. Widths are n/p in um, input stage first.

.. list-table::
   :header-rows: 1
   :widths: 16 22 14 48

   * - Driver
     - Load
     - Gate charge
     - Stages (n/p, um)
   * - ``driver_mls``
     - MLS, 186 x 10 um
     - 2.82 pF over 1.8 V
     - 1/2, 5/10, 20/40, 80/160
   * - ``driver_m1``
     - M1, 137 x 10 um
     - 1.78 pF over 3.6 V
     - 2/4, 8/16, 40/100
   * - ``driver_mb``
     - MB, 60 x 10 um
     - 0.83 pF over 4.0 V
     - 1/2, 4/8, 15/30, 40/80
   * - ``driver_md``
     - MD, 3 x 5 um
     - 21 fF
     - 2/4
   * - ``driver_ms``
     - MS, 5 um in M1's tile
     - 7 fF
     - 1/2
   * - ``driver_mpw``, ``driver_mcl``
     - 20 um each (estimate)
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
``mim_array_w20_l20`` with 49 units, 39.85 pF drawn against the 39.09 pF of
``make sizing``. None of the three is matched to anything, so they are drawn
without the dummy ring (finding D7). The dummies were shorted to BOT in the
netlist, so ``.venv/bin/python -m medwell.benches.cell_sim --corners tt_27
--bench doubler --jobs 1`` printed the same figures with the ringed tiles
(commit 33be0df) and without them (commit d25a2e7).

Both output pfets sit in one n-well, which two 2 um pfets take to the higher
top plate. The top plates move in antiphase, so their pull on the well
cancels at the clock edges. The bottom-plate drivers are a pair of
cross-coupled NOR gates, so a bottom plate falls only after the other
driver's input has fallen. With the opposite order both top plates are low
for a moment, both output switches open onto VDDG, and the well was pulled
0.35 to 0.50 V below VDDG in the first trials of the ``doubler`` bench.
Source followers from VDDH precharge VDDG and the n-well, to about a
threshold below VDDH, before the clock starts. Without the precharge, the
first clock edges take a top plate that has just shared its charge with an
empty reservoir below GND.

With no load VDDG settles at 3.52 to 3.55 V, not 3.6 V, because the top
plates' own capacitance takes a part of each clock edge. The flying
capacitors are twice the sizing model's estimate (a quarter of the
reservoir over both), which raised the settled level from 3.50 to 3.55 V
and the level after four clock cycles from 3.45 to 3.52 V at tt_27. The
model's doubler area and bottom-plate energy still use its own estimate.

M1 therefore has 1.72 to 1.75 V of drive before its gate charge is drawn
and 1.55 to 1.59 V after it, where the sizing assumed 1.8 V and 0.19 V of
droop. The controller sends no VOUT1 packet until VDDG is at least
VDDL + 1.6 V, and four clock cycles bring VDDG back above 3.5 V.

P-well network
--------------

``pwell_network`` holds M1's tile (``isolated_n5_nf137_w10_l0p5_sel``) with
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

The tables are printed by ``make cell-tables`` (the five locked corners) and
``make cell-tables CORNERS=all`` (all fifteen) at commit 1abc51e, at
schematic level with one run a bench and corner. The ``clamp`` tables are
from ``python -m medwell.benches.cell_sim --bench clamp`` with the same two
corner sets at cc80f58, which adds the ``ramp_*`` case to the bench and
changes no cell. Spread is the greatest over the least of a delay over the
corners of its table. All 90 runs at the fifteen corners and the 15 of the
new clamp bench completed, and no figure is outside its bound at any
corner, so ``signoff/pending`` gains no row for the stage cells.

The doubler reaches VDDL + 1.6 V in 5 to 6 clock cycles with the cell at
4.2 V and 8 to 10 at 3.0 V, where the precharge leaves VDDG lower. One M1
gate charge lowers VDDG by 0.163 to 0.170 V (most at ff_m20), and no
junction of the doubler is forward-biased by more than 0.26 V (fs_85, cell
at 3.0 V, at the first clock edges). In the ``pwell`` run M1's largest
forward bias is 0.11 V (ff_m20) and its body current stays below 0.002 uA
at every corner. MPW carries up to 5.9 mA while VX swings past the p-well's
capacitance, which is what it is there for, and at most 0.38 uA on average
when nothing switches. In the double request MS's gate stays below 0.054 V
and MPW's within 0.2 mV of VDDH, the lower of the two gates never exceeds
0.020 V, M1's junctions are at most 0.043 V forward, and when EN_PW is
released first MS closes 0.61 to 0.86 ns after MPW has opened.

The clamp holds VIN at 0.34 V or less when commanded. The coarse threshold
holds it between 1.212 V (fs_27, cell at 4.2 V) and 1.492 V (sf_m20, cell at
4.2 V) at the fifteen corners with the cell at 3.0, 3.6 and 4.2 V, and draws
at most 0.222 uA from the cell (sf_85, 4.2 V). While the cell is connected
VIN rises to at most 1.538 V (ss_85) before the logic on VDDH works. The
middle of the band moves by at most 21 mV from -20 to 85 C at any process
corner, and by at most 16 mV between a cell of 3.0 and 4.2 V. The cell
draws 0.45 to 1.33 uA while the clamp holds VIN on the bench's source.

Five locked corners
~~~~~~~~~~~~~~~~~~~

``drivers``
^^^^^^^^^^^

========================  =======  =======  =======  =======  =======  ======  =========
Figure                    tt_27    ss_m20   ss_85    ff_85    sf_m20   Spread  Bound
========================  =======  =======  =======  =======  =======  ======  =========
``mls_on_ns``             1.753    1.922    2.046    1.63     1.856    1.26    at most 5
``mls_off_ns``            1.824    2.006    2.121    1.691    1.873    1.25    at most 5
``m1_on_ns``              0.6515   0.6456   0.7608   0.6678   0.5857   1.30    at most 5
``m1_off_ns``             1.211    1.25     1.42     1.202    1.175    1.21    at most 5
``ms_on_ns``              0.1673   0.1735   0.1982   0.1647   0.1443   1.37    at most 5
``ms_off_ns``             0.5804   0.6511   0.6874   0.5267   0.5952   1.31    at most 5
``mb_on_ns``              0.6061   0.5922   0.7137   0.635    0.5325   1.34    at most 5
``mb_off_ns``             1.028    1.085    1.209    0.9958   1.011    1.21    at most 5
``md_on_ns``              0.2178   0.228    0.2601   0.2132   0.1799   1.45    at most 5
``md_off_ns``             0.6606   0.7304   0.7812   0.6107   0.6678   1.28    at most 5
``mpw_on_ns``             0.269    0.2834   0.321    0.2619   0.2217   1.45    at most 5
``mpw_off_ns``            0.7115   0.7797   0.8423   0.6641   0.7147   1.27    at most 5
``mcl_on_ns``             0.2687   0.2832   0.3206   0.2616   0.2216   1.45    at most 5
``mcl_off_ns``            0.7115   0.7796   0.8422   0.664    0.7146   1.27    at most 5
``ls_vddg_on_ns``         0.09871  0.1046   0.1161   0.09513  0.07768  1.49    at most 5
``ls_vddg_off_ns``        0.5338   0.6031   0.6287   0.4799   0.5649   1.31    at most 5
``ls_vddh_on_ns``         0.08609  0.09232  0.1006   0.08204  0.06837  1.47    at most 5
``ls_vddh_off_ns``        0.4881   0.5621   0.5745   0.431    0.5164   1.33    at most 5
``mls_rise_ns``           1.154    1.253    1.302    1.091    1.403    1.29
``mls_fall_ns``           0.6956   0.6811   0.8418   0.734    0.5967   1.41
``m1_rise_ns``            0.4106   0.3713   0.4779   0.4579   0.3872   1.29
``m1_fall_ns``            0.3688   0.3359   0.4263   0.4153   0.3273   1.30
``mb_rise_ns``            0.2288   0.2096   0.2693   0.2532   0.208    1.30
``mb_fall_ns``            0.2197   0.1985   0.26     0.2476   0.1876   1.39
``mb_on_vbat3_ns``        0.7078   0.6942   0.8388   0.7325   0.635    1.32    at most 5
``mb_off_vbat3_ns``       1.188    1.248    1.407    1.149    1.168    1.22    at most 5
``md_on_vbat3_ns``        0.1926   0.1996   0.2277   0.1892   0.1682   1.35    at most 5
``md_off_vbat3_ns``       0.7005   0.7666   0.8323   0.6506   0.7111   1.28    at most 5
``mpw_on_vbat3_ns``       0.2368   0.2439   0.2808   0.2338   0.2065   1.36    at most 5
``mpw_off_vbat3_ns``      0.7706   0.8394   0.9166   0.7194   0.7769   1.27    at most 5
``mcl_on_vbat3_ns``       0.2367   0.2438   0.2807   0.2337   0.2064   1.36    at most 5
``mcl_off_vbat3_ns``      0.7706   0.8394   0.9165   0.7193   0.7768   1.27    at most 5
``ls_vddh_on_vbat3_ns``   0.06738  0.07098  0.07724  0.06477  0.05536  1.40    at most 5
``ls_vddh_off_vbat3_ns``  0.4852   0.5533   0.5706   0.4307   0.5213   1.33    at most 5
``mb_rise_vbat3_ns``      0.2794   0.2595   0.3319   0.3056   0.2599   1.28
``mb_fall_vbat3_ns``      0.2509   0.2258   0.3032   0.2841   0.2089   1.45
========================  =======  =======  =======  =======  =======  ======  =========

``window``
^^^^^^^^^^

======================  ======  ======  ======  ======  ======  ======  ===========
Figure                  tt_27   ss_m20  ss_85   ff_85   sf_m20  Spread  Bound
======================  ======  ======  ======  ======  ======  ======  ===========
``il_release_ma``       6.787   6.792   6.79    6.784   6.79            6.6 to 7
``vx_on_m1_v``          1.1933  1.3999  1.3502  1.0001  1.1583          at most 2.1
``dead_m1_ns``          0.1819  0.2059  0.2396  0.1725  0.1874  1.39    at least 0
``vg_mls_at_m1_v``      0.7189  0.6615  0.6973  0.7377  0.6336
``vx_peak_m1_v``        1.9481  2.1796  2.1183  1.8673  1.8972
``tod_m1_ns``           1.202   1.383   1.423   1.062   1.306   1.34
``vx_on_mb_v``          2.3647  2.8163  3.0077  2.1957  2.2195          at most 4.3
``dead_mb_ns``          0.6003  0.6918  0.754   0.5384  0.6126  1.40    at least 0
``vg_mls_at_mb_v``      0.2370  0.1590  0.2631  0.3511  0.1431
``vx_peak_mb_v``        4.0653  4.0595  4.0785  4.0719  4.0591
``tod_mb_ns``           1.607   1.854   1.909   1.416   1.734   1.35
``vx_on_mb_vbat3_v``    2.2320  2.7533  2.8903  1.9048  2.2141          at most 3.3
``dead_mb_vbat3_ns``    0.6539  0.7366  0.8265  0.5924  0.6633  1.40    at least 0
``vx_peak_mb_vbat3_v``  3.0822  3.0758  3.0994  3.0893  3.0755
``vx_on_m1_vbat3_v``    1.1893  1.3919  1.3447  0.9990  1.1537          at most 2.1
``dead_m1_vbat3_ns``    0.1823  0.2064  0.2401  0.1726  0.1879  1.39    at least 0
``vx_peak_m1_vbat3_v``  1.9427  2.1638  2.1062  1.8667  1.8941
``vx_slope_v_per_ns``   4.253   4.205   4.104   4.284   4.581
======================  ======  ======  ======  ======  ======  ======  ===========

``default``
^^^^^^^^^^^

=========================  ======  ======  ======  ======  ======  ======  ===========
Figure                     tt_27   ss_m20  ss_85   ff_85   sf_m20  Spread  Bound
=========================  ======  ======  ======  ======  ======  ======  ===========
``held_mls_v``             0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``held_m1_v``              0.0327  0.0408  0.0347  0.0238  0.0266          at most 0.3
``held_ms_v``              0.1589  0.2182  0.1358  0.0780  0.1456          at most 0.3
``held_md_v``              0.1151  0.1582  0.0998  0.0634  0.1156          at most 0.3
``held_mcl_v``             0.1185  0.1665  0.1005  0.0648  0.1221          at most 0.3
``held_mb_drop_v``         0.0003  0.0016  0.0000  0.0000  0.0000          at most 0.3
``held_mpw_drop_v``        0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.1
``held_iddh_ua``           0.0019  0.0006  0.0036  0.0135  0.0316          at most 1
``ramp_mls_v``             0.0287  0.0374  0.0250  0.0200  0.0307          at most 0.3
``ramp_m1_v``              0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_ms_v``              0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_md_v``              0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_mcl_v``             0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_mb_drop_v``         0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_mpw_drop_v``        0.0000  0.0000  0.0001  0.0000  0.0000          at most 0.3
``ramp_iddh_ua``           0.2164  0.2095  0.1735  0.2457  0.2166          at most 1
``release_vddl_v``         0.8854  0.9969  0.8857  0.7593  0.7812          0.5 to 1.5
``held_mls_vbat3_v``       0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``held_m1_vbat3_v``        0.0331  0.0411  0.0329  0.0224  0.0255          at most 0.3
``held_ms_vbat3_v``        0.1504  0.2133  0.1250  0.0703  0.1387          at most 0.3
``held_md_vbat3_v``        0.1096  0.1546  0.0929  0.0580  0.1107          at most 0.3
``held_mcl_vbat3_v``       0.1129  0.1624  0.0936  0.0594  0.1171          at most 0.3
``held_mb_drop_vbat3_v``   0.0001  0.0005  0.0000  0.0000  0.0001          at most 0.3
``held_mpw_drop_vbat3_v``  0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.1
``held_iddh_vbat3_ua``     0.0013  0.0004  0.0025  0.0095  0.0206          at most 1
``ramp_mls_vbat3_v``       0.0287  0.0374  0.0250  0.0200  0.0307          at most 0.3
``ramp_m1_vbat3_v``        0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_ms_vbat3_v``        0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_md_vbat3_v``        0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_mcl_vbat3_v``       0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_mb_drop_vbat3_v``   0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_mpw_drop_vbat3_v``  0.0001  0.0000  0.0001  0.0001  0.0001          at most 0.3
``ramp_iddh_vbat3_ua``     0.0092  0.0043  0.0114  0.0254  0.0033          at most 1
``release_vddl_vbat3_v``   0.8136  0.9288  0.8100  0.6843  0.7164          0.5 to 1.5
=========================  ======  ======  ======  ======  ======  ======  ===========

``doubler``
^^^^^^^^^^^

==========================  ======  ======  ======  ======  ======  ======  ============
Figure                      tt_27   ss_m20  ss_85   ff_85   sf_m20  Spread  Bound
==========================  ======  ======  ======  ======  ======  ======  ============
``vddg_precharge_v``        2.2082  2.1902  2.0354  2.2042  2.3654          at least 1.5
``startup_cycles``          5       6       6       5       5
``vddg_settled_v``          3.5469  3.5525  3.5473  3.5401  3.5249          at least 3.4
``droop_v``                 0.1663  0.1629  0.1630  0.1701  0.1648          at most 0.19
``vddg_recovered_v``        3.5239  3.5306  3.5225  3.5161  3.5086          at least 3.4
``fwd_v``                   0.1336  0.1180  0.1892  0.1883  0.0908          at most 0.3
``vddg_precharge_vbat3_v``  1.3333  1.3033  1.2139  1.3504  1.4596          at least 1
``startup_vbat3_cycles``    9       10      9       8       10
``vddg_settled_vbat3_v``    3.5469  3.5524  3.5473  3.5401  3.5249          at least 3.4
``droop_vbat3_v``           0.1663  0.1629  0.1630  0.1701  0.1648          at most 0.19
``vddg_recovered_vbat3_v``  3.5239  3.5306  3.5225  3.5161  3.5086          at least 3.4
``fwd_vbat3_v``             0.1602  0.1332  0.2458  0.2370  0.1308          at most 0.3
==========================  ======  ======  ======  ======  ======  ======  ============

``pwell``
^^^^^^^^^

=====================  =========  =========  =========  =========  =========  ======  ===========
Figure                 tt_27      ss_m20     ss_85      ff_85      sf_m20     Spread  Bound
=====================  =========  =========  =========  =========  =========  ======  ===========
``fwd_v``              0.0413     0.0617     0.0396     0.1010     0.0786             at most 0.3
``body_ua``            0.0000     0.0000     0.0000     0.0012     0.0000             at most 10
``bbm_start_ns``       0.7034     0.7993     0.829      0.6509     0.7574     1.27    at least 0
``bbm_end_ns``         0.8766     0.9839     1.04       0.7988     0.8992     1.30    at least 0
``mpw_before_md_ns``   1.249      1.016      0.8644     1.423      1.235      1.65    at least 0
``md_after_m1_ns``     1.537      1.442      1.223      1.572      1.554      1.29    at least 0
``mpw_discharge_ua``   814.0060   1011.6500  753.1410   883.3660   1000.4800
``mpw_peak_ua``        5085.6200  5274.8100  3991.9300  4583.6900  3888.1900
``mpw_quiet_ua``       0.1288     0.0826     0.0967     0.3755     0.0738             at most 1
``both_gms_max_v``     0.0407     0.0302     0.0422     0.0527     0.0271             at most 0.2
``both_gpw_drop_v``    0.0001     0.0001     0.0001     0.0002     0.0001             at most 0.1
``both_mpw_on_ns``     1.077      1.199      1.278      0.981      1.074      1.30
``both_lower_gate_v``  0.0161     0.0127     0.0175     0.0183     0.0125             at most 0.2
``both_fwd_v``         0.0405     0.0383     0.0379     0.0398     0.0404             at most 0.3
``both_bbm_ns``        0.736      0.826      0.863      0.676      0.77       1.28    at least 0
=====================  =========  =========  =========  =========  =========  ======  ===========

``clamp``
^^^^^^^^^

===============================  =========  =========  =========  =========  ========  ======  ============
Figure                           tt_27      ss_m20     ss_85      ff_85      sf_m20    Spread  Bound
===============================  =========  =========  =========  =========  ========  ======  ============
``vin_on_v``                     0.1800     0.1621     0.2201     0.2035     0.1524            at most 1.1
``vin_2ma_v``                    0.1991     0.1774     0.2498     0.2284     0.1657            at most 1.1
``vin_on_vbat3_v``               0.2253     0.2019     0.2820     0.2555     0.1851            at most 1.1
``vin_2ma_vbat3_v``              0.2581     0.2277     0.3371     0.2990     0.2062            at most 1.1
``off_vin_na``                   0.01417    0.005062   0.1209     0.6188     0.007124          at most 100
``off_iddh_na``                  0.1147     0.06779    0.4609     2.766      0.0878            at most 100
``coarse_max_v``                 1.4199     1.4773     1.4814     1.3576     1.4920            at most 1.6
``coarse_min_v``                 1.2827     1.3344     1.3509     1.2347     1.3405            at least 1.1
``coarse_iddh_ua``               0.1841     0.1610     0.2158     0.2171     0.1610            at most 1
``coarse_vin_ua``                0.0052     0.0009     0.0090     0.0194     0.0004            at most 1
``coarse_hold_iddh_ua``          1.0181     0.9660     0.7782     1.3284     0.8490
``coarse_max_vbat3_v``           1.4033     1.4577     1.4666     1.3426     1.4759            at most 1.6
``coarse_min_vbat3_v``           1.3115     1.3731     1.3660     1.2466     1.3880            at least 1.1
``coarse_iddh_vbat3_ua``         0.1754     0.1526     0.2065     0.2070     0.1526            at most 1
``coarse_hold_iddh_vbat3_ua``    0.7130     0.4532     0.5332     0.7913     0.6030
``coarse_max_vbat3p6_v``         1.4124     1.4643     1.4739     1.3500     1.4854            at most 1.6
``coarse_min_vbat3p6_v``         1.2968     1.3673     1.3565     1.2412     1.3624            at least 1.1
``coarse_iddh_vbat3p6_ua``       0.1795     0.1566     0.2108     0.2116     0.1566            at most 1
``coarse_hold_iddh_vbat3p6_ua``  0.9019     0.5702     0.6789     0.9002     0.7188
``rise_max_vbat3_v``             1.4034     1.4605     1.4700     1.3456     1.4759            at most 1.6
``rise_min_vbat3_v``             1.3141     1.3735     1.3660     1.2461     1.3860            at least 1.1
``fall_start_vbat3_us``          -0.001186  -0.001518  -0.001374  -0.001112  -0.00106
``fall_max_vbat3_v``             1.4033     1.4603     1.4693     1.3462     1.4755            at most 1.6
``fall_min_vbat3_v``             1.1857     1.1860     1.1859     1.1859     1.1856            at least 1.1
``ramp_max_vbat3_v``             1.4756     1.4645     1.5381     1.4699     1.4757            at most 1.6
``ramp_min_vbat3_v``             1.3093     1.3757     1.3659     1.2459     1.3871            at least 1.1
===============================  =========  =========  =========  =========  ========  ======  ============

All fifteen corners
~~~~~~~~~~~~~~~~~~~

``drivers``
^^^^^^^^^^^

========================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  ======  =========
Figure                    tt_m20   tt_27    tt_85    ss_m20   ss_27    ss_85    ff_m20   ff_27    ff_85    sf_m20   sf_27    sf_85    fs_m20   fs_27    fs_85    Spread  Bound
========================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  ======  =========
``mls_on_ns``             1.688    1.753    1.821    1.922    1.982    2.046    1.494    1.56     1.63     1.856    1.888    1.922    1.628    1.711    1.8      1.37    at most 5
``mls_off_ns``            1.761    1.824    1.89     2.006    2.062    2.121    1.558    1.622    1.691    1.873    1.901    1.931    1.736    1.821    1.911    1.36    at most 5
``m1_on_ns``              0.604    0.6515   0.7118   0.6456   0.6966   0.7608   0.567    0.6113   0.6678   0.5857   0.6323   0.6908   0.6377   0.6861   0.748    1.34    at most 5
``m1_off_ns``             1.138    1.211    1.303    1.25     1.325    1.42     1.044    1.114    1.202    1.175    1.237    1.316    1.133    1.213    1.312    1.36    at most 5
``ms_on_ns``              0.1572   0.1673   0.1797   0.1735   0.1845   0.1982   0.1445   0.1535   0.1647   0.1443   0.1539   0.1657   0.1803   0.1906   0.2036   1.41    at most 5
``ms_off_ns``             0.5622   0.5804   0.6003   0.6511   0.6685   0.6874   0.4892   0.5072   0.5267   0.5952   0.6027   0.6111   0.5584   0.5826   0.6091   1.41    at most 5
``mb_on_ns``              0.5571   0.6061   0.6705   0.5922   0.6448   0.7137   0.5296   0.575    0.635    0.5325   0.5794   0.6408   0.5968   0.6477   0.7153   1.35    at most 5
``mb_off_ns``             0.9743   1.028    1.095    1.085    1.141    1.209    0.8816   0.9328   0.9958   1.011    1.054    1.108    0.9716   1.031    1.104    1.37    at most 5
``md_on_ns``              0.2051   0.2178   0.2349   0.228    0.2418   0.2601   0.1857   0.1974   0.2132   0.1799   0.1919   0.2078   0.2455   0.2584   0.2763   1.54    at most 5
``md_off_ns``             0.6363   0.6606   0.6888   0.7304   0.7539   0.7812   0.5591   0.583    0.6107   0.6678   0.6813   0.698    0.6385   0.6687   0.7037   1.40    at most 5
``mpw_on_ns``             0.2543   0.269    0.289    0.2834   0.2994   0.321    0.23     0.2435   0.2619   0.2217   0.2357   0.2545   0.3049   0.3195   0.3401   1.53    at most 5
``mpw_off_ns``            0.6822   0.7115   0.7458   0.7797   0.8084   0.8423   0.6022   0.6307   0.6641   0.7147   0.733    0.7556   0.6851   0.7203   0.7615   1.40    at most 5
``mcl_on_ns``             0.254    0.2687   0.2887   0.2832   0.2991   0.3206   0.2298   0.2432   0.2616   0.2216   0.2356   0.2542   0.3045   0.3191   0.3397   1.53    at most 5
``mcl_off_ns``            0.6822   0.7115   0.7457   0.7796   0.8084   0.8422   0.6022   0.6306   0.664    0.7146   0.7329   0.7555   0.685    0.7202   0.7614   1.40    at most 5
``ls_vddg_on_ns``         0.09454  0.09871  0.1047   0.1046   0.1093   0.1161   0.08608  0.08975  0.09513  0.07768  0.08093  0.08565  0.1215   0.1265   0.1342   1.73    at most 5
``ls_vddg_off_ns``        0.5192   0.5338   0.548    0.6031   0.6162   0.6287   0.4505   0.4653   0.4799   0.5649   0.5702   0.5748   0.504    0.5234   0.5427   1.40    at most 5
``ls_vddh_on_ns``         0.08324  0.08609  0.0906   0.09232  0.09554  0.1006   0.07557  0.07811  0.08204  0.06837  0.07062  0.07398  0.1081   0.1115   0.1171   1.71    at most 5
``ls_vddh_off_ns``        0.479    0.4881   0.4964   0.5621   0.5689   0.5745   0.4117   0.4217   0.431    0.5164   0.5157   0.5136   0.474    0.4878   0.5012   1.40    at most 5
``mls_rise_ns``           1.119    1.154    1.189    1.253    1.277    1.302    1.007    1.049    1.091    1.403    1.404    1.404    0.9255   0.9768   1.032    1.52
``mls_fall_ns``           0.6288   0.6956   0.7843   0.6811   0.7502   0.8418   0.5845   0.6485   0.734    0.5967   0.6563   0.7357   0.6952   0.7673   0.8625   1.48
``m1_rise_ns``            0.3646   0.4106   0.4676   0.3713   0.419    0.4779   0.3579   0.4024   0.4579   0.3872   0.4353   0.4943   0.3443   0.3885   0.4438   1.44
``m1_fall_ns``            0.3322   0.3688   0.4205   0.3359   0.3735   0.4263   0.329    0.3648   0.4153   0.3273   0.3631   0.4132   0.3387   0.3765   0.4299   1.31
``mb_rise_ns``            0.2036   0.2288   0.2612   0.2096   0.2358   0.2693   0.1976   0.2221   0.2532   0.208    0.233    0.2653   0.2001   0.2254   0.2579   1.36
``mb_fall_ns``            0.1951   0.2197   0.2537   0.1985   0.2242   0.26     0.192    0.2154   0.2476   0.1876   0.2112   0.2439   0.2038   0.2293   0.2645   1.41
``mb_on_vbat3_ns``        0.6486   0.7078   0.7825   0.6942   0.7584   0.8388   0.6088   0.6634   0.7325   0.635    0.6915   0.7622   0.6728   0.7349   0.8137   1.38    at most 5
``mb_off_vbat3_ns``       1.119    1.188    1.269    1.248    1.321    1.407    1.01     1.074    1.149    1.168    1.226    1.295    1.099    1.174    1.263    1.39    at most 5
``md_on_vbat3_ns``        0.1809   0.1926   0.207    0.1996   0.2122   0.2277   0.1648   0.1755   0.1892   0.1682   0.1797   0.1937   0.2033   0.2151   0.2298   1.39    at most 5
``md_off_vbat3_ns``       0.6699   0.7005   0.7345   0.7666   0.7978   0.8323   0.5894   0.6185   0.6506   0.7111   0.7312   0.7534   0.6539   0.6909   0.7323   1.41    at most 5
``mpw_on_vbat3_ns``       0.2216   0.2368   0.2557   0.2439   0.2604   0.2808   0.2026   0.2164   0.2338   0.2065   0.2211   0.2391   0.2488   0.2642   0.2836   1.40    at most 5
``mpw_off_vbat3_ns``      0.7351   0.7706   0.8103   0.8394   0.8761   0.9166   0.648    0.6816   0.7194   0.7769   0.802    0.8302   0.7192   0.7614   0.8086   1.41    at most 5
``mcl_on_vbat3_ns``       0.2215   0.2367   0.2556   0.2438   0.2603   0.2807   0.2025   0.2163   0.2337   0.2064   0.2211   0.2391   0.2486   0.264    0.2834   1.40    at most 5
``mcl_off_vbat3_ns``      0.735    0.7706   0.8102   0.8394   0.876    0.9165   0.6479   0.6815   0.7193   0.7768   0.8019   0.8301   0.7191   0.7613   0.8085   1.41    at most 5
``ls_vddh_on_vbat3_ns``   0.06502  0.06738  0.07064  0.07098  0.07356  0.07724  0.06006  0.06201  0.06477  0.05536  0.05708  0.05964  0.07874  0.08168  0.08577  1.55    at most 5
``ls_vddh_off_vbat3_ns``  0.474    0.4852   0.4948   0.5533   0.5629   0.5706   0.4091   0.4206   0.4307   0.5213   0.5234   0.5232   0.4522   0.4683   0.4832   1.39    at most 5
``mb_rise_vbat3_ns``      0.2487   0.2794   0.3183   0.2595   0.2916   0.3319   0.2387   0.268    0.3056   0.2599   0.2908   0.3292   0.2398   0.2703   0.3099   1.39
``mb_fall_vbat3_ns``      0.2203   0.2509   0.2934   0.2258   0.2581   0.3032   0.2151   0.2441   0.2841   0.2089   0.2379   0.2784   0.2341   0.2666   0.3115   1.49
========================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  ======  =========

``window``
^^^^^^^^^^

======================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ===========
Figure                  tt_m20  tt_27   tt_85   ss_m20  ss_27   ss_85   ff_m20  ff_27   ff_85   sf_m20  sf_27   sf_85   fs_m20  fs_27   fs_85   Spread  Bound
======================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ===========
``il_release_ma``       6.787   6.787   6.787   6.792   6.791   6.79    6.783   6.784   6.784   6.79    6.789   6.789   6.786   6.786   6.785           6.6 to 7
``vx_on_m1_v``          1.2104  1.1933  1.1382  1.3999  1.3918  1.3502  1.0680  1.0326  1.0001  1.1583  1.1188  1.0746  1.3494  1.3339  1.2800          at most 2.1
``dead_m1_ns``          0.1678  0.1819  0.2032  0.2059  0.2194  0.2396  0.1398  0.1546  0.1725  0.1874  0.1993  0.2167  0.1484  0.1563  0.1744  1.71    at least 0
``vg_mls_at_m1_v``      0.7111  0.7189  0.7138  0.6615  0.6845  0.6973  0.7418  0.7373  0.7377  0.6336  0.6424  0.6504  0.7783  0.7913  0.7936
``vx_peak_m1_v``        1.9571  1.9481  1.9206  2.1796  2.1729  2.1183  1.8772  1.8783  1.8673  1.8972  1.8942  1.8837  2.1431  2.1297  2.0587
``tod_m1_ns``           1.175   1.202   1.226   1.383   1.406   1.423   1.006   1.036   1.062   1.306   1.308   1.304   1.118   1.161   1.2     1.41
``vx_on_mb_v``          2.2476  2.3647  2.5158  2.8163  2.8993  3.0077  1.8792  2.0116  2.1957  2.2195  2.2534  2.3185  2.5272  2.6771  2.8614          at most 4.3
``dead_mb_ns``          0.5737  0.6003  0.6326  0.6918  0.7194  0.754   0.4839  0.5082  0.5384  0.6126  0.6238  0.6416  0.5577  0.5892  0.631   1.56    at least 0
``vg_mls_at_mb_v``      0.1875  0.2370  0.3049  0.1590  0.2016  0.2631  0.2254  0.2787  0.3511  0.1431  0.1831  0.2419  0.2529  0.3117  0.3882
``vx_peak_mb_v``        4.0570  4.0653  4.0751  4.0595  4.0683  4.0785  4.0546  4.0625  4.0719  4.0591  4.0676  4.0777  4.0551  4.0632  4.0727
``tod_mb_ns``           1.57    1.607   1.64    1.854   1.885   1.909   1.341   1.381   1.416   1.734   1.737   1.733   1.503   1.561   1.614   1.42
``vx_on_mb_vbat3_v``    2.1241  2.2320  2.3503  2.7533  2.8316  2.8903  1.6456  1.7680  1.9048  2.2141  2.2479  2.2796  2.2509  2.4047  2.5629          at most 3.3
``dead_mb_vbat3_ns``    0.6177  0.6539  0.6953  0.7366  0.7778  0.8265  0.5227  0.555   0.5924  0.6633  0.6848  0.7114  0.5877  0.6308  0.684   1.58    at least 0
``vx_peak_mb_vbat3_v``  3.0718  3.0822  3.0943  3.0758  3.0867  3.0994  3.0681  3.0779  3.0893  3.0755  3.0864  3.0989  3.0684  3.0784  3.0900
``vx_on_m1_vbat3_v``    1.2057  1.1893  1.1351  1.3919  1.3848  1.3447  1.0650  1.0306  0.9990  1.1537  1.1154  1.0728  1.3433  1.3287  1.2761          at most 2.1
``dead_m1_vbat3_ns``    0.1682  0.1823  0.2035  0.2064  0.2199  0.2401  0.1401  0.1548  0.1726  0.1879  0.1996  0.217   0.1488  0.1568  0.1748  1.71    at least 0
``vx_peak_m1_vbat3_v``  1.9505  1.9427  1.9184  2.1638  2.1592  2.1062  1.8754  1.8773  1.8667  1.8941  1.8927  1.8830  2.1311  2.1181  2.0508
``vx_slope_v_per_ns``   4.314   4.253   4.194   4.205   4.15    4.104   4.408   4.349   4.284   4.581   4.519   4.456   4.018   3.972   3.937
======================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ===========

``default``
^^^^^^^^^^^

=========================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ===========
Figure                     tt_m20  tt_27   tt_85   ss_m20  ss_27   ss_85   ff_m20  ff_27   ff_85   sf_m20  sf_27   sf_85   fs_m20  fs_27   fs_85   Spread  Bound
=========================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ===========
``held_mls_v``             0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``held_m1_v``              0.0351  0.0327  0.0289  0.0408  0.0390  0.0347  0.0326  0.0293  0.0238  0.0266  0.0228  0.0174  0.0296  0.0310  0.0381          at most 0.3
``held_ms_v``              0.1943  0.1589  0.1050  0.2182  0.1869  0.1358  0.1691  0.1288  0.0780  0.1456  0.0976  0.0499  0.1908  0.1811  0.1841          at most 0.3
``held_md_v``              0.1406  0.1151  0.0807  0.1582  0.1338  0.0998  0.1225  0.0960  0.0634  0.1156  0.0833  0.0490  0.1363  0.1234  0.1223          at most 0.3
``held_mcl_v``             0.1475  0.1185  0.0818  0.1665  0.1379  0.1005  0.1285  0.0991  0.0648  0.1221  0.0879  0.0511  0.1449  0.1285  0.1218          at most 0.3
``held_mb_drop_v``         0.0008  0.0003  0.0000  0.0016  0.0006  0.0000  0.0006  0.0001  0.0000  0.0000  0.0000  0.0000  0.0005  0.0002  0.0000          at most 0.3
``held_mpw_drop_v``        0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.1
``held_iddh_ua``           0.0010  0.0019  0.0067  0.0006  0.0012  0.0036  0.0015  0.0030  0.0135  0.0316  0.0332  0.0290  0.0003  0.0003  0.0016          at most 1
``ramp_mls_v``             0.0343  0.0287  0.0223  0.0374  0.0318  0.0250  0.0312  0.0255  0.0200  0.0307  0.0219  0.0133  0.0358  0.0324  0.0313          at most 0.3
``ramp_m1_v``              0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_ms_v``              0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_md_v``              0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_mcl_v``             0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_mb_drop_v``         0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``ramp_mpw_drop_v``        0.0000  0.0000  0.0000  0.0000  0.0000  0.0001  0.0000  0.0000  0.0000  0.0000  0.0001  0.0001  0.0000  0.0000  0.0000          at most 0.3
``ramp_iddh_ua``           0.2412  0.2164  0.2015  0.2095  0.1883  0.1735  0.2915  0.2597  0.2457  0.2166  0.1970  0.2063  0.2676  0.2384  0.2167          at most 1
``release_vddl_v``         0.9325  0.8854  0.8242  0.9969  0.9468  0.8857  0.8712  0.8208  0.7593  0.7812  0.7309  0.6697  1.0872  1.0368  0.9756          0.5 to 1.5
``held_mls_vbat3_v``       0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.3
``held_m1_vbat3_v``        0.0354  0.0331  0.0270  0.0411  0.0384  0.0329  0.0306  0.0280  0.0224  0.0255  0.0217  0.0164  0.0320  0.0302  0.0384          at most 0.3
``held_ms_vbat3_v``        0.1885  0.1504  0.0954  0.2133  0.1792  0.1250  0.1627  0.1198  0.0703  0.1387  0.0901  0.0440  0.1868  0.1764  0.1764          at most 0.3
``held_md_vbat3_v``        0.1365  0.1096  0.0743  0.1546  0.1285  0.0929  0.1183  0.0904  0.0580  0.1107  0.0778  0.0443  0.1333  0.1198  0.1183          at most 0.3
``held_mcl_vbat3_v``       0.1433  0.1129  0.0755  0.1624  0.1324  0.0936  0.1241  0.0936  0.0594  0.1171  0.0824  0.0462  0.1418  0.1247  0.1180          at most 0.3
``held_mb_drop_vbat3_v``   0.0003  0.0001  0.0000  0.0005  0.0001  0.0000  0.0002  0.0000  0.0000  0.0001  0.0000  0.0000  0.0001  0.0000  0.0000          at most 0.3
``held_mpw_drop_vbat3_v``  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000  0.0000          at most 0.1
``held_iddh_vbat3_ua``     0.0007  0.0013  0.0047  0.0004  0.0008  0.0025  0.0010  0.0021  0.0095  0.0206  0.0228  0.0205  0.0002  0.0002  0.0011          at most 1
``ramp_mls_vbat3_v``       0.0343  0.0287  0.0223  0.0374  0.0318  0.0250  0.0312  0.0255  0.0200  0.0307  0.0219  0.0133  0.0358  0.0324  0.0313          at most 0.3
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
``vddg_precharge_v``        2.2729  2.2082  2.1187  2.1902  2.1248  2.0354  2.3576  2.2936  2.2042  2.3654  2.2994  2.2081  2.1802  2.1168  2.0294          at least 1.5
``startup_cycles``          5       5       5       6       6       6       5       5       5       5       5       5       5       5       6
``vddg_settled_v``          3.5489  3.5469  3.5438  3.5525  3.5505  3.5473  3.5452  3.5432  3.5401  3.5249  3.5322  3.5353  3.5559  3.5528  3.5486          at least 3.4
``droop_v``                 0.1666  0.1663  0.1663  0.1629  0.1629  0.1630  0.1702  0.1702  0.1701  0.1648  0.1653  0.1659  0.1667  0.1666  0.1668          at most 0.19
``vddg_recovered_v``        3.5270  3.5239  3.5194  3.5306  3.5272  3.5225  3.5232  3.5204  3.5161  3.5086  3.5113  3.5111  3.5338  3.5298  3.5244          at least 3.4
``fwd_v``                   0.1188  0.1336  0.1607  0.1180  0.1396  0.1892  0.1327  0.1354  0.1883  0.0908  0.1218  0.1349  0.1504  0.1763  0.2101          at most 0.3
``vddg_precharge_vbat3_v``  1.3713  1.3333  1.2812  1.3033  1.2653  1.2139  1.4412  1.4032  1.3504  1.4596  1.4197  1.3651  1.2830  1.2469  1.1974          at least 1
``startup_vbat3_cycles``    9       9       9       10      10      9       8       8       8       10      9       9       9       9       9
``vddg_settled_vbat3_v``    3.5489  3.5469  3.5438  3.5524  3.5505  3.5473  3.5452  3.5432  3.5401  3.5249  3.5322  3.5353  3.5559  3.5528  3.5486          at least 3.4
``droop_vbat3_v``           0.1666  0.1663  0.1663  0.1629  0.1629  0.1630  0.1702  0.1702  0.1701  0.1648  0.1653  0.1659  0.1667  0.1666  0.1668          at most 0.19
``vddg_recovered_vbat3_v``  3.5270  3.5239  3.5194  3.5306  3.5272  3.5225  3.5232  3.5204  3.5161  3.5086  3.5113  3.5111  3.5338  3.5298  3.5244          at least 3.4
``fwd_vbat3_v``             0.1300  0.1602  0.2108  0.1332  0.1774  0.2458  0.1302  0.1660  0.2370  0.1308  0.1331  0.1613  0.1633  0.2133  0.2564          at most 0.3
==========================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ============

``pwell``
^^^^^^^^^

=====================  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  ======  ===========
Figure                 tt_m20     tt_27      tt_85      ss_m20     ss_27      ss_85      ff_m20     ff_27      ff_85      sf_m20     sf_27      sf_85      fs_m20     fs_27      fs_85      Spread  Bound
=====================  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  ======  ===========
``fwd_v``              0.0561     0.0413     0.0479     0.0617     0.0374     0.0396     0.1071     0.0957     0.1010     0.0786     0.0638     0.0728     0.0515     0.0385     0.0399             at most 0.3
``body_ua``            0.0000     0.0000     0.0002     0.0000     0.0000     0.0000     0.0000     0.0000     0.0012     0.0000     0.0000     0.0005     0.0000     0.0000     0.0000             at most 10
``bbm_start_ns``       0.6871     0.7034     0.7258     0.7993     0.8129     0.829      0.5985     0.6241     0.6509     0.7574     0.7553     0.761      0.6645     0.6987     0.7332     1.39    at least 0
``bbm_end_ns``         0.852      0.8766     0.9134     0.9839     1.003      1.04       0.7276     0.7637     0.7988     0.8992     0.9063     0.9213     0.8501     0.8802     0.9258     1.43    at least 0
``mpw_before_md_ns``   1.314      1.249      1.166      1.016      0.96       0.8644     1.583      1.499      1.423      1.235      1.194      1.16       1.329      1.234      1.119      1.83    at least 0
``md_after_m1_ns``     1.615      1.537      1.416      1.442      1.34       1.223      1.782      1.692      1.572      1.554      1.486      1.401      1.639      1.527      1.399      1.46    at least 0
``mpw_discharge_ua``   1005.8000  814.0060   670.7340   1011.6500  854.3790   753.1410   702.3070   756.5700   883.3660   1000.4800  845.8970   652.7400   1027.8800  870.8510   743.3740
``mpw_peak_ua``        5713.0700  5085.6200  4459.5500  5274.8100  4783.9500  3991.9300  5935.6800  5240.5700  4583.6900  3888.1900  4877.8000  4294.5400  5752.1600  4951.7100  4369.3700
``mpw_quiet_ua``       0.1246     0.1288     0.2254     0.0826     0.0387     0.0967     0.0732     0.1314     0.3755     0.0738     0.2924     0.0440     0.1176     0.0270     0.0465             at most 1
``both_gms_max_v``     0.0325     0.0407     0.0489     0.0302     0.0342     0.0422     0.0366     0.0333     0.0527     0.0271     0.0359     0.0434     0.0383     0.0439     0.0536             at most 0.2
``both_gpw_drop_v``    0.0001     0.0001     0.0002     0.0001     0.0001     0.0001     0.0001     0.0001     0.0002     0.0001     0.0001     0.0001     0.0001     0.0002     0.0002             at most 0.1
``both_mpw_on_ns``     1.033      1.077      1.112      1.199      1.241      1.278      0.891      0.933      0.981      1.074      1.084      1.112      1.054      1.102      1.161      1.43
``both_lower_gate_v``  0.0133     0.0161     0.0179     0.0127     0.0156     0.0175     0.0133     0.0148     0.0183     0.0125     0.0134     0.0159     0.0136     0.0163     0.0195             at most 0.2
``both_fwd_v``         0.0393     0.0405     0.0388     0.0383     0.0379     0.0379     0.0428     0.0409     0.0398     0.0404     0.0393     0.0355     0.0400     0.0399     0.0399             at most 0.3
``both_bbm_ns``        0.708      0.736      0.755      0.826      0.852      0.863      0.613      0.648      0.676      0.77       0.781      0.777      0.695      0.731      0.768      1.41    at least 0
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

Checks of the benches
---------------------

``make hand-compare`` runs ``medwell/checks/hand_cells.py`` on the tt_27
runs of ``make cell-sim``. The rows below were printed at cc80f58 on the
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
       (``cd_*``) times the four switches' widths, 1.504 pF
     - 4.253
     - 4.513
     - 0.943
     - 0.75 to 1.1
   * - ``m1_on_ns``
     - the same shifter and driver into a 1.777 pF capacitor, M1's
       ``cg_m1`` times 1370 um (``benches/hand/driver_m1_cap.sp``)
     - 0.6515
     - 0.7052
     - 0.924
     - 0.8 to 1.25
   * - ``m1_off_ns``
     - the same run
     - 1.211
     - 1.207
     - 1.004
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
       draw from a stiff VDDG (7.312 pC, ``driver_m1_cap.sp``) over the
       reservoir and one flying capacitor at tt (39.85 + 10.13 pF)
     - 0.1663
     - 0.1463
     - 1.137
     - 0.9 to 1.4
   * - ``startup_cycles``
     - half cycles of charge sharing, each closing C_F/(C_F + C_res) of the
       gap from the bench's precharge level to 2*VDDL, until VDDL + 1.6 V
     - 5
     - 5
     - 1.000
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

Not run
-------

* Mismatch. M1's turn-on leads MLS's release by 0.17 ns at the least, and
  no Monte Carlo run of the two paths has been made. The body bench's
  Monte Carlo rows at ss_m20 will include the drivers.
* Extracted netlists. These are schematic runs of our tiles, with no wiring.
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
