Sizing
======

``bowstrip size --kit KIT`` sizes the folded-cascode OTA of ``designs/fdfc_ota/design.tcl`` from the gm/ID tables of that kit, and ``bowstrip predict --kit KIT`` reports what the sizing does at each corner. Both read the locked specification (``signoff/ota_KIT.limits.toml``) and write under ``build/KIT/fdfc_ota/``: the sizes file ``sizes.tcl``, which the layout and its LVS schematics read, the report ``size.txt`` and the predictions ``predict.txt``. The design description names no kit, and the sizing code names none either.

Circuit
-------

The core keeps the thesis names (An Integrated Circuit Biosensor for Hyperthermia Cancer Treatment, Figure 4-1). The bias cell and the replica are ours.

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - class
   * - M11; M12, M13; M14, M15
     - tail; input pair with its nwell on the tail; output sources
     - saturation
   * - M16, M17; M18, M19; M20, M21
     - PMOS cascodes; NMOS cascodes; folding sinks on ``cmfb``
     - saturation
   * - MB1, MB2, RB, MB3, MB4
     - constant-gm core: MB1 diode on ``vbp``, MB2 four times wider over the poly resistor RB and in a well of its own on its source, NMOS mirror MB3 and MB4
     - saturation, resistor
   * - MB5, MB6, RBN; MB7, MB8, RBP
     - cascode biases: a mirror feeds a diode at its cascode's density over a resistor that drops VDSAT of the device below and 0.1 V of headroom
     - saturation, resistor
   * - MR11, MR12, MR14, MR16, MR18, MR20
     - replica: copies of the tail half and of one output source, each at its own source-drain voltage, into a cascoded copy of one sink that sets ``vbias``
     - saturation
   * - MS1 to MS5, MG1
     - start-up: the injector MS1 pulls ``vbp`` to ground through MS2 while ``kickx`` is low. MS4 on ``vbn`` and MS3 on ``vbp`` compare MB2's current with 1.5 times MB1's and raise ``kickx`` once the loop nears its final current. MS5 holds ``kickx`` low and MG1 holds ``vbp`` at VDD while ``en`` is low
     - startup (MS1, MS2, MS5, MG1), saturation (MS4), sense (MS3)
   * - Cc1, Cc2, Cs1, Cs2, MC1N to MC8N, MC1P to MC7P, MI1 and MI2
     - switched-capacitor CMFB, its transmission gates and the clock inverters
     - capacitor, switch

MR12 is a PMOS diode at the pair's current density on ``vbias``, so the tail copy MR11 sees the tail's source-drain voltage less (VICM - VBIAS), about 0.2 V, instead of the full 1.3 V. Once the loop runs, the start-up draws only MS4's copy of MB2's current, because ``kickx`` then sits at VDD and the injector is off. The wake-up timer and the precharge switches are not in the description yet; signoff/pending lists them.

Method
------

The sizer works with currents that come from the bias cell, never from the specification.

- At tt it draws every width from a current density. The P mirrors on ``vbp`` (tail, sources, bias feeds, replica copies) share one density, set by the resistor of the constant-gm core. The pair sits at gm/ID 16 or more and is as wide as its row allows, the sinks start at gm/ID 7 and the cascodes at 14. Mirror ratios are whole fingers, so that the replica copies one sink exactly: the tail has a multiple of 2N fingers, each source a multiple of N, and the sinks units of four, where 1/N is the replica's share of a sink.
- At each corner it then solves the circuit from the tables alone: the bias core by a scan and regula falsi on its loop current with the corner's resistor value, the cascode biases, the branch currents with every device at its own VDS and VSB, and the replica that sets ``vbias``. The common mode is held at VCMREF as the servo of the small-signal benches holds it, so ``cmfb`` minus ``vbias`` is the replica error.
- From the operating points it forms the thesis relations: GBW = gm12/(2 pi CL) with CL the 2 pF load, Cc, Cs (as in ph2) and the cascode drains; the folding pole (gm18 + gmb18) over the folding-node capacitance and the phase margin 90 deg - atan(GBW/pole); the DC gain gm12 (Rup || Rdown || 1/(f Cs)); the swing at the 60 dB edge of the gain (see Swing below); the input noise 2 (S12 + S20 + S14)/gm12^2 from the tables' thermal and flicker densities at 100 kHz; the supply current of every branch; the switch injection as half the channel charge of a minimum NMOS switch over Cs; and the settling of each bias line, C V / I on its feed current plus 3 C/gm of its diode, after the line that feeds it.
- Each row is taken at its worst corner with the margin of the description: 3 dB of gain, 10 % of unity-gain frequency, 5 deg of phase margin, 0.2 Vpp of swing, 10 % of supply current and noise, 4 mV of the 5 mV common-mode budget, and every bias line within 1 us and before the release at its corner (doc/fdfc_ota.rst, Release and the bias lines). The tail current is scaled until gm12 over CL just meets its need at the worst corner, and one discrete step a pass mends any other row: for the gain, the group whose next length gives the most gain for its current at that corner; more replica current for a slow ``vbias``; more core current for slow core lines; a larger Cs for injection; a lower VDSAT for the source and cascode of the side whose squeezed stack ends the swing; a shorter L where a row overfills the strip.
- This search runs for every tail gm/ID (8, 11, 14) with every replica share (1/2, 1/3, 1/4) of the description, and the sizing with the lowest supply current at its highest corner is kept.
- A second search adds the noise row. It starts from that sizing, and once more from it with the longest sinks in a strip twice as wide, and each pass takes the step that lowers the noise most at its worst corner (a longer sink, pair or mirror, the sinks or mirrors deeper in strong inversion, a wider strip) or else raises the tail. The start that meets the row with less current is kept, and that sizing is the one written.

A sizing with no solution fails with the row, its corner and the best figure reached over all passes, and a look-up outside the tables fails with its own message.

Results
-------

Figures from ``bin/bowstrip size`` and ``bin/bowstrip predict`` for each kit at commit f13bc32. Both kits meet every binding row and the noise row with their margins.

The look-up between grid points (commit c4f3d8e, doc/tables.rst) moved the written sizes, and the tables of this section are not rerun. In the CI run at c67211d, M18, M19 and MR18 of SKY130 have 6 fingers where they had 5, and the supply current at slow_hot is 62.9 uA against 63.1 uA. On SG13G2 the sinks and their replica are 4 um long where they were 3 um, M18 and M19 have 2 fingers (3) and MR18 3 (5), the tail at slow_hot carries 19.5 uA (22.1 uA) and the supply current at slow_hot is 41.1 uA (46.6 uA), because the cascodes' VSB, which lies between swept values, now reads a lower ID/W.

.. list-table:: Supply current at its highest corner
   :header-rows: 1

   * - sizing
     - SKY130
     - SG13G2
   * - binding rows alone
     - 24.12 uA at slow_hot
     - 26.68 uA at slow_hot
   * - with the noise row (written)
     - 63.09 uA at slow_hot
     - 46.56 uA at slow_hot
   * - cost of the noise row
     - 38.97 uA
     - 19.88 uA

.. list-table:: Predicted figures of the written sizing
   :header-rows: 1

   * - figure
     - SKY130 tt
     - SKY130 slow_hot
     - SKY130 fast_cold
     - SG13G2 tt
     - SG13G2 slow_hot
     - SG13G2 fast_cold
   * - bias core (uA)
     - 1.20
     - 1.31
     - 1.21
     - 0.92
     - 1.20
     - 0.96
   * - tail (uA)
     - 31.77
     - 33.96
     - 32.74
     - 18.42
     - 22.08
     - 20.94
   * - output branch (uA)
     - 6.95
     - 7.68
     - 6.89
     - 4.55
     - 5.47
     - 5.16
   * - gm12 (uS)
     - 274.5
     - 238.8
     - 333.0
     - 203.1
     - 181.8
     - 280.4
   * - output capacitance (pF)
     - 2.62
     - 2.62
     - 2.62
     - 2.61
     - 2.61
     - 2.61
   * - GBW (MHz)
     - 16.70
     - 14.52
     - 20.26
     - 12.40
     - 11.10
     - 17.12
   * - DC gain (dB)
     - 77.1
     - 73.8
     - 79.0
     - 76.3
     - 75.3
     - 77.3
   * - phase margin (deg)
     - 83.0
     - 82.4
     - 83.1
     - 86.2
     - 85.7
     - 86.3
   * - swing (Vpp)
     - 4.46
     - 3.33
     - 5.35
     - 4.23
     - 3.11
     - 4.92
   * - noise at 100 kHz (nV/rtHz)
     - 19.6
     - 22.6
     - 17.1
     - 18.2
     - 22.7
     - 13.7
   * - supply current (uA)
     - 58.43
     - 63.09
     - 59.52
     - 38.72
     - 46.56
     - 43.91
   * - replica error (mV)
     - -0.35
     - -0.75
     - -0.24
     - -0.19
     - -0.19
     - -0.20
   * - switch injection (mV)
     - 2.12
     - 1.69
     - 2.65
     - 1.60
     - 1.21
     - 2.02
   * - slowest bias line, vbias (us)
     - 0.59
     - 0.59
     - 0.56
     - 0.63
     - 0.60
     - 0.55

.. list-table:: Sizes of the written sizing (W in um, fingers, L in um)
   :header-rows: 1

   * - devices
     - SKY130
     - SG13G2
   * - M12, M13
     - 150, 60, 0.5
     - 140, 56, 0.4
   * - M11
     - 60, 24, 1
     - 40, 16, 1.5
   * - M14, M15
     - 15, 6, 1
     - 10, 4, 1.5
   * - M16, M17
     - 17.5, 7, 1
     - 5, 2, 0.4
   * - M18, M19
     - 10, 5, 1.5
     - 6, 3, 0.75
   * - M20, M21
     - 24, 12, 3
     - 16, 8, 3
   * - MR20
     - 8, 4, 3
     - 8, 4, 3
   * - MB1, MB2
     - 2.5 and 10, 1 and 4, 1
     - 2.5 and 10, 1 and 4, 1.5
   * - RB, RBN, RBP (kohm at tt)
     - 88.0, 304, 235
     - 158, 410, 376
   * - Cc, Cs (fF)
     - 400, 200
     - 400, 200
   * - strip (um)
     - 100
     - 100

The noise row is what sets the current. The sinks' flicker leads on both kits, so the noise sizing takes them to L = 3 um in a strip of 100 um, and gm12 then has to reach about 240 uS (SKY130) and 180 uS (SG13G2) at slow_hot, which raises the unity-gain frequency well above its row. The binding rows alone need 24.1 and 26.7 uA, near the mark of 20 uA for this core with its bias, replica and start-up. In both sizings the finger quantisation of the mirrors on ``vbp`` keeps the output branches above the 0.3 of the tail that the description asks for.

Rows of the strip
-----------------

The sizer plans every matched row through the row plan of the layout on both kits (R19 of doc/design_review.rst), so every sizing it writes can be drawn. Each matched device gets whole units of two fingers that share a drain, and at most one device of a row may have an odd unit count, which takes the centre. The finger counts are rounded to match:

- M11 to a multiple of 4n, where n is the replica's division, so that MR11 = M11/2n has whole units;
- M14, M15 and the sinks to a multiple of both 4 and 2n, so that their replicas have whole units too;
- the cascodes to a multiple of 4, and the replica pair and the replica cascodes to a multiple of 2.

A row whose buses do not fit over its finger is refused with the row's name, so the design gives the splits. The tail and its replica form ``p_tail``, and the replica cascodes and the replica pair form rows of their own. The sizer also writes the leaf cells of the composed rows, and ``size.txt`` lists every row with its height. A sizes file with two odd unit counts in a row is refused (test size-5.4).

The start-up injector of the two-threshold stack had a length of its own, which the sizer lengthened where the injector carried too much at half the loop's current (0.51 of the core current at fast_cold on SG13G2 at the shortest length, against the 0.1 of the budget). Since the crossings change the injector is turned off by the comparator instead, and the sizer takes the longest length, with the fewest fingers, that gives the kick on the ``en`` edge at every corner: 4 um and one finger on both kits.

The rounding moved both sizings. Figures are from ``bin/bowstrip size`` at 3842609, before the change, and at 334c54d, each as tt / slow_hot / fast_cold.

.. list-table::
   :header-rows: 1

   * - figure
     - SKY130 at 3842609
     - SKY130 at 334c54d
     - SG13G2 at 3842609
     - SG13G2 at 334c54d
   * - supply current (uA)
     - 58.48 / 62.90 / 60.01
     - 46.42 / 47.81 / 50.04
     - 36.61 / 45.16 / 40.62
     - 49.98 / 61.02 / 56.01
   * - tail current (uA)
     - 31.80 / 33.86 / 33.00
     - 20.23 / 20.71 / 21.99
     - 15.63 / 19.20 / 17.41
     - 23.73 / 28.90 / 26.66
   * - bias core (uA)
     - 1.205 / 1.302 / 1.218
     - 0.569 / 0.590 / 0.603
     - 1.620 / 2.144 / 1.679
     - 1.212 / 1.598 / 1.257
   * - gm12 (uS)
     - 274.4 / 237.9 / 334.9
     - 180.7 / 149.4 / 231.4
     - 175.7 / 160.3 / 239.5
     - 251.0 / 229.1 / 337.1
   * - GBW (MHz)
     - 16.69 / 14.46 / 20.37
     - 11.01 / 9.10 / 14.11
     - 10.72 / 9.78 / 14.62
     - 15.31 / 13.97 / 20.56
   * - DC gain (dB)
     - 77.2 / 74.0 / 79.4
     - 76.0 / 72.4 / 78.8
     - 78.6 / 77.6 / 79.7
     - 75.5 / 74.7 / 76.2
   * - phase margin (deg)
     - 82.8 / 82.3 / 83.0
     - 83.9 / 83.4 / 84.2
     - 85.5 / 85.2 / 85.2
     - 86.0 / 85.6 / 86.0
   * - swing (Vpp)
     - 4.44 / 3.32 / 5.33
     - 4.37 / 3.35 / 5.17
     - 4.19 / 3.02 / 4.93
     - 4.23 / 3.08 / 4.95
   * - noise (nV/rtHz)
     - 19.6 / 22.7 / 17.0
     - 18.9 / 22.6 / 16.1
     - 18.4 / 22.7 / 13.8
     - 18.5 / 22.7 / 14.1

On SKY130 the search now ends at a replica division of 1, with L = 1.5 um mirrors, sinks of 4 fingers at L = 4 um and a bias core of 0.57 uA, whose resistors are 125, 490 and 315 um long. On SG13G2 the sinks are 8 fingers at L = 2 um and the mirrors 2 um long. The ac, noise and wake benches meet every binding row and the noise row on the schematic with these sizes (signoff run at 334c54d, signoff/pending).

Corners and crossings
---------------------

The sizer holds every binding row, the noise row and the wake-up budgets at seven corners: tt, slow_hot and fast_cold of the specification and the crossings slow_cold, fast_hot, slow_fast_passives and fast_slow_passives (doc/fdfc_ota.rst, Crossings). The passive crossings share the transistor tables of slow_hot and fast_cold. ``bowstrip predict``, ``size.txt`` and ``bench_params.spice`` give every figure and the supply current at all seven, and each row in ``size.txt`` names its worst corner among them.

A candidate is analysed at the three corners of the specification first, and at the crossings only once it meets every binding row there, so that the many candidates of a search that fail a row at the first three do not pay for seven. The gain and noise steps that are tried ahead of each pass take only the core, the cascode bias and the branches at one or two corners.

The crossings with fast passives carry the most current. At fast_hot the constant-gm loop on SKY130 carries 1.6 times its current at tt, so the supply row's need of 109.1 uA binds there. The noise search on SKY130 then stops short of the noise row: it came closest at 25.0 nV/rtHz at slow_hot for 90.3 uA at fast_hot (25.6 nV/rtHz for 91.5 uA before the swing was held at its 60 dB edge, see Swing), and longer sinks no longer fit the strip at that current while sinks deeper in strong inversion fail the swing at fast_hot. That sizing, which meets every binding row, is written. SG13G2 meets the noise row.

Predicted supply current of the written sizing (``size.txt``), with three corners (commit 334c54d) and with seven (commit f0e9fc5):

.. list-table::
   :header-rows: 1

   * - kit
     - tt
     - slow_hot
     - fast_cold
     - highest crossing
   * - SKY130, three corners
     - 46.42
     - 47.81
     - 50.04
     - not sized
   * - SKY130, seven corners
     - 57.81
     - 58.56
     - 61.84
     - 91.53 at fast_hot
   * - SG13G2, three corners
     - 49.98
     - 61.02
     - 56.01
     - not sized
   * - SG13G2, seven corners
     - 63.84
     - 65.87
     - 69.12
     - 87.78 at slow_fast_passives

The SG13G2 figures with seven corners come with rppd in place of rhigh (doc/fdfc_ota.rst, Crossings). With rhigh no sizing met the seven corners.

Swing
-----

The sizer takes the swing where the differential gain at 1 Hz, computed from the tables, falls to 60 dB as the differential output vd is forced outward from zero, as the swing bench does (doc/fdfc_ota.rst, Swing). The two halves are alike, so the edge is found for vd > 0 alone, with outp at VCM + vd/2 and outn at VCM - vd/2, and the swing is twice the edge.

- The source stack on outp is squeezed. M14 and M16 keep their gates on vbp and vbpc, and the source node is where both carry the same current, so the stack's current falls once M16 leaves saturation.
- The sink stack on outn is squeezed. By the current law at outn it carries what M15 and M17 give, plus the clocked load's current (VCM - outn) f Cs, and its fold node is where M19's gate sits at vbnc.
- The stacks that the forced output eases keep the nodes of vd = 0, with the cascode read at its new VDS. Against a full solve this moved the edge by under 1 mV on both kits at half the look-ups.
- The sinks share ``cmfb``. It is set where M20 and M21, each at its own fold voltage, carry both sink stacks and the tail, and each pair half takes what is left on its side.

Each side then has an output resistance R = Rup || Rdown || 1/(f Cs), with Rup and Rdown from the cascode relation of Figure 4-2b, and the cascode M18 passes the share (gm + gmb + gds)/(gm + gmb + gds + gds20 + gds12) of the fold node's current to the output. The common-mode loop holds outp + outn still, so ``cmfb`` takes the part of the pair's current that would move both outputs together. With equal gm and shares the gain is gm12 times 2 Rp Rn / (Rp + Rn), the harmonic mean, and at the edge the squeezed side's resistance sets it. The edge is bracketed from half the knee, the older estimate 4 min(out_high - VCM, VCM - out_low) where the cascodes reach VDSAT, and found by regula falsi on the gain in dB to 5 mV, then interpolated in dB. A device that would sit below 0.1 V of VDS, the lowest swept value, counts as past the edge.

The sizer holds 3.0 Vpp, the row's 2.8 Vpp with the margin of 0.2 Vpp, at all seven corners. A short swing is mended by a lower VDSAT for the source and cascode of the side whose squeezed stack conducts more at the edge; on both kits that is the sink side. Against the swing bench the prediction is within 0.1 to 2.1 % at every corner and crossing of both kits (doc/fdfc_ota.rst, Swing).

On SKY130 the swing now binds at fast_hot, where the constant-gm bias carries 1.6 times the current of tt at the lowest supply. The knee read 3.07 Vpp there for a block that reached 2.755 Vpp. Holding the real edge costs the binding rows 14.4 uA more; with the noise row the written sizing carries a little less than before:

.. list-table::
   :header-rows: 1

   * - kit, sizing
     - binding rows alone, highest corner
     - written, tt / slow_hot / fast_cold
     - written, highest crossing
     - least swing, predicted
   * - SKY130, knee (08c32e4)
     - 45.95 uA at fast_hot
     - 57.81 / 58.56 / 61.84 uA
     - 91.53 uA at fast_hot
     - 3.06 Vpp (knee) at slow_fast_passives
   * - SKY130, 60 dB edge (461c938)
     - 60.34 uA at fast_hot
     - 55.99 / 60.37 / 57.22 uA
     - 90.27 uA at fast_hot
     - 3.097 Vpp at fast_hot
   * - SG13G2, knee (08c32e4)
     - 48.32 uA at slow_fast_passives
     - 63.84 / 65.87 / 69.12 uA
     - 87.78 uA at slow_fast_passives
     - 3.08 Vpp (knee) at slow_fast_passives
   * - SG13G2, 60 dB edge (461c938)
     - 48.32 uA at slow_fast_passives
     - 62.76 / 64.64 / 68.17 uA
     - 86.92 uA at slow_fast_passives
     - 3.136 Vpp at slow_fast_passives

Figures from ``size.txt`` of each sizing. The noise search on SKY130 still stops short of the noise row, now at 25.0 nV/rtHz at slow_hot (25.6 before), and the noise bench reads 25.2 nV/rtHz there (signoff/pending).

Prediction check
----------------

``bin/bowstrip check --kit KIT`` holds the sizer to ngspice in three stages and stops at the first that fails. Every run has its own folder and one ngspice thread, and the runs of a stage go in parallel.

- The table stage runs three fingers of each device type at three bias points a corner (``check_points`` in the kit descriptor), with a fresh ``.op`` and one ``.noise`` point at 100 kHz, and compares all twelve columns the sizer reads within 20 %. Each point lies between swept values on all four axes. At these points a swap of any two columns moves at least one compared value by 45.5 % on SKY130 (cgg against cgs of the nfet at slow_hot) and 53.1 % on SG13G2, more than twice the bound (tests check-8.1).
- The device stage predicts every device from the sizes file and compares ID and gm within 20 % and VGS within 25 mV with the ``.op`` of the ac bench on the netlist in the build folder. Devices of class dummy, startup and timer must carry less than 1 % of the predicted tail current.
- The figure stage compares gm12 with the ``.op``, GBW with the unity-gain frequency of the ac bench and the noise with the noise bench, within 20 %, the two gains within 6 dB, and the swing with the swing bench within 25 %.

The check of both kits in CI on a fresh clone of main at c67211d (empty HOME, LANG unset) passed every stage. Its largest errors are below, the table error first without the noise columns and then of the noise columns. Errors are the prediction less the simulation, relative to the simulation.

.. list-table::
   :header-rows: 1

   * - kit, corner
     - tables
     - tables, noise
     - devices, ID and gm
     - devices, VGS
     - gm12
     - GBW
     - noise
     - gain dB, predicted / simulated
   * - SKY130 tt
     - -2.2 % (pfet gds/ID)
     - +1.6 % (nfet sfl)
     - -0.3 % (M12 gm)
     - +0.6 mV (MR16)
     - -0.3 %
     - +6.6 %
     - +0.5 %
     - 77.22 / 76.24
   * - SKY130 slow_hot
     - +1.7 % (nfet gds/ID)
     - +0.9 % (nfet sfl)
     - -0.2 % (MR14 gm)
     - +0.3 mV (M11)
     - -0.2 %
     - +8.6 %
     - -1.0 %
     - 73.98 / 73.30
   * - SKY130 fast_cold
     - +2.2 % (pfet ID/W)
     - +2.4 % (nfet sfl)
     - +0.3 % (MB1 ID)
     - +0.9 mV (M16)
     - +0.2 %
     - +5.7 %
     - -1.3 %
     - 79.39 / 78.92
   * - SG13G2 tt
     - +1.6 % (pfet ID/W)
     - +2.7 % (pfet sfl)
     - -0.4 % (M12 gm)
     - +0.3 mV (MB3)
     - -0.4 %
     - +1.8 %
     - -0.1 %
     - 76.62 / 76.46
   * - SG13G2 slow_hot
     - +1.7 % (pfet gds/ID)
     - +1.8 % (pfet sfl)
     - -0.2 % (MR12 gm)
     - -0.2 mV (M20)
     - -0.2 %
     - +2.9 %
     - -0.2 %
     - 75.49 / 75.34
   * - SG13G2 fast_cold
     - +2.3 % (pfet ID/W)
     - +4.0 % (pfet sfl)
     - -1.0 % (MR12 gm)
     - -1.2 mV (M16)
     - -0.9 %
     - -0.8 %
     - 0.0 %
     - 77.63 / 77.46

The start-up devices MS1 to MS4 and MG1 carried at most 2.5e-4 % of the tail (MS3, SG13G2, slow_hot). The sizer's GBW reads high on SKY130 by 5.7 to 8.6 %, within the bound.

Before the look-up between grid points was repaired (doc/tables.rst), the same check at 8d626b1, with its points on the swept L and VSB, passed as well, with larger errors: 18.6 % on the SKY130 pfet's flicker density and 18.3 % on the SG13G2 nfet's at fast_cold, 14.8 % on gm of MB8 and 14.6 mV on VGS of MB8 on SG13G2, 11.4 mV on VGS of M18 on SKY130, and 9.5 % on the SKY130 GBW at slow_hot. The flicker density then read linearly between two swept VGS values, where it grows nearly exponentially; it is now blended in log space.

The whole table, 468 rows a kit, is printed by CI and written to ``build/KIT/check/check.txt``.

Check time
~~~~~~~~~~

In the CI run at c67211d both kits were checked at once with four ngspice runs each on the 8-core machine. The SKY130 check took 4.3 s. Its 12 runs took 8.6 s of ngspice in all, of which about 2.9 s was model loading and 5.7 s simulation. The SG13G2 check took 7.6 s, with 20.9 s of ngspice, about 2.5 s of loading and 18.4 s of simulation. Model loading is measured by one deck a corner that holds the models and one finger of each type and nothing else, and it is counted once for every other run at that corner. The model decks alone took 0.2 to 0.25 s a run, so simulation takes most of the time.

Run time
--------

With the tables built and their caches written, ``bin/bowstrip size`` took 5.26 s on SKY130 and 4.47 s on SG13G2, and ``bin/bowstrip predict`` 0.39 s and 0.45 s, at commit f13bc32 on this 8-core machine with a load average of 1.0 (times printed in ``size.txt`` and ``predict.txt``). The goal of under 1 s is met by ``predict`` and missed by ``size``. With the look-up between grid points, which reads every neighbouring row at its own threshold and searches ID/W to the exact VGS, the CI run at c67211d took 15.9 s and 12.8 s to size and 0.86 s and 0.75 s to predict, in the same order of kits; nearly all of the sizing time is spent in look-ups by ID/W. Each pass analyses three corners in about 13 ms each, but the sizer runs nine binding searches of about eight passes and two noise searches of up to forty, and tries several steps ahead at one corner before each gain or noise step.


With the four crossings as corners, the sizer at three corners (commit daa2763) and at seven (commit f0e9fc5) were timed three times each, the two alternating on the 8-core machine with no other load, with the same tables: SKY130 took 27.95, 27.11 and 24.25 s with three corners and 26.68, 25.91 and 25.87 s with seven, SG13G2 17.60, 18.32 and 17.30 s against 18.24, 17.37 and 16.64 s. The first version with seven corners took 35.1 and 24.0 s against 26.2 and 18.6 s. A profile of that version showed the time in the look-ups by ID/W, which were a third of the calls and most of the time, and in the extra corners, which every candidate paid. Five changes brought it back:

- A candidate is analysed at the crossings only once it meets every binding row at the three corners of the specification.
- A diode-connected device stops its passes once VGS moves by less than 10 uV.
- The root search on VGS stops at 1e-9 of log ID/W, not 1e-12.
- The search by ID/W starts from the grid index where the heaviest grid corner reaches the target, and confirms a bracket with two reads before it searches the whole VGS axis.
- The trial steps for the gain take the base figures from the last analysis, synthesise each candidate once, and the start-up walk ends past half the loop's current once the injector is off.

The last change left the written sizes of both kits the same, file for file. The second and third moved the end point of the SKY130 noise search: it came to 23.7 nV/rtHz after the second and to 25.6 nV/rtHz after the third (see Corners and crossings above), because the search is sensitive to small changes in the figures near the strip's limit.

The swing at the 60 dB edge costs each analysis five to nine gain evaluations at every corner, each with the stack solves and the look-ups by ID/W that they need. In CI on a clean clone the sizer took 25.96 s on SKY130 and 16.91 s on SG13G2 at 11ffff4, before it, and 53.71 s and 37.45 s at 77ad51a and 53.58 s and 32.38 s at 461c938, with it. Three things keep it there:

- The eased stacks keep their nodes (see Swing). With all four stacks solved the sizer took 60.4 s and 30.9 s on this machine, and 50.9 s and 28.3 s with the eased ones, one run each.
- The trial steps for the gain take no swing, and the edge is bracketed from half the knee, where it lies on both kits.
- Candidates of a search that share the main branches share their swing: the answer is kept by corner, nodes and the sizes of M12 to M20. In a profile of the SKY130 sizing this cut the gain evaluations from 5540 to 3755.

Tests
-----

``tests/size.test`` holds the relations against hand calculations (the R7 gain of 9,340, the cascode resistance, GBW, noise, phase margin, the knee and the clocked load of Cs), the release order of the bias lines and the releases before the timer is sized, and ``tests/swing.test`` the swing's gain of two sides, its squeezed side and its root search, the bias core on a square-law table against the constant-gm formula, the worst-corner picks and the best figure over passes with unequal values in both orders, margins just met and just missed, the errors of an unknown kit, a garbled design, a missing role, a garbled or missing specification, 500 MHz of unity-gain frequency and a garbled sizes file, look-ups by ID/W, and the finger and strip limits of the written sizes on both kits. ``tests/bias_op.test`` compares the bias core with a second simulation in ngspice (doc/bias_op.rst). ``tests/check.test`` holds the prediction check to its bounds just inside and just outside, in both orders of unequal values, with a device or figure missing from the output, a garbled log line, M12 predicted at half its fingers (which fails the device stage on VGS by 39.4 mV at c67211d while its gm stays within 20 %), a dummy at leakage, a small table with cgs and cgd swapped, and hand calculations of each kind of compared figure.
