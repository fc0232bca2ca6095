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
(``mim_array_w25_l25_abba_baab``, 10.1 pF each) have their bottom plates
driven in antiphase from CK on VDDL. Each top plate is recharged to VDDL by
a 10 um nfet whose gate is the other top plate, and passes its charge to
VDDG through a 10 um pfet gated the same way. The reservoir is
``mim_array_w20_l20`` with 49 units, 39.85 pF drawn against the 39.09 pF of
``make sizing``.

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
nearly cancel and the trip moves by less than 20 mV from -20 to 85 C at each
process corner. The spread that is left comes from the pfet's process
corner (sf high, fs low). With the cell at 4.2 V the threshold draws 0.16 to
0.22 uA from it, mostly in the reference.

A beta multiplier also has a state with no current, so the reference has
three ways out of it. When VLOW rises, a 72 fF MiM capacitor from VLOWB pulls
PG down and another from VLOW pushes NG up, which starts it within 2 ns. A
ramp of the cell leaves PG behind VDDH through its own capacitance, and the
leakage of an off 5 um nfet on PG keeps the zero-current state from being an
operating point. The start matters because the pfet is enabled at once: with
the reference still off, D would rise, MCL would pull VIN down to about
0.25 V and hold it there until the reference came up (16 us at tt_27 with
smaller kick capacitors, and not within 30 us at sf_m20).

Above the trip MCL pulls VIN down by about 0.15 V before it turns off again,
and on the bench's source the clamp cycles about once a microsecond. A
second mirrored pull-up, switched on by HIGH, snaps E high at the end of
each cycle. Without it the slow edges of E and HIGH cost about 6 uA of
crossover current in the gates that follow. The cell's draw while it holds
VIN is printed by the clamp bench (``coarse_hold_iddh_ua``) and is not
bounded. It is mostly the switching of MCL's gate and driver.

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
   capacitor at 0 V, so the reference comes up from its zero-current
   operating point as VIN rises, and take VIN's highest value over 60 us and
   its lowest over the last 20 us. ``fall_*`` start with VDDL valid and VIN
   at 1.1 V, where the controller leaves it, and drop VDDL at 0.1 us.
   ``fall_start_vbat3_us`` runs from VLOW's half swing to NG at 0.7 V, and
   ``fall_max_vbat3_v`` and ``fall_min_vbat3_v`` are VIN's extremes over
   30 us and from 1 us on. A reference that failed to start would let VIN
   climb to 2.0 V or, with the trip pfet already on, pull it to about
   0.25 V, so one of the two bounds catches it.

Results
-------

Printed by ``make cell-tables`` at commit b64e552 (schematic level, the
committed cells and tiles, one run a bench and corner). The ``drivers``,
``window`` and ``default`` tables are the same as at d1285bc. Spread is the
greatest over the least of a delay over the five corners. No figure is
outside its bound, so ``signoff/pending`` gains no row for the stage cells.

drivers
~~~~~~~

========================  =======  =======  =======  =======  =======  ======  =====
Figure                    tt_27    ss_m20   ss_85    ff_85    sf_m20   Spread  Bound
========================  =======  =======  =======  =======  =======  ======  =====
``mls_on_ns``             1.753    1.922    2.046    1.63     1.856    1.26
``mls_off_ns``            1.824    2.006    2.121    1.691    1.873    1.25
``m1_on_ns``              0.6515   0.6456   0.7608   0.6678   0.5857   1.30
``m1_off_ns``             1.211    1.25     1.42     1.202    1.175    1.21
``ms_on_ns``              0.1673   0.1735   0.1982   0.1647   0.1443   1.37
``ms_off_ns``             0.5804   0.6511   0.6874   0.5267   0.5952   1.31
``mb_on_ns``              0.6061   0.5922   0.7137   0.635    0.5325   1.34
``mb_off_ns``             1.028    1.085    1.209    0.9958   1.011    1.21
``md_on_ns``              0.2178   0.228    0.2601   0.2132   0.1799   1.45
``md_off_ns``             0.6606   0.7304   0.7812   0.6107   0.6678   1.28
``mpw_on_ns``             0.269    0.2834   0.321    0.2619   0.2217   1.45
``mpw_off_ns``            0.7115   0.7797   0.8423   0.6641   0.7147   1.27
``mcl_on_ns``             0.2687   0.2832   0.3206   0.2616   0.2216   1.45
``mcl_off_ns``            0.7115   0.7796   0.8422   0.664    0.7146   1.27
``ls_vddg_on_ns``         0.09871  0.1046   0.1161   0.09513  0.07768  1.49
``ls_vddg_off_ns``        0.5338   0.6031   0.6287   0.4799   0.5649   1.31
``ls_vddh_on_ns``         0.08609  0.09232  0.1006   0.08204  0.06837  1.47
``ls_vddh_off_ns``        0.4881   0.5621   0.5745   0.431    0.5164   1.33
``mls_rise_ns``           1.154    1.253    1.302    1.091    1.403    1.29
``mls_fall_ns``           0.6956   0.6811   0.8418   0.734    0.5967   1.41
``m1_rise_ns``            0.4106   0.3713   0.4779   0.4579   0.3872   1.29
``m1_fall_ns``            0.3688   0.3359   0.4263   0.4153   0.3273   1.30
``mb_rise_ns``            0.2288   0.2096   0.2693   0.2532   0.208    1.30
``mb_fall_ns``            0.2197   0.1985   0.26     0.2476   0.1876   1.39
``mb_on_vbat3_ns``        0.7078   0.6942   0.8388   0.7325   0.635    1.32
``mb_off_vbat3_ns``       1.188    1.248    1.407    1.149    1.168    1.22
``md_on_vbat3_ns``        0.1926   0.1996   0.2277   0.1892   0.1682   1.35
``md_off_vbat3_ns``       0.7005   0.7666   0.8323   0.6506   0.7111   1.28
``mpw_on_vbat3_ns``       0.2368   0.2439   0.2808   0.2338   0.2065   1.36
``mpw_off_vbat3_ns``      0.7706   0.8394   0.9166   0.7194   0.7769   1.27
``mcl_on_vbat3_ns``       0.2367   0.2438   0.2807   0.2337   0.2064   1.36
``mcl_off_vbat3_ns``      0.7706   0.8394   0.9165   0.7193   0.7768   1.27
``ls_vddh_on_vbat3_ns``   0.06738  0.07098  0.07724  0.06477  0.05536  1.40
``ls_vddh_off_vbat3_ns``  0.4852   0.5533   0.5706   0.4307   0.5213   1.33
``mb_rise_vbat3_ns``      0.2794   0.2595   0.3319   0.3056   0.2599   1.28
``mb_fall_vbat3_ns``      0.2509   0.2258   0.3032   0.2841   0.2089   1.45
========================  =======  =======  =======  =======  =======  ======  =====

window
~~~~~~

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

default
~~~~~~~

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

The turn-on window holds with margin at every corner. VX is 1.0 to 1.4 V when
M1 reaches half its gate swing (bound 2.1 V). VX is 2.2 to 3.0 V when MB
does at VBAT 4.0 V (bound 4.3 V) and 1.9 to 2.9 V at VBAT 3.0 V (bound
3.3 V). M1 still reaches its full drive only
after VX has passed VOUT1 + 0.3 V at the two ss corners, where VX peaks at
2.18 V (ss_m20) and 2.12 V (ss_85). MB turns on 1.0 to 1.8 V before VX reaches
VBAT 4.0 V, which costs 0.5 * C_VX * (VBAT - VX)^2, 0.7 to 2.4 pJ a VBAT
packet with C_VX at 1.5 pF.

doubler
~~~~~~~

==========================  ======  ======  ======  ======  ======  ======  ============
Figure                      tt_27   ss_m20  ss_85   ff_85   sf_m20  Spread  Bound
==========================  ======  ======  ======  ======  ======  ======  ============
``vddg_precharge_v``        2.2082  2.1902  2.0354  2.2042  2.3654
``startup_cycles``          5       6       6       5       5
``vddg_settled_v``          3.5469  3.5525  3.5473  3.5401  3.5249          at least 3.4
``droop_v``                 0.1663  0.1629  0.1630  0.1701  0.1648          at most 0.19
``vddg_recovered_v``        3.5239  3.5306  3.5225  3.5161  3.5086          at least 3.4
``fwd_v``                   0.1336  0.1180  0.1892  0.1883  0.0908          at most 0.3
``vddg_precharge_vbat3_v``  1.3333  1.3033  1.2139  1.3504  1.4596
``startup_vbat3_cycles``    9       10      9       8       10
``vddg_settled_vbat3_v``    3.5469  3.5524  3.5473  3.5401  3.5249          at least 3.4
``droop_vbat3_v``           0.1663  0.1629  0.1630  0.1701  0.1648          at most 0.19
``vddg_recovered_vbat3_v``  3.5239  3.5306  3.5225  3.5161  3.5086          at least 3.4
``fwd_vbat3_v``             0.1602  0.1332  0.2458  0.2370  0.1308          at most 0.3
==========================  ======  ======  ======  ======  ======  ======  ============

pwell
~~~~~

====================  =========  =========  =========  =========  =========  ======  ===========
Figure                tt_27      ss_m20     ss_85      ff_85      sf_m20     Spread  Bound
====================  =========  =========  =========  =========  =========  ======  ===========
``fwd_v``             0.0407     0.0554     0.0382     0.0935     0.0730             at most 0.3
``body_ua``           0.0000     0.0000     0.0000     0.0009     0.0000             at most 10
``bbm_start_ns``      0.7152     0.8064     0.8402     0.6593     0.7788     1.27    at least 0
``bbm_end_ns``        0.8737     0.9733     1.022      0.7943     0.8994     1.29    at least 0
``mpw_before_md_ns``  1.252      1.03       0.8975     1.421      1.206      1.58    at least 0
``md_after_m1_ns``    1.528      1.43       1.226      1.571      1.569      1.28    at least 0
``mpw_discharge_ua``  867.3110   941.2970   798.9800   913.9280   756.9220
``mpw_peak_ua``       5084.0900  5272.9800  3991.0100  4582.2000  3889.6700
``mpw_quiet_ua``      0.1288     0.0827     0.0967     0.3755     0.0737             at most 1
====================  =========  =========  =========  =========  =========  ======  ===========

clamp
~~~~~

========================  =======  ========  ======  ======  ========  ======  ============
Figure                    tt_27    ss_m20    ss_85   ff_85   sf_m20    Spread  Bound
========================  =======  ========  ======  ======  ========  ======  ============
``vin_on_v``              0.1800   0.1621    0.2201  0.2035  0.1524            at most 1.1
``vin_2ma_v``             0.1991   0.1774    0.2498  0.2284  0.1657            at most 1.1
``vin_on_vbat3_v``        0.2253   0.2019    0.2820  0.2555  0.1851            at most 1.1
``vin_2ma_vbat3_v``       0.2581   0.2277    0.3371  0.2990  0.2062            at most 1.1
``off_vin_na``            0.01317  0.004062  0.1198  0.6178  0.006124          at most 100
``off_iddh_na``           0.07236  0.04238   0.293   1.721   0.05317           at most 100
``coarse_max_v``          1.5090   1.5829    1.4935  1.4099  1.4832            at most 1.6
``coarse_min_v``          1.4601   1.5378    1.4355  1.3523  1.4375            at least 1.1
``coarse_iddh_ua``        0.8848   0.8239    0.6514  0.9142  0.9510            at most 1
``coarse_vin_ua``         0.0000   0.0000    0.0001  0.0006  0.0000            at most 1
``coarse_max_vbat3_v``    1.2344   1.2792    1.2245  1.1727  1.1882            at most 1.6
``coarse_min_vbat3_v``    1.1724   1.2161    1.1534  1.1085  1.1260            at least 1.1
``coarse_iddh_vbat3_ua``  0.3063   0.2094    0.2517  0.3930  0.2327            at most 1
========================  =======  ========  ======  ======  ========  ======  ============

The doubler reaches VDDL + 1.6 V in 5 to 6 clock cycles with the cell at
4.2 V and 8 to 10 at 3.0 V, where the precharge leaves VDDG lower. One M1
gate charge lowers VDDG by 0.163 to 0.170 V (most at ff_85), and no
junction of the doubler is forward-biased by more than 0.25 V (ss_85, cell
at 3.0 V, at the first clock edges). In the ``pwell`` run M1's largest
forward bias is 0.09 V (ff_85, at MLS's release, the p-well over VX) and
its body current stays below 0.001 uA at every corner. MPW carries up to
5.3 mA while VX swings past the p-well's capacitance, which is what it is
there for, and at most 0.38 uA on average when nothing switches. The clamp
holds VIN at 0.34 V or less when commanded, and the coarse threshold holds
it between 1.11 and 1.58 V.

Checks of the benches
---------------------

``make hand-compare`` runs ``medwell/checks/hand_cells.py`` on the tt_27
runs of ``make cell-sim``. The first five rows were printed at 51b29b1 and
the last four at c49fa92, on the runs of b64e552.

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
     - 1.485
     - 1.492
     - 0.995
     - 0.95 to 1.05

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
outside the coarse band.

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
* The coarse threshold's margins are 10 to 20 mV at the locked corners.
  The other ten corners of the characterisation, where fs 85 C may move it
  further, have not been run.

While a wider ``driver_m1`` was being tried, ngspice's KLU solver found a
false operating point of the ``window`` bench at tt_27 (M1's shifter latched
on against its input, the inductor at -126 mA), where the SPARSE solver found
the right one. The committed cells give the same point with both. The bound
on ``il_release_ma`` makes such a point fail the run.
