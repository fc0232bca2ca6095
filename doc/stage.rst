Stage cells
===========

The controller gives its switch commands at VDDL levels (0 to 1.8 V). Between
a command and a power switch's gate sit a level shifter, where the gate swings
on VDDH or VDDG, and a tapered inverter chain sized for the gate charge of
the tile it drives. MLS is driven straight from VDDL. M1 and MB are not
turned on by their own commands alone. They turn on from MLS's turn-off
command through ``turn_on_delay``, because VX passes VOUT1 + 0.3 V about 1 ns
after MLS releases it and no comparator fits in that time.

Every cell here is a SPICE subcircuit in ``cells/`` built only from
instances of our ``switch_n5``, ``switch_p5`` and ``isolated_nfet`` tiles, so
the stage netlist and its layout can place exactly these cells. Each tile is
named as our generator names it, and ``make cell-sim`` writes the tile
subcircuits from those names with our netlist writer
(``medwell.cells.tile_subckt``). All devices are nfet_g5v0d10v5 and
pfet_g5v0d10v5 at L = 0.5 um, except the weak pull-up of
``vddl_low_detect``.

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

Results
-------

Printed by ``make cell-tables`` at commit d1285bc (schematic level, the
committed cells and tiles, one run a bench and corner). Spread is the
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

Checks of the benches
---------------------

``make hand-compare`` runs ``medwell/checks/hand_cells.py`` on the tt_27
runs of ``make cell-sim``. At 51b29b1 it printed:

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

Half or twice the capacitance falls outside both bands, and M1's on and off
delays differ by about two, so a swapped edge falls outside too. With VDDL
valid only the detector's pull-up conducts from VDDH, so the default bench's
current is the detector's own plus the drivers' off current, and VDDL's 10 us
ramp is slow enough for the DC sweep to place VLOW's fall within 2 %.

Each bench's step was halved once at tt_27 (``drivers`` 10 to 5 ps,
``window`` 10 to 5 ps, ``default`` 20 to 10 ns). The largest move of a
bounded figure was 0.7 % of its margin (``held_m1_v``, 1.9 mV), and no delay
moved by more than 0.5 ps.

Not run
-------

* Mismatch. M1's turn-on leads MLS's release by 0.17 ns at the least, and
  no Monte Carlo run of the two paths has been made. The body bench's
  Monte Carlo rows at ss_m20 will include the drivers.
* Extracted netlists. These are schematic runs of our tiles, with no wiring.
* The p-well sequence at the end of a VOUT1 packet (M1 and MS off, MPW on
  0.5 ns later, MD 1 ns after that) belongs to the p-well network's bench,
  and VDDG from the doubler's real start-up value to the startup bench.
* The coarse VDDH-powered VIN threshold for MCL before VDDL is valid. Here
  MCL's shifter only holds MCL off.

While a wider ``driver_m1`` was being tried, ngspice's KLU solver found a
false operating point of the ``window`` bench at tt_27 (M1's shifter latched
on against its input, the inductor at -126 mA), where the SPARSE solver found
the right one. The committed cells give the same point with both. The bound
on ``il_release_ma`` makes such a point fail the run.
