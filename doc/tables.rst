gm/ID tables
============

The sizer works from gm/ID tables that ``bowstrip sweep`` builds with ngspice, in the same way on both kits. A table holds one device type at one corner of the specification, swept over L, VGS, VDS and VSB at the finger width that the layout draws, and normalised by that width. Only the kit descriptor (``kits/sky130.tcl``, ``kits/sg13g2.tcl``) differs between the kits.

Commands
--------

.. code-block:: sh

   bin/bowstrip sweep --kit sky130 --jobs 4     # build/sky130/tables/{nfet,pfet}_{tt,slow_hot,fast_cold}.tbl
   bin/bowstrip deck --kit sg13g2 --device pfet --corner tt
   make tables                                  # both kits, one stamp a kit, so make -j2 runs them at once
   make sweep-timing                            # the sweep against the same decks run by ngspice alone

``bowstrip sweep`` runs every deck of a kit in a child process of its own (``bowstrip deck``), up to the job count at once, and prints one line as each deck ends. Each run has its own folder under ``build/KIT/sweep/DEVICE_CORNER``, one ngspice thread, and a start-up file written there. A deck whose ngspice run fails, whose log reports an error, or whose output does not parse fails the sweep with its name, and its table is removed before the deck runs, so a table is either whole or absent. A kit name without a descriptor fails at once (``bowstrip sweep --kit nokit``).

Kit descriptors
---------------

.. list-table::
   :header-rows: 1

   * - item
     - SKY130
     - SG13G2
   * - devices
     - sky130_fd_pr__nfet_g5v0d10v5, sky130_fd_pr__pfet_g5v0d10v5
     - sg13_hv_nmos, sg13_hv_pmos
   * - models
     - ``libs.tech/combined/sky130.lib.spice``, sections tt, ss, ff, with ``ngbehavior=hsa`` as in sign-off
     - ``cornerMOShv.lib``, sections mos_tt, mos_ss, mos_ff, and the other libraries of sign-off, with the kit's start-up file and ``PDK=ihp-sg13g2``
   * - corners
     - tt 27 C 3.3 V, slow_hot 125 C 3.0 V, fast_cold -40 C 3.6 V
     - the same
   * - finger width of the tables
     - nfet 2 um, pfet 2.5 um
     - nfet 2 um, pfet 2.5 um
   * - narrowest finger
     - 0.42 um in the kit, 1.36 um or 1.82 um in the row cell with three or four buses
     - 0.15 um in the kit, no row cell yet
   * - L the sizer takes (um)
     - 0.5, 0.75, 1, 1.5, 2, 3, 4
     - nfet from 0.45, pfet from 0.40, then 0.75 to 4 as on SKY130
   * - L swept as well, for the look-up (um)
     - 0.55, 0.9, 1.25, and the bin edges 0.6 and 0.8
     - 0.5, 0.6
   * - grid
     - 5 nm
     - 5 nm

Both kits are swept over VGS from 0 to 2.4 V in 25 mV steps, VDS at 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.65, 2.0, 2.5, 3.0 and 3.6 V, and VSB at 0, 0.3, 0.6, 0.9, 1.2, 1.5 and 1.8 V, which gives 114,072 points a table on SKY130 (12 lengths) and 85,554 on SG13G2 (9 lengths). VDS reaches 3.6 V because a mirror on the supply sees nearly all of it at fast_cold, and VSB 1.8 V because the sinks' gate sits above 1.2 V in a sizing for the noise row. The SKY130 devices get the drain and source areas of one contacted region of 0.29 um each side. The SG13G2 subcircuit works them out for its single finger itself.

The tables are swept at one finger of the layout's width because both kits change ID/W with the finger width by more than the look-up may miss. The SKY130 models also pick their bin by the total width, so ``nf`` on one instance does not give the current of separate fingers. The netlists must therefore draw devices as separate fingers of the table's width. ``tclsh benches/table_check.tcl KIT 7.3`` compares a single finger of 7.3 um with the tables.

.. list-table:: A single 7.3 um finger against the table, ID/W, from ``tclsh benches/table_check.tcl KIT 7.3`` at commit 9c6d6f3
   :header-rows: 1

   * - point
     - SKY130 table
     - SKY130 7.3 um
     - SG13G2 table
     - SG13G2 7.3 um
   * - nfet, L = 1 um
     - 0.841 uA/um
     - 0.911 uA/um
     - 0.772 uA/um
     - 0.652 uA/um
   * - pfet, L = 1 um
     - 0.491 uA/um
     - 0.339 uA/um
     - 1.129 uA/um
     - 1.095 uA/um

Sweep deck
----------

One deck sweeps one device type at one corner. It holds one instance for each swept L and VSB (35 in all), with a gate source and a drain source that they share and a body source for each VSB. A pfet is swept with its gate and drain below the grounded source and its body above it.

The deck first runs a noise analysis at 100 kHz for every VDS and VGS, with ``sqrnoise`` set, so that each generator of each device is listed as a density. A current-controlled source turns the current of the shared drain source into the output, so each device's contribution is its own short-circuit drain-current noise. Only then are the operating-point values saved and swept with ``dc`` at each VDS, because once anything is saved the noise summary no longer lists the generators. Both analyses are written as binary raw files and read by ``lib/bowstrip/raw.tcl``.

Table columns
-------------

.. list-table::
   :header-rows: 1

   * - column
     - meaning
   * - L[m], VGS[V], VDS[V], VSB[V]
     - the bias, as magnitudes (VSG, VSD and VBS for the pfet)
   * - ID/W[A/um]
     - drain current over the finger width
   * - gm/ID, gds/ID, gmb/ID [1/V]
     - conductances over the drain current
   * - cgg/W, cgs/W, cgd/W, cdd/W [F/um]
     - total capacitances, overlaps and drain junction included
   * - VTH[V], VDSAT[V]
     - the model's own values
   * - sth/W, sfl/W [A^2/Hz/um]
     - drain-current noise density at 100 kHz, white and flicker
   * - flag
     - 1 where a noise generator of the model is negative

ID is the drain terminal current. On SKY130 it adds the model's impact-ionisation current ``isub`` to the channel current ``id``: the pfet_g5v0d10v5 bin from L = 2 um to 4 um gives a drain-to-body current of 15 % of the channel current at VSD = 1.6 V and about the whole channel current at 2.3 V, at a few tenths of a microampere, and a sizing that leaves it out misses the constant-gm core by 40 % (doc/bias_op.rst). The gm, gds and gmb columns remain those of the channel, so the output conductance that the impact-ionisation current adds is not in gds/ID.

The capacitances are signed sums of the model's operating-point values, written in the descriptor. On SKY130 (BSIM4) cgg adds cgso, cgdo and cgbo, cgs and cgd are the negated matrix entries plus their overlap, and cdd adds cgdo and the drain junction capbd. On SG13G2 (PSP) cgg adds cgsol, cgdol and the gate-bulk overlap lp_cgbov, and cdd adds cgdol and the junction cjd. The white part of the noise counts the channel, the series and body resistances, and the shot noise of gate and junction currents. The descriptor classes every generator, and a generator it does not class fails the deck, as do generators that do not add up to the device's total.

Look-up
-------

``::bowstrip::table::lookup TABLE QUANTITY -l L -vds VDS -vsb VSB (-vgs V | -gmid X)`` returns one value in SI units. The width-normalised quantities come back per metre, so that W is ID over the returned ID/W. ``::bowstrip::device::at`` returns every quantity at once and also takes ``-id_w``.

Between swept values the look-up is built for the way a MOSFET moves, because ID/W changes nearly exponentially with VSB and L in weak and moderate inversion:

- The rows around the request in L, VDS and VSB are the corners of its site. The weights are linear in VDS, and Lagrange weights over the bracketing pair and one more swept value on each side where the axis has it, in VSB and in log L. The stencil is fixed for each interval, so the look-up is continuous at the swept values.
- The SKY130 models are binned in L (edges at 0.5, 0.6, 0.8, 1, 2, 4 and 8 um), and their curves bend at an edge. The sweep adds the edges to the lengths, the table's metadata names them, and the stencil does not reach past an edge. An edge at a swept value belongs to the bin above it, as in the model. The SG13G2 PSP models are not binned.
- Each corner is read at the requested VGS less the difference between the site's threshold (its weighted VTH) and its own, so every corner is read at the same overdrive. Where the shift would take a corner past an end of the VGS sweep it is read at that end.
- ID/W, gds/ID and both noise densities are blended in log space over all the rows read, and every other column linearly.
- For ``-gmid`` the gm/ID curve is formed at the requested L, VDS and VSB, and only its side above the VGS of the largest gm/ID is searched, where moderate and strong inversion lie. For ``-id_w`` the search runs over the whole VGS axis. Between two swept VGS values both end on regula falsi, because the shifted corners make the curve piecewise linear there.

A request outside the swept range of any axis or of gm/ID is an error that names the table, the quantity, the axis and its range. A request whose rows include a flagged point is an error too, for every quantity. Apart from the shifted corners held at an end of the VGS sweep, the look-up never clamps or extrapolates.

A load takes the parsed table from an image beside the text (``pfet_tt.tbl.cache``) when the size and CRC-32 of the text match those stored in the image, and otherwise parses the text and writes the image again. The sweep loads each table once after writing it, so the image is there before the sizer's first run.
One load of the SKY130 ``pfet_tt.tbl`` from ``make tables`` at commit 4685466 (40,740 points) took 0.51 s with the code of that commit and 0.039 s from the image, each the median of seven runs of ``echo 'source lib/bowstrip/table.tcl; puts [time {bowstrip::table::load build/sky130/tables/pfet_tt.tbl}]' | tclsh``.

Results
-------

Tables built by ``make tables`` at commit 5d85ad3 with the grid above hold 66,542 points in about 9.8 MB each. The figures below up to the passives were taken on the earlier grid of 40,740 points, at the commits they name.

.. list-table:: Flagged points
   :header-rows: 1

   * - kit
     - table
     - points
     - where
   * - SKY130
     - nfet_fast_cold
     - 130
     - VDS of 0.3 V or less with VGS of 2 V or more, where the fully-on nfet_g5v0d10v5 gets negative channel noise (117 on the earlier grid)
   * - SKY130
     - every other table
     - 0
     -
   * - SG13G2
     - every table
     - 0
     -

``tclsh benches/table_check.tcl KIT`` holds the tt tables to a second simulation of their own at four points a kit: three fingers of the table's width through the kit's multiplier, the drain current from its source, gm, gds and gmb by central differences of 5 mV, the capacitances from an ac run at 100 kHz, and the noise of a copy of the device into a 10 kohm load. Tests tables-2.sky130 and tables-2.sg13g2 hold ID/W and gm/ID within 2 % and the other columns within 5 %.

.. list-table:: Largest difference from the second simulation, from ``tclsh benches/table_check.tcl KIT`` at commit 9c6d6f3
   :header-rows: 1

   * - column
     - SKY130
     - SG13G2
   * - ID/W
     - 0.16 %
     - 0.15 %
   * - gm/ID
     - 0.30 %
     - 0.14 %
   * - gds/ID
     - 0.30 %
     - 0.76 %
   * - gmb/ID
     - 0.30 %
     - 1.66 %
   * - cgg, cgs, cgd
     - 0.16 %
     - below 0.01 %
   * - cdd
     - 0.01 %
     - 0.31 %
   * - sth, sfl
     - below 0.01 %
     - 0.01 %

The points are nfet at L = 1 um, VGS = 0.9 V (0.7 V on SG13G2), VDS = 1.65 V, VSB = 0, nfet at L = 2 um, VGS = 1.2 V (1.0 V), VDS = 0.6 V, VSB = 0.6 V, pfet at L = 1 um, VSG = 1.1 V (0.9 V), VSD = 1.65 V, VBS = 0, and pfet at L = 3 um, VSG = 1.5 V (1.3 V), VSD = 0.8 V, VBS = 0.9 V. At L = 4 um and about 0.5 V of overdrive the tables' gm/ID is 0.92 to 1.06 times the square law 2/(VGS - VTH) with their own VTH, and VDSAT is 0.71 to 0.85 of the overdrive (the same runs, and tests tables-3 with a 30 % bound).

Test tables-4.1 runs two single devices of the SKY130 nfet at fast_cold in a noise run of their own. The one at a flagged point (L = 0.5 um, VGS = 2.2 V, VDS = 0.1 V) has a negative generator and the look-up refuses it, and the one at VGS = 1.5 V has none and is read.

Between grid points
~~~~~~~~~~~~~~~~~~~

Tests tables-5 hold the look-up to a fresh ``.op`` of three fingers of its own at points between the swept L and VSB on both kits, with ID/W, gm/ID and gds/ID within 5 %. The points are those of the look-up repair: the SKY130 pfet at VSG = 0.93 V and the SG13G2 pfet at 0.75 V, VSD = 1.3 V, at L = 0.75 and 0.70 um and VBS = 0 and 0.2 V, at slow_hot and fast_cold, and one nfet a kit in weak inversion at fast_cold (SKY130 at L = 1.4 um, VGS = 0.8 V, gm/ID = 23.7; SG13G2 at L = 0.85 um, VGS = 0.55 V, gm/ID = 40.3; VSB = 0.45 V). The table gives the error of the look-up of f87b890 on the grid of that commit and of the look-up and grid of c4f3d8e, both against the same fresh runs.

.. list-table:: Look-up against a fresh ``.op``, ID/W, gm/ID and gds/ID in %, before (f87b890) and after (c4f3d8e)
   :header-rows: 1

   * - point
     - before
     - after
   * - SKY130 slow_hot, 0.75 um, VBS 0
     - +0.5, 0.0, +1.0
     - -0.2, 0.0, +0.7
   * - SKY130 slow_hot, 0.75 um, VBS 0.2 V
     - +15.4, -0.8, +1.3
     - -0.1, -0.2, +0.6
   * - SKY130 slow_hot, 0.70 um, VBS 0
     - +17.5, -1.0, +1.2
     - -0.2, 0.0, 0.0
   * - SKY130 slow_hot, 0.70 um, VBS 0.2 V
     - +39.0, -1.5, +0.8
     - 0.0, -0.1, -0.2
   * - SKY130 fast_cold, 0.75 um, VBS 0
     - +3.4, 0.0, +0.4
     - -0.3, 0.0, +0.2
   * - SKY130 fast_cold, 0.75 um, VBS 0.2 V
     - +122.3, -0.5, -0.3
     - +0.4, -0.1, +0.3
   * - SKY130 fast_cold, 0.70 um, VBS 0
     - +139.2, -2.1, -0.7
     - +0.7, -0.1, +4.4
   * - SKY130 fast_cold, 0.70 um, VBS 0.2 V
     - +456.6, -3.0, +1.8
     - +1.7, -0.2, +4.7
   * - SKY130 nfet, weak inversion
     - +103.2, +0.1, +12.7
     - -0.3, 0.0, +0.8
   * - SG13G2 slow_hot, 0.75 um, VBS 0
     - 0.0, 0.0, +0.9
     - 0.0, 0.0, +0.8
   * - SG13G2 slow_hot, 0.75 um, VBS 0.2 V
     - +23.9, +2.7, +4.6
     - +0.2, -0.1, +0.3
   * - SG13G2 slow_hot, 0.70 um, VBS 0
     - +10.2, -0.2, +22.8
     - -0.1, 0.0, +0.8
   * - SG13G2 slow_hot, 0.70 um, VBS 0.2 V
     - +38.9, +2.1, +28.5
     - +0.2, -0.1, +0.3
   * - SG13G2 fast_cold, 0.75 um, VBS 0
     - 0.0, 0.0, +0.5
     - 0.0, 0.0, +0.4
   * - SG13G2 fast_cold, 0.75 um, VBS 0.2 V
     - +69.1, +4.7, +7.4
     - -0.5, +0.1, 0.0
   * - SG13G2 fast_cold, 0.70 um, VBS 0
     - +25.6, -1.6, +16.4
     - -0.4, +0.2, +0.5
   * - SG13G2 fast_cold, 0.70 um, VBS 0.2 V
     - +123.3, +2.3, +21.1
     - -0.2, 0.0, 0.0
   * - SG13G2 nfet, weak inversion
     - +146.0, 0.0, +4.2
     - -0.9, +0.2, +0.2

The threshold shift took the points off in VSB alone below 1 %. The L errors fell below 5 % only with the lengths added to the sweep. With the shift, the stencil and the SKY130 bin edges but without the added lengths, ID/W at the midpoints of the shortest steps in log L was still 17 to 28 % off at fast_cold in weak inversion, and before the stencil stopped at bin edges the SKY130 pfet's gds/ID read 14 % high at 0.55 um. ``tclsh benches/lookup_scan.tcl`` scans both kits at the midpoint in log L of every step of the grid, at VSB = 0.15 and 0.45 V, two VGS values in weak and moderate inversion, VDS = 1.3 V, slow_hot and fast_cold. Its run at commit c4f3d8e found the look-up within 4.1 % on ID/W, 2.8 % on gm/ID and 6.0 % on gds/ID. The 6.0 % is the SKY130 pfet at L = 0.67 um, VBS = 0.45 V, gm/ID = 29.8 at fast_cold. The scan is not part of the tests.

The SKY130 pfet between 2 and 3 um at VSD above 2 V is the one place known to miss the bound. There the bin's impact-ionisation current, which the ID column holds, falls steeply with L above the bin edge at 2 um: 0.44 uA/um at 2.0 um, 0.26 at 2.1 um and 0.17 at 2.5 um at fast_cold, VSG = 1.3875 V, VSD = 2.23 V, VBS = 0.75 V. The look-up reads 22.8 % high on ID/W at 2.5 um (92 % before), and test tables-5.sky130.impact is a listed miss in signoff/pending. Two more swept lengths at 2.1 and 2.25 um left it 7 to 11 % off, so they were not kept. The sizer takes L only at swept lengths, and the table stage of the prediction check keeps its pfet points below VSD = 2 V.

Sweep time
----------

``tclsh benches/sweep_timing.tcl KIT JOBS`` (``make sweep-timing JOBS=N`` for both kits) runs ``bowstrip sweep`` and then the same decks with ngspice alone, with the same job count. The table gives its runs at commit 9c6d6f3 on an 8-core machine. A deck's slot is free once its ngspice run ends, so with fewer jobs than decks the table of one deck (about 1 s) is built while the next one runs.

.. list-table::
   :header-rows: 1

   * - kit
     - jobs
     - sweep
     - ngspice alone
     - ratio
   * - SKY130
     - 1
     - 56.2 s
     - 56.2 s
     - 1.00
   * - SG13G2
     - 1
     - 34.0 s
     - 30.6 s
     - 1.11
   * - SKY130
     - 6
     - 12.8 s
     - 9.1 s
     - 1.40
   * - SG13G2
     - 6
     - 6.7 s
     - 5.3 s
     - 1.26

With every deck started at once nothing overlaps the table stage. A run of the same kind at commit 9b47758 gave 1.18 on SKY130 and 1.40 on SG13G2, so the goal of 1.2 is missed there, and the load of the machine moves the ratio by about 0.2 between runs. A SKY130 deck spends about 3 s of its 8 s loading the models. CI runs the two kits at once with half the cores each, so on a 2-core machine each kit has one job.

The lengths added for the look-up between grid points make every deck longer. ``make sweep-timing JOBS=1`` gave the figures below at f87b890 and at c4f3d8e, each run while other work shared the 8-core machine.

.. list-table::
   :header-rows: 1

   * - kit
     - lengths
     - sweep
     - ngspice alone
     - ratio
   * - SKY130 at f87b890
     - 7
     - 35.4 s
     - 32.3 s
     - 1.10
   * - SKY130 at c4f3d8e
     - 12
     - 64.2 s
     - 61.3 s
     - 1.05
   * - SG13G2 at f87b890
     - 7
     - 43.1 s
     - 41.1 s
     - 1.05
   * - SG13G2 at c4f3d8e
     - 9
     - 61.5 s
     - 60.6 s
     - 1.02

The sweep costs 1.8 times as much on SKY130 and 1.4 times on SG13G2, close to the ratio of the lengths (12/7 and 9/7), and its overhead over ngspice alone did not grow.

Passives
--------

The sizer takes the resistor of the constant-gm bias cell and the capacitors of the switched-capacitor common-mode feedback from the kit descriptor, which gives both at every corner of the specification.

.. list-table::
   :header-rows: 1

   * - item
     - SKY130
     - SG13G2
   * - resistor
     - sky130_fd_pr__res_xhigh_po_1p41, 1.41 um wide, at least 0.5 um long
     - rhigh, 1 um wide, at least 0.5 um long
   * - capacitor
     - sky130_fd_pr__cap_mim_m3_1, sides of at least 2 um
     - cap_cmim, sides from 2 um to 75 um

We use the poly resistor of the highest sheet resistance that the kit's ngspice models, Magic and LVS all know. Magic draws the SKY130 xhigh_po only at fixed widths and extracts the 1.41 um one as sky130_fd_pr__res_xhigh_po_1p41, so the netlist names that model and gives only L. The smallest capacitor side is that of Magic's MIM cell on both kits, because the width rules alone would allow 1 um on SKY130 and 1.14 um on SG13G2. The largest side on SG13G2 comes from its largest MIM area of 5625 um2 (rule MIM.g). SKY130 sets no largest side.

The values are those that ``signoff sim`` simulates. ``kit::model_lines`` returns exactly the model lines that it puts ahead of a deck at each corner:

- SKY130: the section written out card by card, with the res and cap files of the high or low corner in place of the nominal ones at slow_hot and fast_cold, because the kit has no section that pairs ss or ff transistors with them.
- SG13G2: the MOS, RES, CAP, HBT and diode libraries and the bondpad include, with res and cap at wcs for slow_hot and bcs for fast_cold.

The transistor models are not changed by this. ``make tables`` on the working tree at HEAD 4685466 gave the twelve tables byte for byte as before.

For the sizer, ``kit.tcl`` has three procedures, all in SI units:

- ``::bowstrip::kit::resistance KIT CORNER L`` gives R = sheet * L / W + end at the descriptor's width W, where end holds both heads.
- ``::bowstrip::kit::resistor_length KIT CORNER OHMS`` gives the shortest length on the 5 nm grid with at least that resistance.
- ``::bowstrip::kit::capacitance KIT CORNER W L`` gives C = area * W * L + perimeter * 2 (W + L).

Each refuses an unknown corner, a garbled number, a length off the grid, and a length or side outside the kit's limits.

``tclsh benches/passives.tcl KIT`` makes the figures with one ngspice run a corner in ``build/KIT/passives/CORNER``. Each resistor has 0.1 V across it with its body at the low end, at L = 2 um and 40 um, and each capacitor is read from an ac run at 1 kHz at 5 x 5 um and 25 x 25 um. The two points of each give the figures below, and the bench fails when the descriptor is more than 2 % away from them. The sheet resistance is per square of the drawn width.

.. list-table:: Passives of SKY130, from ``tclsh benches/passives.tcl sky130`` on the working tree at HEAD 4685466
   :header-rows: 1

   * - corner
     - sheet (ohm/sq)
     - end (ohm)
     - area (fF/um2)
     - perimeter (aF/um)
   * - tt
     - 2082.7
     - 48.1
     - 1.9996
     - 152.7
   * - slow_hot (res and cap high)
     - 2395.1
     - 25.5
     - 2.2289
     - 281.2
   * - fast_cold (res and cap low)
     - 1770.3
     - 41.2
     - 1.7800
     - 49.3

.. list-table:: Passives of SG13G2, from ``tclsh benches/passives.tcl sg13g2`` on the working tree at HEAD 4685466
   :header-rows: 1

   * - corner
     - sheet (ohm/sq)
     - end (ohm)
     - area (fF/um2)
     - perimeter (aF/um)
   * - tt
     - 1478.3
     - 160.0
     - 1.5000
     - 40.0
   * - slow_hot (res and cap wcs)
     - 1468.6
     - 127.2
     - 1.6506
     - 40.0
   * - fast_cold (res and cap bcs)
     - 1290.0
     - 186.2
     - 1.3497
     - 40.0

Tests passives-1.sky130 and passives-1.sg13g2 hold the descriptor to a fresh run at slow_hot, at L = 13.5 um and 12 x 7 um, within 2 %. Twice the value, or the value of fast_cold, falls outside that bound on both kits, and so does the tt value except for the SG13G2 resistor. On SKY130 the high corner reads above tt and the low corner below it for both parts.

Two things in the models should be kept in mind when sizing:

- The body of the SKY130 xhigh_po is a behavioural resistor, and ngspice drops the temperature coefficients of its model, so only the heads follow temperature. The 15 % between slow_hot and tt is the high sheet alone.
- The SG13G2 rhigh has a tc1 of -2300 ppm/K. At 125 C the wcs sheet falls to within 1 % of tt at 27 C, so the 2 % check cannot tell tt from slow_hot for this resistor (test passives-2.3), and at -40 C the bcs sheet is 13 % below tt.

The SKY130 MIM model widens each side by 0.15 um at tt (0.245 um at high, 0.055 um at low) and multiplies the two. The form above leaves out the square of that widening, which only counts near the smallest side.
