Design review
=============

The plan went through one design review before any design work began, and
its eleven findings are listed in "Design review of the plan". The table
below gives each finding, the change it made to the plan and the run that
must cover it. A row stays here until that test exists and passes, and until
then the last column also names the entry of ``signoff/pending`` that holds
it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run
   * - R1
     - critical
     - A pump diode whose p-well is tied to its output-side node
       forward-biases its other junction by the whole blocking voltage (0.45
       to 2 V) in every blocking half-cycle. Reverse leakage at 0.7 V grows
       from 0.22 uA to 12.5 uA, and the pump output stalls near 1 V.
     - Each diode's p-well follows the lower of its two nodes, through a
       selector or a tie to the input-side node. The drop while conducting
       stays under 0.3 V.
     - Pump bench ``rating_margin_v`` at every corner, and ``pump.vout_v``.
       Held now by ``pump:spec:ratings``, ``todo:check:ratings`` and
       ``todo:study:pump_reach``.
   * - R2
     - critical
     - With no load the pump's stage step approaches the 1 V amplitude, so a
       diode blocks 2.0 V against the 1.95 V rating of nfet_01v8_lvt.
     - The pump limits its own output (a clamp, for example), and the pump
       bench runs unloaded.
     - Pump bench ``rating_margin_v`` with the output unloaded. Held now by
       ``pump:spec:ratings`` and ``todo:check:ratings``.
   * - R3
     - critical
     - At start-up the battery is present while VDDL and VOUT1 are still at
       0 V. Every level shifter sees low inputs and its latch settles at
       random. If MB's shifter settles on, VBAT drives about 2 mA into VIN,
       400 times the 5 uA leakage row.
     - Each shifter has a default powered from VDDH that keeps MB, M1 and MD
       off until VDDL is valid.
     - Cell bench ``default`` (``make cell-sim``, ``doc/stage.rst``): with
       VDDL held at 0 V while the cell rises to 4.2 or 3.0 V, and with VDDL
       ramped, every n-channel gate stays at or below 0.22 V, MB's and
       MPW's gates within 2 mV of VDDH, and VDDH draws at most 0.25 uA, at
       the five locked corners (``vddl_low_detect`` and the shifters' RST
       and SET inputs). Cell bench ``stopped`` holds the stage netlist
       itself the same way at all fifteen corners: MB's gate within 0.53 mV
       of VDDH and at most 0.0011 uA out of VBAT (``doc/stage.rst``). The
       leak bench at VOUT1 = 0 V (locked row leakage) and the startup bench
       with both ramp orders are held by ``sido:spec:leakage`` and
       ``todo:bench:startup``.
   * - R4
     - critical
     - With MD in deep n-well behind a selector, VX falls from 1.0 V to 0 V
       in about 1 ns when MLS turns on. The selector's only gate drive is VIN
       (1.0 V against a threshold of 0.75 to 0.87 V), and the p-well follows
       a third of the fall. MD's VX junction is then forward-biased by 0.5 to
       0.6 V at every energize edge.
     - MD is a plain ``switch_n5`` with its body at GND. This is safe because
       VX and VIN stay at or above 0 V once the ring is damped. M1's selector
       is sized for the same edge.
     - MD as ``switch_n5_nf2_w5_l0p5`` (body tie, the p-tap ring) with its
       series ``resistor_string_n1_w2p85_l1p5`` in
       ``signoff/primitives.toml``, which pass DRC, LVS and their rows
       ``ron_md_switch``, ``ioff_md_switch``, ``r_md_vbat4`` and
       ``r_md_vbat3``. M1's selector meets a 1 ns VX edge in the tile rows
       ``selector_fwd_bias`` and ``selector_fwd_diode`` (bench
       ``selector_fwd``, extracted, five corners). Body and power bench
       ``rating_margin_v``, and ``body.diode_peak_ua``. Held now by
       ``sido:spec:ratings_body``,
       ``sido:spec:ratings_power``, ``sido:spec:bodydiode`` and
       ``todo:check:ratings``.
   * - R5
     - major
     - The loss on C_X was booked as 0.5*C_X*VIN^2, but MD also discharges VX
       from the rail to VIN in every packet. The whole loss is
       0.5*C_VX*((V_rail - VIN)^2 + VIN^2), which is 50 pJ (4.4 %) at 10 pF
       and 100 pJ (8.9 %) at 20 pF and leaves ss_85 near 80 %.
     - C_VX is mostly the switches' own capacitance. A MiM C_X is added only
       where the turn-on window needs it, and the sizing model books the
       whole term.
     - The sizing model books the whole term (``vx_energy``) with the
       switches' own drain capacitance and adds no C_X. The power bench's
       rest (C_VX, transitions and MD) is 1.71 % of E_IN at tt_27 against the
       model's 0.98 % (``make hand-compare``, ``medwell/checks/hand_stage.py``,
       band 2 points), and the efficiency at ss_85 is 90.59 to 91.53 % over
       both comparator ends and offset signs (``make stage-sim`` at 7a7ed07, ``doc/stage.rst``). The row on the extracted
       stage is held by ``sido:spec:efficiency``.
   * - R6
     - major
     - If the destination switch is commanded when MLS turns off, 2 ns of
       shifter delay at 20 pF turns MB on at VX = 0.6 V, and recharging C_VX
       from VBAT costs 96 to 116 pJ (8.5 to 10 %). No fixed delay holds both
       edges of the window, because the shifter current spreads 1.57 to 1
       over the corners and the VOUT1 window is half the VBAT one. Any
       overlap with MLS shorts VBAT through about 14 ohm, at 1.1 nJ a
       nanosecond.
     - A VX comparator with a threshold set per rail turns the destination
       switch on. The benches report VX at turn-on, and the model books the
       residual loss.
     - The VX comparator was later replaced by the tracking turn-on delay
       (B5). In the power bench, with the drivers, shifters and
       ``turn_on_delay`` of the stage netlist, M1 turns on at VX 1.09 (ff_85)
       to 1.72 V (ss_m20) and MB at 0.95 to 1.95 V at the locked corners, and
       efficiency is 92.19 % at ss_m20 and 91.06 % at ff_85 (``make stage-sim`` at 7a7ed07, ``doc/stage.rst``). The
       ratings rows are held by ``sido:spec:ratings_power``,
       ``sido:spec:ratings_body`` and ``todo:check:ratings``.
   * - R7
     - major
     - The ripple cap on i_pk (8.2 mA) left out droop and controller latency,
       and the fixed energy per packet pushes the efficiency optimum onto
       that cap. A packet step of 19.75 mV and 2.1 mV of droop make 21.9 mV
       against the 20 mV row.
     - The cap is set from the packet charge, the latency droop and 2.5 mV
       of margin, which gives i_pk <= 7.3 mA.
     - The sizing model caps i_pk from the packet charge, one VBAT packet of
       wait at the VOUT1 load and 2.5 mV (``model.ripple_cap``), with a case
       just past the bound and one just inside it in its tests. The power
       bench's ripple is at most 15.32 mV at VBAT 4.0 V (ss_m20, the ripple's
       worst offsets) and 14.91 mV with the battery full (ss_85), at the five
       locked corners and the other ten (``make stage-sim`` at 7a7ed07, ``doc/stage.rst``). The row on the extracted stage
       is held by ``sido:spec:ripple``.
   * - R8
     - major
     - With the battery full the stage only feeds VOUT1's 200 uW, so VIN on a
       2.0 V, 1 kohm source climbs to 1.89 V. A VOUT1 packet at VIN 1.39 V
       already delivers 2.1 nC (21 mV), and above 1.8 V the boost cannot
       regulate.
     - When no rail may take a packet, the controller holds VIN with shunt
       packets (MLS energizes, MD freewheels). Ripple is a locked row at VBAT
       4.0 and 4.21 V.
     - Shunt packets were later replaced by the VIN clamp (C1). The power
       bench with the battery full (VBAT 4.21 V offset-free, 4.22 V at both
       ends, tt_27 and ss_85) sends no VBAT packet, the clamp holds VIN, and
       the ripple is 10.8 to 14.91 mV (``make stage-sim`` at 7a7ed07, ``doc/stage.rst``). The locked ripple row at 4.21 V
       on the extracted stage is held by ``sido:spec:ripple`` and the prio
       stop rows by ``sido:spec:priority``.
   * - R9
     - major
     - Slow corners ran only with high capacitance and Monte Carlo only at
       tt. A shifter delay of 7 to 8 ns then passed CI, while ss at -20 C
       with low capacitance, the narrowest window, failed.
     - None was needed in the limits. The locked corner list already holds
       ss_m20 with res and cap low, and the project copies it unchanged. Both
       Monte Carlo rows run at ss_m20.
     - The locked corners and the body bench Monte Carlo rows. Held now by
       ``sido:spec:bodydiode_mc`` and ``sido:spec:ratings_mc``.
   * - R10
     - major
     - Five corners at 5 min per power run, the width fault rerunning
       efficiency at every corner, and 30 samples at 40 s came to 120 to 130
       CPU minutes. That is over the 60 minutes allowed on 2 cores.
     - The power window is one VOUT1 period (under 3 min a run) and the body
       bench takes under 20 s a sample. The project's one-corner design row
       catches the width fault, the configurations run in parallel, and CI
       prints the budget of 90 CPU minutes.
     - ``.ci/run`` prints the layout generation time, the wall time of
       ``signoff run signoff/primitives.toml`` and the whole CI time. The
       stage and pump times follow with
       ``todo:block:sido_stage`` and ``todo:block:dickson_pump``.
   * - R11
     - minor
     - The 50 uW point had a fixed 100 uA VOUT1 sink, which 50 uW cannot
       feed, so it had no steady state. M1's on-resistance was taken at
       V_SB = 0, while its p-well floats near VOUT1 - V_T during t_D1 and
       raises it by 11 %.
     - The VOUT1 sink is 18 % of the input power, and M1 is characterised at
       V_SB near 0.75 V.
     - The efficiency_50uw stretch row and the sizing model's
       characterisation. M1's tile row ``ron_m1`` (bench ``iso_ron``) is
       taken at V_SB 0.75 V. A schematic run of the kit's device
       (``benches/hand/ron_m1_kit.sp``) puts the rise over V_SB 0 at 17.5 to
       20 %, not 11 %. The sizing model's device data take M1 at V_SB
       0.75 V and V_GS 1.8 and 1.6 V (``rsp_m1_vgs1v8``, 4630 ohm*um at
       tt 27 C, in ``medwell/sizing/devices.csv``), and ``make hand-compare``
       holds that figure against ``ron_m1``. The model sizes the VOUT1 sink
       at 18 % of the input power
       (``test_efficiency_mix_feeds_the_vout1_load_first``). The 50 uW point
       is held by ``todo:study:efficiency_50uw``.

Cases from later reviews
------------------------

Each case from a later review that held gains a row in this table. R12 to
R16 came as an issue of their own, and each was run in the shortest way that
shows it, one block at a time, with the kit's devices.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run
   * - R12
     - critical
     - With its gate at a discharged cell (3.0 V) and its source at VOUT1, M1
       has 1.2 V of drive. At V_SB 0.75 V the kit's device gives 17.5, 33.2
       and 22.6 kohm*um at tt 27, ss -20 and ss 85 C, 3.7 to 7.6 times its
       4.6, 4.4 and 6.1 kohm*um at 1.8 V (``benches/review/m1_drive.sp``).
       The review quoted 65 kohm*um at ss -20 C, which this run does not
       reproduce, but the case holds.
     - M1's gate is driven from VDDG = 2*VDDL, which gives 1.8 V of drive at
       any cell voltage, and M1 is sized there. The stage gets project rows
       at VBAT 3.0 V.
     - Tile row ``ron_m1`` at 1.8 V of drive. Cell bench ``doubler``:
       VDDG settles at 3.52 to 3.55 V with the cell at 4.2 V and at 3.0 V
       alike. The power bench at VBAT 3.0 V, tt_27 and ss_m20: efficiency
       92.94 and 93.24 %, ripple 14.05 and 16.43 mV, M1 on at VX 1.33 and
       1.71 V (``make stage-sim`` at 7a7ed07, ``doc/stage.rst``). These project rows stay in ``signoff/pending`` as
       ``todo:stage:vbat3_ripple`` and ``todo:stage:vbat3_efficiency`` until
       the sido sign-off runs them; the prio and ratings rows at 3.0 V are
       ``todo:stage:vbat3_priority`` and ``todo:stage:vbat3_ratings``.
   * - R13
     - major
     - A controller that sends shunt packets with VOUT1 at 1.79 V and VBAT at
       4.21 V puts no charge on a wrong rail and does not stop, so it counts
       no wrong route. At 100 uA for one nominal VOUT1 period
       (1.06 nC / 100 uA = 10.6 us) VOUT1 droops only 10.6 mV on 100 nF, so
       the ripple row passes too. Checked by recomputation only.
     - In a delivering row, a packet that brings less than half its expected
       charge to the table's rail is a wrong route.
     - Prio bench, held by ``todo:case:prio_starved_rail`` and
       ``sido:spec:priority``.
   * - R14
     - critical
     - After a VBAT packet the selector ties M1's p-well to VOUT1, and MD
       then returns VX to VIN. A schematic run of M1's tile with the selector
       joined straight to the p-well gave 0.50 to 0.70 V of forward bias on
       M1's drain junction and 1.2 to 1.5 mA of body current at tt 27,
       ss -20 and ff 85 C (``benches/review/selector_return.sp``). The
       VX-side device's 0.8 V of drive cannot pull the p-well down in time.
       The same holds after a VOUT1 packet: the extracted tile with MS held
       closed through the MD return reached 0.34 V at ff 85 C, and a
       VX-side device four times wider changed it by 3 mV.
     - MPW holds the p-well at 0 V except in a VOUT1 drain phase, and MS
       joins the selector to the p-well only then. Our runs add an order:
       MS opens and MPW takes the p-well to 0 V before MD pulls VX down.
       Opening MS while VX falls leaves the selector's own node 0.32 V below
       the floating p-well.
     - Tile rows ``selector_fwd_bias`` (0.231 V at worst, ff_85) and
       ``selector_fwd_diode``, with that order. The case with MS held is
       kept as the stretch rows ``selector_held_bias`` and
       ``selector_held_diode`` and listed as ``todo:miss:selector_held``.
       Cell bench ``pwell`` runs ``pwell_network`` with our drivers through
       a VOUT1 packet, a VBAT packet and the MD return: M1's largest forward
       bias 0.04 to 0.09 V (ff_85) and its body current at most 0.001 uA
       over the five locked corners. The signed-off body rows are held by
       ``sido:spec:bodydiode``.
   * - R15
     - major
     - At 6 mA into 3 pF, VX passes 4.3 V 2.15 ns after MLS releases, so a
       VX comparator of 2 ns in MB's turn-on path would leave MB's body diode
       to carry 6 mA in every VBAT packet. Checked by recomputation only.
     - Every comparator is modelled at 1 to 3 ns with its offset, both ends
       run. M1 and MB turn on through a delay from the MLS turn-off command
       that tracks the level shifters, with no comparator in that path.
     - Cell bench ``window``: M1 and MB turn on from EN_LS's fall through
       ``turn_on_delay``, with no comparator, before VX passes the rail plus
       0.3 V at all fifteen corners. The controller of the benches
       (``benches/control/sido_control.sp``) gives every comparator the
       deck's delay and offsets, and the power bench runs 1 and 3 ns with
       both offset signs at tt_27 and ss_85 and the worse end at the other
       locked corners: VX reaches at most 0.13 V above VBAT and M1 and MB
       turn on before their rails (``make stage-sim`` at 7a7ed07, ``doc/stage.rst``). The body bench at both ends is
       held by ``todo:case:comparator_delay``.
   * - R16
     - critical
     - At cold start the pump feeds VOUT1 and VDDL, and four steps of about
       0.95 V reach 3.8 V with the logic in reset, against the 1.95 V rating
       of the 1.8 V devices. The pump rows ask only for at least 1.8 V.
       Checked by recomputation only, since the pump is not built.
     - The pump limits its output to 1.95 V light-loaded at every corner and
       draws under 1 uA at 1.8 V. A project row holds its greatest output.
     - Pump bench ``vout_max_v``, held by ``todo:case:pump_vout_max``.
   * - B1
     - critical
     - With MPW holding the p-well at 0 V, a selector joined straight to the
       p-well conducts from VX and VOUT1 to ground. A schematic run of M1's
       tile with SEL tied to the p-well drew 0.44 to 0.70 mA at VX 1.0 V and
       2.4 to 3.3 mA at VX 4.2 V over the five corners
       (``benches/review/isolation_ungated.sp``).
     - The selector's node reaches the p-well only through MS.
     - Tile row ``selector_isolation``: the current into the held p-well with
       MS open, at most 3.2e-4 uA (ff_85) against 1 uA. Cell bench ``pwell``:
       MS and MPW never on together (0.66 to 1.02 ns between one gate's half
       swing and the other's) and MPW's mean current over the quiet parts of
       both packets at most 0.38 uA (ff_85). The leak bench that meters every
       source is held by ``sido:spec:leakage``.
   * - B3
     - major
     - A 15 mV offset on the current comparators means nothing without a
       sense. Across MLS (2.6 ohm) it moves the peak trip from 0.2 to
       11.8 mA, and across M1 it is 3 mA at the zero crossing. Checked by
       recomputation only.
     - The current comparators are specified in current (peak plus or
       minus 5 % of i_pk, zero plus or minus 0.2 mA) through a sense that
       the stage provides, and the sense's loss is in the sizing model.
     - The stage has a 1 um replica beside MLS, M1 and MB, and the
       controller puts the reference and the offsets into the replicas as
       currents (ratios 1746, 1152 and 706 from
       ``benches/hand/sense_ratio.sp``). The model books the references,
       2.2 pJ a packet, and ``hand_stage`` holds it to the bench (0.14
       against 0.15 % of E_IN). The power bench at both offset ends at
       tt_27 and ss_85: efficiency 90.43 to 91.74 %, ripple 10.86 to
       15.07 mV (``make stage-sim`` at 7a7ed07, ``doc/stage.rst``).
   * - B4
     - major
     - Clocked only by packet commands, the doubler leaves VDDG at VDDL or
       1.5*VDDL for the first VOUT1 packet after start-up. M1 then has 0 to
       0.9 V of drive, and VX climbs past VBAT, so VOUT1's charge goes into
       the cell. Checked by recomputation only.
     - The doubler has its own clock command, and no VOUT1 packet is sent
       until VDDG >= VDDL + 1.6 V. VDDG may be precharged from VDDH.
     - Cell bench ``doubler``: from VDDG at 0 V, a follower from VDDH
       precharges it to 1.2 to 2.4 V, and the clock brings it to 3.4 V in 5
       to 6 cycles with the cell at 4.2 V and 8 to 10 at 3.0 V. One M1 gate
       charge drops it by 0.163 to 0.170 V against the 0.19 V of ``make
       sizing``. The controller's wait and the five packets from VDDG's real
       start are held by ``todo:bench:startup``.
   * - B5
     - major
     - M1's window is half of MB's: VX passes VOUT1 + 0.3 V about 1 ns after
       MLS releases it. A 1 to 3 ns comparator in the turn-on path would
       need about 10 pF of C_X, 4.2 points of every VBAT packet. Checked by
       recomputation only.
     - M1 and MB turn on from the MLS turn-off command through a delay that
       tracks MLS's release, with no comparator in the path. Any C_X is
       costed in the efficiency budget.
     - Cell bench ``window`` at all fifteen corners with no C_X: VX at M1's
       half gate swing 1.12 to 1.60 V (bound 2.1 V) and at MB's 0.88 to
       2.22 V (bound 4.3 V). In the power bench, ff_85 with the fast end and
       ss_m20 with the slow one: M1 at 1.09 and 1.72 V, MB at 1.63 and
       1.56 V (``make stage-sim`` at 7a7ed07, ``doc/stage.rst``). The body bench's ``vx_on_v`` is held by
       ``sido:spec:bodydiode``.
   * - C1
     - critical
     - With the battery full at 1 mW, shunt packets through MD must carry
       about 0.8 mA of surplus. MD sized as a damper saturates near 1.5 mA
       and VX flies past the cell, and an MD wide enough decays too slowly
       for the packet rate. Checked by recomputation only.
     - Shunt packets are dropped. A VIN clamp, MCL from VIN to GND, holds VIN
       at 1.05 to 1.1 V whenever the stage cannot take the power.
     - Cell bench ``clamp``: with MCL commanded on, VIN is at most 0.34 V
       (ss_85, cell at 3.0 V) while sinking 2 mA. In the power bench with the
       battery full, the controller's clamp command (on above 1.1 V, off
       below 1.05 V) takes the surplus and no VBAT packet is sent, at tt_27
       and ss_85 (``make stage-sim`` at 7a7ed07, ``doc/stage.rst``). The prio stop row is held by ``sido:spec:priority``.
   * - C2
     - major
     - When VDDL becomes valid, VIN can sit at the source's open-circuit
       voltage (2.0 V on the bench), where no VOUT1 packet can end and MD has
       little drive. Checked by recomputation only.
     - VBAT packets go first while VIN is above VOUT1 - 0.3 V and the cell is
       below target. Before VDDL is valid, a coarse VDDH-powered threshold
       on MCL keeps VIN below about 1.6 V without shorting it.
     - Cell bench ``clamp`` with VDDL at 0 V: from 2.0 V, VIN is held
       between 1.109 V (ff_85, cell at 3.0 V) and 1.583 V (ss_m20, cell at
       4.2 V), against 1.1 to 1.6 V. The start-up runs with C_IN at the
       open-circuit voltage are held by ``todo:bench:startup``.
   * - C3
     - major
     - The battery-full power point (4.21 V) lay inside the VBAT
       comparator's 50 mV offset band, so at one end battery-full operation
       was never exercised. Checked by recomputation only.
     - The VBAT comparator is held at plus or minus 10 mV referred to VBAT
       (a trimmed requirement), and the battery-full point is 4.21 V
       offset-free and 4.22 V at both ends.
     - The power bench at VBAT 4.21 V offset-free and 4.22 V at 1 ns with
       offsets + and at 3 ns with offsets -, at tt_27 and ss_85: no VBAT
       packet in any run, ripple at most 14.91 mV (``make stage-sim`` at 7a7ed07, ``doc/stage.rst``). The prio bench's
       4.18 and 4.22 V points are held by ``sido:spec:priority``.
   * - C4
     - minor
     - The ripple cap of 7.3 mA left out the comparator table. With the peak
       comparator 5 % high and 3 ns late (7.73 mA), packets starting at
       1.015 V and VOUT1 at 1.785 V, a packet steps VOUT1 by 18.2 mV and the
       wait adds about 2 mV.
     - The cap is computed at the table's worst end, and at the clamp's VIN
       where that is worse.
     - ``test_ripple_at_the_comparator_worst_end`` holds the model's ripple
       at 7.3 mA to a hand calculation. The cap of ``make sizing`` is
       6.659 mA. The power bench at the worst end (peak 5 % high, VIN 15 mV
       high, VOUT1 15 mV low, 3 ns) gives at most 15.32 mV at VBAT 4.0 V and
       14.91 mV with the battery full, whose peak current rises to 7.38 mA
       with the sense replica's ratio at ss_m20 (``make stage-sim`` at 7a7ed07, ``doc/stage.rst``). The row on the
       extracted stage is held by ``sido:spec:ripple``.

Findings from our own runs
--------------------------

These faults of the plan were found by our own runs, not by a reviewer. D1
and D2 came from the extracted M1 tile, and their figures are from
``signoff run signoff/primitives.toml`` and ``make hand-compare`` at commit
f0a43c5. D3, D5 and D6 came from the cell benches, and D9 and D10 from the
sizing taken from them, and D11 to D14 from the stage netlist. D4 and D7 were found by a reviewer of the budgets
and checked against our cells. Each was checked against the runs' figures
and the plan was fixed. No limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run
   * - D1
     - major
     - The plan kept MS closed from MLS turn-off to MD turn-on. With MS still
       closed while MD pulls VX down to VIN (2.0 V to 1.0 V in the bench),
       the selector follows VX too slowly and M1's drain junction is
       forward-biased by 0.347 V at ff 85 C (stretch row
       ``selector_held_bias``, limit 0.3 V). The probe recorded with
       ``todo:miss:selector_held``, a VX-side selector device four times
       wider, gave 0.344 V, so no selector size reaches the limit.
     - At the end of a VOUT1 packet M1 and MS turn off together, MPW turns
       on 0.5 ns later and MD 1 ns after that. MD therefore turns on about
       1.5 ns after M1 turns off, and the residual current moves VX by about
       0.2 V in that time.
     - Tile rows ``selector_fwd_bias`` (0.231 V at worst, ff_85) and
       ``selector_fwd_diode`` with that order (bench ``selector_fwd``,
       extracted, five corners). The case with MS held stays as the stretch
       rows and ``todo:miss:selector_held``. Cell bench ``pwell`` keeps the
       order with the drivers' own timing at the five locked corners: MPW on
       0.90 to 1.42 ns before MD and MD on 1.23 to 1.57 ns after M1 turns
       off, M1's forward bias at most 0.09 V. The body bench on the stage
       netlist is held by ``sido:spec:bodydiode``.
   * - D2
     - minor
     - The plan took M1's on-resistance at V_SB 0.75 V as 11 % above its
       value at V_SB 0. The kit's device gives 17.5 % at tt 27 C and 14.7
       to 21.1 % over the fifteen corners (``rsp_m1_vgs1v8`` over
       ``rsp_mls`` in ``medwell/sizing/devices.csv``, the same finger at
       1.8 V of drive and V_SB 0.75 V and 0).
     - The sizing reads M1's on-resistance at V_SB 0.75 V from its own
       device runs (``rsp_m1_vgs1v8`` in ``medwell/sizing/devices.csv``),
       and the plan's figure was corrected.
     - ``make hand-compare`` (``hand_devices``) holds ``rsp_m1_vgs1v8`` over
       M1's width against signoff's extracted ``ron_m1`` at tt 27 C, ratio
       1.087 within 1.0 to 1.3.
   * - D3
     - major
     - The VIN clamp's coarse threshold held VIN between 1.1 and 1.6 V at the
       five locked corners, but a run of the ``clamp`` bench at all fifteen
       (``python -m medwell.benches.cell_sim --corners all`` at 7b2a9b4)
       gave 1.064 V at sf 85 C and 1.100 V at sf 27 C with the cell at
       3.0 V, 1.609 V at fs -20 C with the cell at 4.2 V, and a draw of 1.00
       to 1.20 uA from the cell at tt -20, ff -20, ff 27 and fs -20 C. Its
       reference followed the cell by about 0.29 V from 3.0 to 4.2 V.
     - A threshold whose reference does not follow the cell voltage, with the
       band and the draw held at all fifteen corners and both cell voltages.
       Every cell bench runs at all fifteen corners before its cell is laid
       out. The threshold is now a pfet from VIN against a PTAT reference
       on VDDH (``doc/stage.rst``, VIN clamp).
     - With the cell at 3.0, 3.6 and 4.2 V, the ``clamp`` bench at all
       fifteen corners (``doc/stage.rst``, Results, cc80f58) holds VIN
       between 1.212 V (fs_27) and 1.492 V (sf_m20), both with the cell at
       4.2 V, and the threshold draws at most 0.222 uA (sf_85). ``make
       cell-sim`` runs the same bench at tt_27 in CI, and ``hand_cells``
       compares the trip with the trip pfet alone at the reference current.
   * - D4
     - major
     - The sizing took M1's drive as 1.8 V less its droop. The drawn doubler
       settles at 3.525 to 3.556 V over the fifteen corners, so M1 has 1.54
       to 1.58 V after its gate charge at the locked corners, and the
       flying capacitors are twice the model's estimate. M1's width and the
       efficiency were chosen for a drive it does not get.
     - The model takes VDDG's level from the ``doubler`` bench and the droop
       from the reservoir as drawn, interpolates M1's on-resistance between
       device points 0.1 V apart down to 1.4 V, and takes the drivers' and
       shifters' energy and VX at M1's and MB's turn-on from the
       ``drivers`` and ``window`` benches (``medwell/sizing/cells.csv``, all
       fifteen corners). M1 is 1060 um at that drive (README, Sizing).
     - ``make hand-compare`` (``hand_sizing``) at tt_27: every figure that
       the sizing takes against a fresh run of its bench, the doubler's
       droop against the model's gate charge over the reservoir and one
       flying capacitor, VX at turn-on against the window bench, and
       ``e_mb_drv_pj`` against C*V^2 of ``driver_mb``'s nodes.
       ``hand_devices`` keeps ``rsp_m1_vgs1v8`` against signoff's
       ``ron_m1``.
   * - D5
     - minor
     - The break-before-make interlock of MS and MPW raced when both
       commands rose while both switches were off.
     - A request for both resolves to MPW on and MS off in the cell, not by
       a promise of the controller.
     - The ``pwell`` bench's double request (``both_*``) at all fifteen
       corners (``doc/stage.rst``, Results, 1abc51e): MS's gate stays below
       0.054 V and MPW's within 0.2 mV of VDDH while both are asked for, the
       lower of the two gates never passes 0.020 V (bound 0.2 V), M1's
       junctions are at most 0.043 V forward, and when EN_PW is released
       first MS closes 0.61 to 0.86 ns after MPW has opened.
   * - D6
     - minor
     - KLU found a false operating point of the ``window`` bench (a shifter
       latched against its input, the inductor at -126 mA) where SPARSE
       found the right one. A bench that does not bound its start reports
       figures from a circuit that never runs.
     - Every bench that starts from an operating point or an ``.ic`` bounds
       a figure that a false point would move.
     - Each cell bench bounds such a figure in ``benches/cells/bounds.toml``:
       ``drivers`` the command-to-gate delays (at most 5 ns, where a gate
       that starts on the wrong side is measured 30 ns late or not at all),
       ``window`` ``il_release_ma`` (6.6 to 7.0 mA), ``default`` the held
       gate levels (``held_*``), ``doubler`` ``vddg_precharge_v`` and
       ``vddg_precharge_vbat3_v`` (at least 1.5 and 1.0 V), ``pwell``
       ``bbm_start_ns`` and ``fwd_v``, and ``clamp`` ``vin_on_v``, the coarse
       band from its ``.ic``, and the ``fall_*`` and ``ramp_*`` cases, where
       the threshold's reference starts from its zero-current state.
   * - D7
     - major
     - Every mim_array was drawn in a ring of dummies. The reservoir (7 by 7
       units of 20 um in 9 by 9) and the two 10 pF flying capacitors (2 by 4
       of 25 um in 4 by 6) took 0.0721 mm2 as drawn where the model counted
       0.032 mm2.
     - A capacitor that matches nothing is drawn without the ring
       (``dummy_ring=False``, names ending in ``_nodummy``), and the area
       model takes every cell's drawn area, rings included, from our
       generators. The three took 0.0348 mm2 without the ring at their old
       sizes. The reservoir is now 5 by 9 units, 0.0211 mm2 (0.0358 mm2
       with a ring), and each flying capacitor 0.0059 mm2 (0.0172 mm2).
     - ``mim_array_w25_l25_abba_baab_nodummy`` signed off in
       ``signoff/primitives.toml``. ``hand_sizing`` holds our box of both
       signed-off capacitors against signoff's area of each (the same to
       the square micron) and the flying capacitor's bottom plate against
       its extraction. The stage's area row is ``sido:spec:area``, open
       until the stage is drawn.
   * - D9
     - minor
     - The plan gave the drawn doubler's shortfall below 2*VDDL (3.525 to
       3.556 V) to its top plates' own capacitance. The switches put about
       41 fF on each top plate and the extraction of the flying capacitor
       13 fF, which would cost under 10 mV of the 45 to 75 mV. At each
       clock edge a bottom plate rises while the other top plate is still
       high, so the rising top plate's charge switch passes part of the
       edge back to VDDL. A probe of the bench at tt_27 showed each top
       plate swinging 1.746 V on a 1.80 V bottom-plate step, and the
       overlap costs 4.4 pJ from VDDL a clock with no load.
     - The sizing takes VDDG's level and the doubler's energy a clock from
       the ``doubler`` bench, not from a capacitance ratio. A doubler whose
       edges do not overlap is not drawn yet.
     - ``doubler`` bench figures ``vddg_settled_v`` and ``e_clock_pj`` at
       all fifteen corners, and ``hand_sizing``'s comparison of both with a
       fresh run.
   * - D10
     - minor
     - The plan sized each switch where its conduction and gate energy are
       equal. That rule leaves out the drain that each switch puts on VX,
       paid in every packet of either kind, the current sense and M1's
       reservoir. With the drawn cells and the committed tables it gives
       MLS 2210, MB 710 and M1 1750 um, whose least efficiency over the
       locked corners is 91.88 % (ff_85), against 92.06 % (ss_85) at the
       searched 1620, 660 and 1060 um.
     - MLS, MB and M1 start at the equal-energy width and are searched in
       whole fingers for the highest least efficiency over the locked
       corners, each taken at the narrowest within 0.01 points of the peak,
       and the drawn widths are kept while they stay within 0.01 points.
     - ``tests/test_sizing_model.py``: the searched widths are the
       narrowest near the peak, and drawn widths are kept exactly while
       they are within the tolerance.
   * - D11
     - major
     - The stage netlist at ss_m20 with the cell at 3.0 V: MB turned on late
       enough that VX peaked at 3.58 V, 0.58 V over the cell, so MB's body
       diode conducted in every VBAT packet (``make stage-sim`` at
       420207b). The window bench had printed 3.31 to 3.38 V at the ss
       corners at 6.8 mA without a bound. MB's command came through two
       more inverters than M1's, behind MB's own shifter and four-stage
       driver on a 3.0 V VDDH.
     - MB's turn-on takes the same delayed copy of EN_LS as M1's, and the
       window bench bounds VX's peak at the rail plus 0.3 V.
     - Cell bench ``window`` at all fifteen corners: VX's peak at most
       3.09 V with the cell at 3.0 V and MB's dead time after MLS 0.21 to
       0.42 ns. Power bench at VBAT 3.0 V, ss_m20: VX's peak 3.16 V
       (``make stage-sim`` at 7a7ed07, ``doc/stage.rst``). MB's earlier
       turn-on costs about 0.25 points of efficiency in the model's early
       turn-on loss.
   * - D12
     - major
     - Packets that follow within the damper's decay. A VBAT packet ended
       late (zero comparator 0.2 mA and 3 ns late) leaves -0.54 to -0.58 mA
       in the inductor, which the 250 ohm MD let circulate with a time
       constant of about 180 ns. The next packet's MD turn-off left that
       current on C_VX for the 5 ns before MLS turned on, and VX fell to
       -0.43 to -0.59 V at the five locked corners with VIN started 15 mV
       above its threshold (``make stage-sim`` runs ``*_3n_neg_vin_high``
       at 425f32b, ``doc/stage.rst``). The runs started at the threshold
       space their packets about 1.3 us apart and did not show it.
     - MD is its 2 x 5 um switch with 1.1 kohm of res_xhigh_po in series,
       1.1 to 1.9 kohm in all, just overdamped with L and C_VX, and the
       controller waits at least 100 ns between packets, over twice MD's
       time constant of 26 to 40 ns. A damper near critical damping alone,
       a longer idle alone (600 ns needed) and MLS taking over from MD
       without a gap were run as well (``doc/stage.rst``, "The damper and
       close packets"). The sizing refuses a damper above 2.0 kohm or with
       L/(R_MD + ESR) over 50 ns.
     - Power bench runs ``*_3n_neg_vin_high`` at the five locked corners
       and ``*_1n_pos_vin_high`` at tt_27 and ff_85, held to every bound of
       the bench (``make stage-sim`` at f63bd98: VX at least -0.1 mV, the
       residual at a packet's start at most 0.062 mA). Rows ``r_md_vbat4``
       and ``r_md_vbat3`` (934 to 2000 ohm) in ``signoff/primitives.toml``.
       ``hand_md`` holds the bench's decay time against L/(R_MD + ESR)
       (0.952, band 0.7 to 1.4). The startup bench's C2 case through the
       ratings check is held by ``todo:bench:startup`` and
       ``todo:check:ratings``.
   * - D13
     - critical
     - MB's shifter had VLOW on SET, so MB stayed on while VDDL was low:
       128 to 150 mA from the cell into VIN.
     - None in the plan. VLOW moved to RST.
     - Cell bench ``stopped``, fifteen corners.
   * - D14
     - major
     - Stopped at cold start, the doubler passes 80 to 230 uA from VDDH into
       VDDL at the operating point. Shifter outputs and the clamp's HIGH go
       0.33 to 0.56 V below GND.
     - Not yet.
     - ``sido:spec:leakage``, the ratings rows.
