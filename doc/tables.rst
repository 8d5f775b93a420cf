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
     - ``cornerMOShv.lib``, sections mos_tt, mos_ss, mos_ff, with the kit's start-up file and ``PDK=ihp-sg13g2``
   * - corners
     - tt 27 C 3.3 V, slow_hot 125 C 3.0 V, fast_cold -40 C 3.6 V
     - the same
   * - finger width of the tables
     - nfet 2 um, pfet 2.5 um
     - nfet 2 um, pfet 2.5 um
   * - narrowest finger
     - 0.42 um in the kit, 1.36 um or 1.82 um in the row cell with three or four buses
     - 0.15 um in the kit, no row cell yet
   * - L swept (um)
     - 0.5, 0.75, 1, 1.5, 2, 3, 4
     - nfet from 0.45, pfet from 0.40, then 0.75 to 4 as on SKY130
   * - grid
     - 5 nm
     - 5 nm

Both kits are swept over VGS from 0 to 2.4 V in 25 mV steps, VDS at 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.65, 2.0 and 2.5 V, and VSB at 0, 0.3, 0.6, 0.9 and 1.2 V, which gives 40,740 points a table. The SKY130 devices get the drain and source areas of one contacted region of 0.29 um each side. The SG13G2 subcircuit works them out for its single finger itself.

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

The capacitances are signed sums of the model's operating-point values, written in the descriptor. On SKY130 (BSIM4) cgg adds cgso, cgdo and cgbo, cgs and cgd are the negated matrix entries plus their overlap, and cdd adds cgdo and the drain junction capbd. On SG13G2 (PSP) cgg adds cgsol, cgdol and the gate-bulk overlap lp_cgbov, and cdd adds cgdol and the junction cjd. The white part of the noise counts the channel, the series and body resistances, and the shot noise of gate and junction currents. The descriptor classes every generator, and a generator it does not class fails the deck, as do generators that do not add up to the device's total.

Look-up
-------

``::bowstrip::table::lookup TABLE QUANTITY -l L -vds VDS -vsb VSB (-vgs V | -gmid X)`` returns one value in SI units. The width-normalised quantities come back per metre, so that W is ID over the returned ID/W. The value is interpolated linearly in L, VDS and VSB between the swept values that bracket them, and linearly in VGS. For ``-gmid`` the gm/ID curve is formed at the requested L, VDS and VSB, and only its side above the VGS of the largest gm/ID is searched, where moderate and strong inversion lie. A request outside the swept range of any axis or of gm/ID is an error that names the table, the quantity, the axis and its range. A request whose bracketing points include a flagged point is an error too, for every quantity. The look-up never clamps or extrapolates.

Results
-------

Tables were built by ``make tables`` on 2026-12-23. Each holds 40,740 points in about 6 MB.

.. list-table:: Flagged points
   :header-rows: 1

   * - kit
     - table
     - points
     - where
   * - SKY130
     - nfet_fast_cold
     - 117
     - VDS of 0.3 V or less with VGS of 2 V or more, where the fully-on nfet_g5v0d10v5 gets negative channel noise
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
