Design review
=============

The plan of the OTA was read twice before design work. The first reading gave findings R1 to R9, each taken into the plan. The second gave three cases against the common-mode loop and its benches (S1 to S3), which are worked through by hand below and taken into the design notes (fdfc_ota.rst). R10 was found after the first landing, from a reference core on SKY130. After the first landing the plan was also read once more, by one reader who looked for faults between the parts, and this reading gave R11 to R15. A wake-up run at the three corners on a reference block outside the project gave R16 to R18. A reading of the plan with the layout, wake-up and post-layout work, against the project at commit f87b890, gave R19 to R23. A reading of the crossings, swing, offset and top-cell plan after the wake-up landed, with schematic runs of the crossings at 3842609, gave R24 to R29. Findings R10 to R29 are taken into the plan. The first two readings were not simulated. The figures of R10 and R16 to R18 come from the reference runs, and those of R19 to R23 from the reading against f87b890, not from a run recorded in this project. The last column names what shows the fault and the fix, and says "not built yet" where that test comes with a later part.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A bias cell with triode-MOS resistors moves the current by about 2.8 times between slow_hot and fast_cold. Sized at tt, the unity-gain frequency falls to about 4.1 MHz at slow_hot. Sized at slow_hot, the supply reaches about 142 uA at fast_cold.
     - serious
     - Constant-gm bias core with a kit poly resistor. The sizer solves the bias cell at every corner, sizes gm12 at the lowest-gm corner and checks the supply at the highest-current corner.
     - ``bowstrip size`` solves the bias core at every corner with that corner's resistor value. In the written sizings the tail moves by 7 % on SKY130 and 20 % on SG13G2 between corners (doc/sizing.rst, commit f13bc32), against 2.8 times for the triode bias. gm12 is sized at slow_hot, its lowest corner, and the supply current is checked at its highest. Test size-2.1 holds the core on a square-law table within 10 % of the constant-gm formula, and ``tclsh benches/bias_op.tcl KIT`` holds it within 1 % of ngspice at every corner on both kits (doc/bias_op.rst; tests bias_op-1.sky130 and bias_op-1.sg13g2 at tt). Not built yet: ``bowstrip check`` at the three corners, the ac bench at slow_hot, the wake bench at every corner and at the fast-and-hot crossing.
   * - R2
     - With ``en`` low the bias loop rests at zero current, and leakage alone takes milliseconds to start it. The timer never fires, the precharge holds the outputs at VCMREF, and the wake bench passes on a dead block.
     - serious
     - Start-up branch that injects at least 2 uA on the ``en`` edge and turns off once the loop carries half its current. The wake bench voids a run whose final tail current is more than 10 % from its ``.op`` value.
     - The start-up stack (MS3 and MS1 from vbp into vbn, gate on vbnc) is on whenever the loop sits at zero current. An ``.op`` with ``en`` high from the zero state ends within 10 % of the sized supply at every corner on both kits (test wake-3.1); the same ``.op`` without the injector also ends at the sized current, a listed miss in signoff/pending (wake-3.2). The wake bench voids a run whose supply lies outside 0.5 to 1.5 times the sizer's prediction (R11, test wake-1.11). The fault no_startup_kick is a ``[[fault]]`` on both kits; with it the SKY130 wake run at tt draws 0.003 uA and is void (a run outside signoff at 81ce552). Not run yet: the slow-and-cold 3.0 V crossing.
   * - R3
     - The precharge itself holds the common mode inside 10 mV, and a 100 us run ends with 37 % of the release error left, so a late release or an unsettled loop reads as a few microseconds.
     - serious
     - cm_settle_us is the later of the ``ready`` edge and the common-mode settling. The run lasts at least 12 clock periods and is void when the last two period means differ by more than 1 mV or the 1 V differential target is missed. The release error is budgeted at 5 mV.
     - The wake bench measures cm_settle_us as the later of ``ready`` and the settling, over 12 periods, with the void rules of S2 (tests wake-1.1 to wake-1.13). The fault slow_timer is a ``[[fault]]`` on both kits; with it the SKY130 wake run at tt releases at 11.69 us and reads 11.69 us (a run outside signoff at 81ce552). The injected-charge cases of R23 run as tests wake-4.1.sky130 and wake-4.1.sg13g2 at tt: 1.5 x 10 mV x (Cc1 + Cc2) onto ``cmfb`` 2 us after the edge reads 14.52 us on SKY130 and 14.58 us on SG13G2, and 0.5 x reads 1.33 us and 1.19 us, the same as without the charge (tests at 202d9f4).
   * - R4
     - Predicted gm is gm/ID times ID by construction, so a swap of table columns either stops the sizer before any prediction or moves gm12 by less than 20 %.
     - serious
     - The prediction check first compares each table with a fresh single-device ``.op``, then every device's ID and gm, then gm12, GBW and noise. An out-of-range look-up fails the check with its own message.
     - The tables are now compared with a second simulation at four bias points a kit on both kits. Tests tables-2.sky130 and tables-2.sg13g2 hold ID/W and gm/ID within 2 %, and gds/ID, gmb/ID, the four capacitances and both noise densities within 5 %. Test tables-2.3 shows that a factor of 2 in ID/W and a swap of gm and gds fall outside those bounds. ``bowstrip check`` holds every table to a fresh ``.op`` and ``.noise`` of three fingers at three bias points a device and corner before it compares any device or figure, and an out-of-range look-up fails it with its own message. At those points a swap of any two of the twelve columns moves at least one compared value by 45.5 % or more on SKY130 and 53.1 % or more on SG13G2, twice the 20 % bound (tests check-8.1.sky130 and check-8.1.sg13g2, CI run at c67211d, with every point between swept values on all four axes). The fault swapped_columns swaps the gm/ID and gmb/ID columns in the table writer, and ``signoff run`` in that CI run shows it caught by the table stage on both kits (gm/ID of the nfet at tt reads 8.30 against 27.6 on SKY130 and 7.44 against 18.1 on SG13G2). The R4 case, tests/cases/sizes_m12_half.tcl, halves M12 in the prediction and fails the device stage on VGS (test check-5.1, see R14).
   * - R5
     - An output range of 0.8 V to 2.2 V gives exactly 2.8 Vpp, and the servo held the common mode at VCMREF while the real loop sits a few millivolts off, so the swing in use is below the row.
     - serious
     - The servo obeys the loop's DC law with ``vbias`` labelled in the top cell. The swing budget is 3.0 Vpp at slow_hot, and the 60 dB edges are interpolated.
     - The sizer takes the swing at the 60 dB edge of the gain computed from the tables and holds it to 3.0 Vpp at all seven corners (R25). The swing bench, with the servo of the ac bench and the clocked load, interpolates both edges in dB, and the row ``swing`` runs it at the three corners in ``signoff run`` on both kits: the least is 3.375 Vpp on SKY130 and 3.419 Vpp on SG13G2, both at slow_hot, and 4.392 and 4.359 Vpp at the slow-and-cold 3.0 V crossing (``make crossings``), all on the schematic of 461c938 (doc/fdfc_ota.rst, Swing). The ac and noise benches drive ``cmfb`` through 1 GH from a servo with that law, ``vbias`` probed in the top cell; test bench-2.5 reverses its sign in a patched copy, and the gain at 1 Hz on SKY130 at tt falls from 75.9 to -14.5 dB with the common mode 1.62 V off (doc/fdfc_ota.rst, commit 134ea02). Not run yet: the swing after extraction.
   * - R6
     - The input pair sets a strip of about 50 um, while the sinks need only a few micrometres of gate. Filling the strip needs fingers below the kit minimum, and halving the tail leaves its row short.
     - moderate
     - Rows may end short, centred and padded with tied-off dummies. The sizer may lengthen L within the swept range, and the tables are swept at the finger widths the layout uses. The halved_tail patch turns fingers into dummies and rebuilds.
     - Unit tests row-1.1 to row-1.7, row-3.1 to row-3.3 and row-4.3 to row-4.6 (centring, padding with empty space, strip and finger limits). Since R21 a row keeps one dummy at each end of each island and is padded with empty space; every row of the SKY130 strip is drawn that way and is clean in DRC, LVS and extraction (signoff run at 334c54d). The tables are swept at the finger widths of the layout, 2 um for the nfet and 2.5 um for the pfet on both kits, with one finger a device, because the narrow-width effects of both kits move ID/W by several percent between finger widths. On the SKY130 pfet at L = 1 um a single 7.3 um finger carries 31 % less current per um than the table (``tclsh benches/table_check.tcl sky130 7.3``). The sizer fits every row of the row cell into the strip and gives no finger below the kit minimum on either kit (tests size-5.sky130 and size-5.sg13g2), and the pair fills its row. The noise sizing widens the strip to 100 um on both kits. ota_pair and ota_sinks are drawn from the sizer's sizes file and pass DRC and LVS in ``signoff run``. Not built yet: fault halved_tail.
   * - R7
     - Equation 4.1 of An Integrated Circuit Biosensor for Hyperthermia Cancer Treatment (Section 4.3.1) as printed multiplies Rup by Rdown, which reads 253 dB where the gain is 79 dB.
     - moderate
     - Gain is gm12 times Rup in parallel with Rdown (same section, Figure 4-4). The prediction check prints both gains and fails beyond 6 dB.
     - Test size-1.1 gives 9,338 for gm12 of 95 uS, Rdown of 140 Mohm and Rup of 330 Mohm, and size-1.2 the cascode resistance of Figure 4-2b. The figure stage of ``bowstrip check`` prints the predicted and simulated gain at every corner and fails beyond 6 dB (tests check-1.10 to check-1.13 for the bound, check-9.1 for a hand calculation). The largest difference is given in doc/sizing.rst.
   * - R8
     - At 125 C the thermal noise alone reaches 25.3 nV/rtHz, the nfet_g5v0d10v5 flicker adds about 80 nV/rtHz for small loads, and such loads give about 5.6 mV of offset sigma. A fully-on nfet_g5v0d10v5 switch reads low in ``.noise``.
     - moderate
     - Noise budget at 125 C with the kit's flicker parameters. Load area and L follow the noise and offset rows, and the ``cmfb`` capacitance goes into the CMFB and wake-up budgets. Small-signal benches hold both phases low, and the table writer flags negative noise.
     - The sweep flags points where a noise generator of the kit's model is negative, and the look-up refuses them (tests sweep-3.2, sweep-3.3 and table-4.15 to table-4.18). On SKY130 the nfet_g5v0d10v5 at fast_cold has 130 such points, all at VDS of 0.3 V or less with VGS of 2 V or more. SG13G2 has none. The sizer takes the noise at 100 kHz at every corner from the tables' thermal and flicker densities of the pair, the sinks and the output sources (test size-1.4 for the sum). A second sizing adds the noise row and meets it on both kits, 22.6 and 22.7 nV/rtHz at slow_hot, for 63.1 and 46.6 uA against 24.1 and 26.7 uA for the binding rows alone (doc/sizing.rst, commit f13bc32). The noise bench holds both phases low and reads 22.88 nV/rtHz on SKY130 and 22.75 nV/rtHz on SG13G2 at slow_hot on the schematic, within 2 % of the sizer (``signoff run``, commit 134ea02). Not built yet: the noise stage of the prediction check at slow_hot, the noise after extraction and the 40-sample offset run at every corner.
   * - R9
     - The two fault rebuilds and the long wake transient take the sign-off stage to 25 to 30 minutes a kit, above its 20-minute budget.
     - moderate
     - 30 minutes a kit, the two kits in parallel, stage times printed by CI, short forms of the benches that drop no corner, sample or row.
     - ``.ci/run`` prints the time of each stage. Not built yet: the stage times of the first run that signs off a whole block, with the 2-core projection.
   * - R10
     - The plan had the halved_tail fault caught by the unity-gain row. In a reference core on SKY130 sized for the noise stretch (gm12 of 125 uS, 9.39 MHz at tt, servo CMFB, bias held at its nominal currents), halving M11 takes the unity-gain frequency only to 5.28 MHz, above the 5 MHz row, and the swing loses about 60 mV of its 3.3 Vpp. In a sizing for the binding rows alone (5.69 MHz) the same fault reads 3.10 MHz and is caught. The fault is thus caught only when the design sits near its limit, and a design may not be weakened to keep it there.
     - serious
     - The halved tail also breaks the complementary biasing. The sinks carry a quarter of the tail less than the replica assumes, so the output common mode settles I_tail/(4 gm20) from VCMREF, at -42 mV and -57 mV in the two sizings against +1.2 to +1.8 mV without the fault. A wake run whose last-period mean lies more than 5 mV from VCMREF is void (case S2 below), so the fault's entry names spec:cm_settling, and unity_gain_freq only where that row fails as well. The small-signal benches print the output common-mode error as a figure.
     - The ac and noise benches print the output common-mode error as ``cm_error_mv``: -0.20 to -0.72 mV on SKY130 and -0.17 to -0.18 mV on SG13G2 over the three corners on the schematic (doc/fdfc_ota.rst, commit 134ea02). The halved_tail fault (``tests/faults/halved_tail.patch``: the sizes file gives half of M11's fingers as tied-off dummies, which ``bowstrip netlist`` writes with drain, gate and source on VDD, tests netlist-3.15 to netlist-3.17) has ``fails = "spec:cm_settling"`` on both kits, and both catch it (signoff run at 202d9f4). With it the wake runs are void, with the common mode at -53.7, -69.4 and -42.6 mV on SKY130 (tt, slow_hot, fast_cold) and -54.5, -73.0 and -48.9 mV on SG13G2. Without it the figures are -1.17 to +0.47 mV and -1.33 to -0.22 mV. The ac bench under the fault, run outside signoff on a patched copy of 202d9f4, still meets unity_gain_freq: 8.53, 6.98 and 10.62 MHz on SKY130 against 15.6, 13.3 and 19.3 without it, and 5.70, 5.00 and 8.19 MHz on SG13G2 against 12.2, 10.8 and 17.1. So the fault has no second entry.
   * - R11
     - The wake deck takes its ``.op`` at t = 0 with ``en`` low, where M11 carries picoamps. A final tail current of 10 uA is then 10^4 times off, and every run on a correct design is void. A second ``.op`` with ``en`` high leaves ``cmfb`` without a DC path, and the extracted netlist has no M11 to probe.
     - serious
     - The run is void when the supply current over the last period lies outside 0.5 to 1.5 times the supply current the sizer predicts at that corner. The netlist writer hands that prediction to the bench in a parameter file.
     - ``bowstrip netlist`` writes the sizer's supply current at each corner into ``bench_params.spice`` as ``idd_CORNER``, and ``bowstrip measure-wake`` voids a run outside 0.5 to 1.5 times it (test wake-1.11 at 0.49, 0.51, 1.49 and 1.51 times). On the schematic the wake bench reads 0.99 to 1.01 times the prediction at every corner on both kits (doc/fdfc_ota.rst, 81ce552). Not run yet: the extracted netlist.
   * - R12
     - A tied-off dummy is predicted at 0 A and reads about 1e-13 A. The timer's current copy reads picoamps in ``.op`` because its capacitor node sits at VDD, and the start-up injector is off. Each of these gives an error of 100 % or more, so a check that passed turns red when the wake-up circuits land, with no fault in the design.
     - serious
     - The sizes file gives each device a class. Devices that conduct in saturation are held to 20 % on ID and gm, and dummies, start-up devices and timer devices are held below 1 % of the tail current. The bench prints ID, gm and VGS of every device it compares.
     - The sizes file gives every device its class: saturation, startup, switch, resistor or capacitor, and the row cell adds the dummies. ``bowstrip netlist`` writes the ngspice lines that print ID, gm, VGS, VDS and VSB of every device of class saturation, dummy, startup and timer, which the ac bench takes at its marker line in the check (tests netlist-2.1 to netlist-2.3); test bench-2.2 compares M12's at tt with a single-device ``.op`` on both kits, within 0.01 %. The device stage of ``bowstrip check`` holds devices of class saturation to 20 % on ID and gm and 25 mV on VGS, and the dummy, startup and timer classes below 1 % of the predicted tail current. On today's netlist the start-up devices MS1 to MS4 and MG1 read at most 2.2e-4 % of the tail. A dummy in a sizes file passes at 2 pA (tests check-6.1 and check-6.2), and the bound is tested at 0.99 % and 1.01 % of the tail in both signs (check-1.14 to check-1.17). With the wake-up row the device stage also holds the timer's MT1 and MT2 and the start-up devices MS1, MS2, MS3, MG1 and MG2 below 1 % of the tail, and both kits pass (``bowstrip check`` at 81ce552).
   * - R13
     - The servo runs read +1.2 to +1.8 mV, but the real loop adds switch injection and a replica error that moves with the tail's source-drain voltage. That voltage is 0.8 V at slow_hot and 1.4 V at fast_cold, which gives about 2 mV at a gm20 of 75 uS. With Cs of about 67 fF, one minimum 5 V switch injects about 0.45 fC, which is about 7 mV on its own.
     - moderate
     - The 5 mV rule stays. Cc and Cs are sized against switch injection and the replica error, the replica also copies the tail's source-drain voltage, and the load of Cc and Cs is carried in the output capacitance. The wake bench prints the common-mode error at every corner.
     - The sizer holds switch injection (half the channel charge of a minimum NMOS switch over Cs) and the replica error within 4 mV at every corner. With Cs of 200 fF and Cc of 400 fF the sum is 2.89 mV on SKY130 and 2.21 mV on SG13G2 at fast_cold, and the replica copies the tail's source-drain voltage through MR12 (doc/sizing.rst, commit f13bc32). Not built yet: the common-mode error of the wake bench at every corner.
   * - R14
     - For M12, M13 and M16 to M21 the current is set by the tail, the sources and KCL, so halving a width leaves ID unchanged and moves gm only through gm/ID. At slow_hot the pair is near weak inversion, where gm/ID is flat, so gm12 moves by a few percent and passes the 20 % bound.
     - moderate
     - The device stage also compares VGS with the table's VGS at the predicted current density and fails beyond 25 mV. A width error of 2 moves VGS by about n UT ln 2, which is 46 mV at 125 C.
     - The R4 case, tests/cases/sizes_m12_half.tcl, predicts M12 at half its fingers against the built circuit. Its gm stays within 20 %, and the device stage fails on VGS at tt, 0.894 V predicted against 0.854 V simulated (+39.4 mV, test check-5.1, run at c67211d). The build's own sizes pass the device and figure stages on the same runs (check-5.2). The 25 mV bound is tested at 24.9 and 25.1 mV in both signs (check-1.5 to check-1.9).
   * - R15
     - A swap of cgs and cgd changes no compared column, no device current and no compared figure, while the folding-node capacitance and the phase margin that the sizer computes come out optimistic.
     - moderate
     - The table stage compares every column the sizer reads, including the capacitances, VTH, VDSAT and the noise densities, from the same single-device ``.op`` and one ``.noise`` point.
     - The table stage compares all twelve columns the sizer reads (ID/W, gm/ID, gds/ID, gmb/ID, cgg, cgs, cgd, cdd, VTH, VDSAT and both noise densities). A table of 17,496 points cut from the SKY130 nfet table at tt around the check points passes the table stage, and the same table with cgs and cgd swapped fails it (tests check-7.1 and check-7.2).
   * - R16
     - In the reference run the sink bias line is fed by about 0.34 uA into the gates of 32 um sinks, Cc and Cs, and the output-source line by 0.21 uA. Both lines need about 4 us. A release at 4 us left slow_hot settling in 45 us, a release at 3 us or less left every corner at 60 to 320 us, and only a release at 5 us settled at every corner. Since cm_settle_us is the later of ``ready`` and the common-mode settling, that release alone reads 5 us, which is at the limit.
     - serious
     - The sizer computes the settling time of each bias line and holds it to the wake-up budget, which has the bias settled in 1 us and the release by 3 us. The current in the diode branches is raised, or the start-up branch boosts the lines while the timer runs.
     - The sizer computes the settling of each bias line, C V / I on its feed (the injector's current on the ``en`` edge feeds vbp and vbn) plus 3 C/gm of its diode after the line that feeds it, and holds every line within 1 us; the timer releases at 1.2 us at the latest corner. The wake bench prints the release and each line's settling at every corner on both kits: releases from 0.99 to 1.32 us, and ``vbias`` within 5 % in 0.12 to 0.29 us (doc/fdfc_ota.rst, 81ce552). Since 461c938 every line must also settle before the release at its corner, and the latest corner releases at 1.3 us, because at 1.2 us SG13G2 released at slow_fast_passives with vbias 4 mV short and the common mode stood 12 mV off until 45 us (doc/fdfc_ota.rst, Release and the bias lines; tests size-3.12 and size-3.13).
   * - R17
     - In the reference run the bench's feedback asks for 1 V of differential output during precharge. A folding node rises to 2.37 V and falls to 0.31 V at release, which moves charge through the gate-drain capacitance of the sinks onto ``cmfb``. With Cc of 250 fF this moved the common mode by 56 mV. With the precharge alone, settling took 14.3, 5.8 and 75.3 us at tt, slow_hot and fast_cold.
     - serious
     - A switch shorts ``inp`` to ``inn`` during precharge. With it the reference block settled in 0.93, 1.06 and 1.31 us after the outputs reached VCMREF, whether the clocks ran freely or started at release with ph2 first.
     - MP4N shorts ``inp`` to ``inn`` while ``readyb`` is high. The wake bench with the 1 V target prints the input difference at release, 1.2 to 3.5 mV at every corner on both kits (81ce552), and the late-clock bench is the project's row cm_settling_late_clocks.
   * - R18
     - In the reference run the replica's drain sits at VBIAS while the drains of the sinks sit near 0.3 V. This alone leaves +5.5 mV at fast_cold and -3.1 mV at slow_hot. Injection adds 0.3 to 1.2 mV with Cs of 250 fF, and the total at fast_cold was +6.7 mV.
     - moderate
     - The replica includes the cascode, as the plan says, so that its drain sits at the drain voltage of the sinks. Cc adds to the differential output load, and 1 pF took the unity-gain frequency from 5.7 to 3.8 MHz, so the sizer carries Cc and Cs in the output capacitance.
     - The wake bench's last-period common-mode error lies within 5 mV at every corner of both kits, -1.17 to +0.47 mV on SKY130 and -1.33 to -0.22 mV on SG13G2 (signoff sim of the schematic at 202d9f4, doc/fdfc_ota.rst).
   * - R19
     - On SKY130 the sizer writes M14, M15 and MR14 with odd unit counts, M16 and M17 with 7 fingers and M18, M19 and MR18 with 5, and on SG13G2 M18 and M19 with 3, which no row mirrored about its axis can draw. p_sources also needs 2.74 um of source and drain buses over a 2.5 um finger.
     - serious
     - ``bowstrip size`` plans every row through the row plan on both kits. Every matched device gets an even number of two-finger units, only one device of a row (a replica at the centre) may have an odd count, and a row whose buses do not fit over its finger is split.
     - The sizer rounds every matched device to whole units of two fingers (M11 to 4n, M14 and M20 to the least multiple of 4 and 2n, the cascodes to 4, the replicas to 2) and plans every matched row through the row plan on both kits, which also holds the buses to the finger (layout/sg13g2/rules.tcl holds SG13G2's planning values). The design splits what does not fit: the tail with its replica (p_tail), the replica cascodes (p_cascode_replica, n_cascode_replica) and the replica pair (pair_replica) have rows of their own. Tests size-5.4 (a sizes file with two odd unit counts in p_sources, refused), size-7.1 to size-7.8 (patterns in both orders, every written row of both kits planned and mirrored) and row-4.1 to row-4.14 (separate sources). All nine matched rows of SKY130 pass DRC, LVS and extraction (signoff run at 334c54d).
   * - R20
     - The wake bench drove its feedback through voltage-controlled sources, which demand the full 1 V target at the inputs while precharge holds the outputs. The input short inside the block cannot pull two ideal sources together, so the pair stays steered and the overdrive of R17 returns.
     - serious
     - Each input is driven through resistor and capacitor arms from ideal sources, the impedance it sees in use, and the bench prints V(inp) - V(inn) at release.
     - The wake bench drives each input through arms of 10 Mohm and 0.5 pF from ideal sources and prints ``vid_release_mv`` at every corner (doc/fdfc_ota.rst).
   * - R21
     - One 12-period wake transient of the schematic takes 45 to 160 s, and about twice that with the padding dummies of the strip in the extracted netlist. The spec rows and the three wake faults at three corners, with a late-clock run, come to about 50 minutes on SKY130 alone before parasitics.
     - serious
     - Rows are centred with one dummy at each end of each matched group and padded with empty space. The late-clock run is a row of the project's own configuration, which the faults do not rerun. The sign-off budget is set from one measured extracted wake run.
     - Rows keep one dummy at each end of each island and no padding dummies (test row-1.5 and row-4.4); the 140 padding dummies of R6 are gone. Not built yet: the time of one extracted wake run and the projection of the sign-off stage to 2 cores, with the top cell.
   * - R22
     - The wake bench reads the settling of vbp, vbn, vbnc and vbpc, but only vbias and ready were labelled in the top cell. Under a fault that rebuilds the layout only top-cell labels can be probed, so the missing vectors turn the three wake faults into ngspice errors, which catch nothing.
     - serious
     - Every bias line and the timer node that the bench reads are labelled in the top cell, and a test holds each deck to the block's pins and the top cell's labels.
     - Test wake-2.1 holds every bench deck to the block's pins and the top cell's labels, and wake-2.2 shows that it catches an inner net. The three wake faults are caught on the schematic on both kits. Under each, spec:cm_settling reads more than 5 us at tt (signoff run at 202d9f4): halved_tail and no_startup_kick void the run, and slow_timer releases at 11.71 us on SKY130 and 11.43 us on SG13G2. Not built yet: the same faults caught after extraction, with the top cell.
   * - R23
     - With Cc of 400 fF a side, 5 fC onto ``cmfb`` moves the common mode by about 6.2 mV, inside the 10 mV window, so the injected-charge case of R3 reads on time on a correct bench.
     - moderate
     - The case takes its charge from the sizes file: 1.5 x 10 mV x (Cc1 + Cc2) must read late and 0.5 x 10 mV x (Cc1 + Cc2) on time.
     - tests/cases/cmfb_charge.spice, spliced into the wake bench by tests wake-4.1.sky130 and wake-4.1.sg13g2 with qscale 1.5 and 0.5. The charge is a 10 ns current pulse scaled by Cc from ``bench_params.spice``. It reads 14.52 and 14.58 us for 1.5, and 1.33 and 1.19 us for 0.5 (tests at 202d9f4). At the sizing of 334c54d the SKY130 case is a listed miss in signoff/pending: the common mode still stands 3.4 mV above VCMREF when the packet lands, so after its 15.4 mV step it rests 9.9 mV from the final mean and the run reads 3.43 us.
   * - R24
     - On SKY130 at ss, 3.0 V and -40 C the injector pulls vbp from 3.0 V to about 2.36 V and stops, because its diode and MS1 need two PMOS thresholds of about 1.2 V each between vbp and vbnc, which sits at -0.07 V. The loop waits at about 0.01 uA, creeps out at 32 us, and cm_settle_us reads 33.1 us against 5 us. The sizer holds the injector only at vbp = VDD and at half the loop current, reports a kick of 26 uA and sees nothing wrong.
     - serious
     - The crossings become corners of the tool (slow_cold, fast_hot, slow_fast_passives, fast_slow_passives). The sizer holds the injector's current over the whole low-current branch of the loop, with vbp and vbnc where the loop puts them, at all seven corners, and the start-up is changed until it does.
     - The start-up is now a comparator of the loop's own currents (MS4 copies MB2, MS3 copies 1.5 times MB1) that holds the injector MS1 on from vbp to ground until the loop nears its final current (doc/fdfc_ota.rst, Wake-up). The sizer walks the low-current branch at all seven corners and takes vbp's time to half the current from it. The project's rows ``cm_settling_slow_cold`` and ``supply_current_slow_cold`` run the wake bench at slow_cold in ``signoff run`` on both kits; on the schematic SKY130 reads 1.266 us and SG13G2 1.035 us (``make crossings`` on the sizing of f0e9fc5). Test wake-3.1 runs the ``.op`` from the zero state at slow_cold as well, and crossings-4.5 holds the walk's injector current at slow_cold within 20 % of a single-device run on both kits. The fault no_startup_kick leaves MS1 to MS5 out and is still caught by cm_settling.
   * - R25
     - With fast passives the constant-gm bias raises every current at the lowest supply. The 60 dB swing reads 2.64 Vpp (SKY130) and 2.57 Vpp (SG13G2) at ff, 3.0 V, 125 C, and 2.71 and 2.49 Vpp at ss, 3.0 V, 125 C, against 2.8 Vpp, while it reads 3.02 and 3.30 Vpp at slow_hot. The sizer takes the swing from the cascodes' VDSAT (3.32 and 3.02 Vpp at slow_hot), so its error runs both ways.
     - serious
     - The sizer predicts the swing at the 60 dB edge from the tables' gds/ID at the VDS where each current source and cascode sits there, and holds it at all seven corners. The prediction check compares it with the swing bench, and the swing is a row at both fast-passive crossings.
     - The sizer's swing is now the 60 dB edge, held to 3.0 Vpp at all seven corners (doc/sizing.rst, Swing), and on SKY130 it binds at fast_hot. Against the swing bench the prediction is within 0.1 to 2.1 % at every corner and crossing of both kits, where the knee was 3 to 12 % high on SKY130 and 4 to 9 % low on SG13G2 (doc/fdfc_ota.rst, Swing, sizings of 08c32e4 and 461c938). ``bowstrip check`` compares it with the bench at the three corners within 25 % (figure stage; tests check-1.18 to check-1.21). ``make crossings`` runs the swing bench at every crossing. The project's row ``swing_fast_hot`` runs it at fast_hot in ``signoff run``: 3.103 Vpp on SKY130 and 3.204 Vpp on SG13G2, against 2.755 and 3.409 Vpp on the sizing of 08c32e4. signoff cannot run a row at slow_fast_passives (ss with fast passives), so that row is listed with a reason that starts with ``tool:``, and tests swing-6.sky130 and swing-6.sg13g2 hold the bench there to 2.8 Vpp: 3.178 and 3.164 Vpp. The figures of the failing case above come from ac decks run with a forced output on the sizing of 3842609.
   * - R26
     - At 1.8 V of forced differential output the gain is still 68.8 and 75.0 dB on SKY130 (tt and fast_cold) and 75.6 and 77.1 dB on SG13G2, with their 60 dB edges at 2.07 to 2.54 V, so a sweep of +-1.8 V that fails an edge outside it fails a block that meets the row.
     - serious
     - Each edge is searched outward from zero up to the corner's supply. The measure fails only where the gain is still at or above 60 dB at the rail, or below 60 dB at zero.
     - The swing bench steps outward from zero in steps of 0.5 V up to the supply and halves the last step three times; ``bowstrip measure-swing`` fails a run whose gain is below 60 dB at zero or still at or above it at the supply. At tt and fast_cold the edges lie at 2.21 and 2.65 V on SKY130 and 2.21 and 2.56 V on SG13G2 (signoff run in CI at 461c938). Cases in tests/cases: edges beyond 1.8 V (swing-1.4), a gain above 60 dB at the supply (swing-2.1, and exactly 60 dB, swing-2.2) and below it at zero (swing-2.4).
   * - R27
     - A row given ``at`` keeps its corner's name, and the wake bench picks its predicted supply by that name. At ff, 3.0 V and 125 C the block draws 94.8 uA (SKY130) and 96.0 uA (SG13G2) against 60.0 and 40.6 uA predicted for fast_cold, beyond 1.5 times, so the run is void. Passive crossings need corners of their own, and every row and fault that reruns cm_settling runs the wake transient there too: 15 to 27 transients a kit, 60 to 103 s each on the schematic.
     - serious
     - The wake bench takes its prediction from the corner's process, supply, temperature and passives. A crossing is a row in CI only where the block failed there (R24, R25), the locked rows, corners and faults staying as they are, and the sign-off stage is timed before and after. The other crossings run in ``make crossings`` outside CI.
     - ``bowstrip measure-wake`` takes the corner from SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_RES and SIGNOFF_CAP, and fails a run at conditions that no corner of the kit has (tests crossings-2.1 to crossings-2.4). The wake runs at fast_hot read 91.7 uA (SKY130) and 87.0 uA (SG13G2), against predictions of 91.5 and 87.0 uA for the same corner, and are not void (``make crossings`` on the sizing of f0e9fc5). Only slow_cold is a row in CI; the faults still rerun cm_settling at the three corners. The sign-off stage of CI took 547 s in the run at daa2763, before the crossings, and 452 s in the run at 11ffff4, with the wake rows at slow_cold, both on a clean clone on the 8-core machine.
   * - R28
     - The sigma of 40 samples has a standard error of about 11 %, and single-device fits from few samples add about 6 %, so a perfect prediction misses a 25 % bound in about one sizing of ten, and fixed seeds keep the failure. The SKY130 g5v0d10v5 models vary only the threshold, so a least-squares fit of the current factor can return a negative variance.
     - moderate
     - The check compares the prediction with its own Monte Carlo of at least 200 samples at tt, one ngspice thread a run, and prints signoff's 40-sample sigma beside it. The single-device fits use at least 200 samples an area, a negative variance is fitted as zero, and the bound stays 25 %.
     - Not built yet: the offset comparison on both kits, and a fit case whose current-factor variance is zero (the offset issue).
   * - R29
     - The output wiring of a 100 um strip is about 15 to 30 fF, about 1 % of the 2.62 pF output load, so a wiring estimate off by 2 moves GBW by under 1 % and passes the 20 % bound. The folding-node estimate enters only the phase margin, which the check does not compare.
     - moderate
     - The extraction stage compares the sizer's wiring on outp, outn, foldp and foldn with the capacitance on those nets in the extracted netlist, within a factor of 1.5 so that a factor of 2 shows, and the folding pole, through the phase margin, with the ac bench after extraction.
     - Not built yet: the extraction stage of the check (the top-cell issue). R32 estimates that the drawn rows put about twice the estimate on outp and foldp.
   * - S1
     - The precharge sets Cc but not Cs. After a long off time Cs sits near 0 V, and if the first ph2 comes after release, the empty Cs shares charge with Cc. With Cs/(Cs+Cc) = 0.2 and 0.7 V across Cc the common mode drops by 140 mV and needs about 12 periods (366 us) to come back within 10 mV. A long non-overlap gap does the same with running clocks, and the wake bench, with its clocks already running, does not see it.
     - serious
     - During precharge the ph2 switches are closed whatever the clocks do, so Cs charges together with Cc. A wake run starts the clocks after release, ph2 first.
     - A NOR of ph2 and ``readyb`` closes the ph2 switches during precharge. ``benches/wake_late.spice`` starts the clocks 3 us after the edge, ph2 first; it reads 1.2 to 1.3 us at tt and fast_cold, and misses at slow_hot on both kits through the ph2-edge excursion of the common mode, not through Cs (signoff run at 81ce552). The CMFB and wake-up rows are drawn on SKY130 and clean in DRC, LVS and extraction (signoff run at 334c54d); the top cell is not drawn yet.
   * - S2
     - The wake bench compares the common mode with its own last-period mean. With Cs/(Cs+Cc) = 0.1 and a true final value 13 mV from VCMREF, twelve periods move the common mode by only 9 mV, the last two means differ by 0.4 mV, and the bench reads about 3 us while the output at 5 us is still 13 mV from final.
     - serious
     - The wake run is void unless the last-period mean lies within 5 mV of VCMREF and the remaining drift, the last period-to-period change times Cc/Cs, is below 1 mV. The run is lengthened as needed.
     - ``bowstrip measure-wake`` voids a run whose last-period mean lies more than 5 mV from VCMREF or whose remaining drift is 1 mV or more (tests wake-1.6, wake-1.7 and wake-1.9, each just inside and outside). The simulated case is tests/cases/cmfb_leak.spice, a steady current of 2 Cs x 13 mV x fclk into ``cmfb``. On the wake bench at tt it holds the final common mode at -14.4 mV on SKY130 and -14.3 mV on SG13G2, and measure-wake voids both runs (tests wake-4.2.sky130 and wake-4.2.sg13g2 at 202d9f4).
   * - S3
     - The small-signal benches hold both phases low, so the switched Cs loads no output. The clocked load of 1/(f Cs), 122 Mohm for 0.25 pF at 32.768 kHz, takes a 66.5 dB reading to about 65.0 dB, and Cs during ph2 takes a 5.3 MHz unity-gain frequency to about 4.8 MHz.
     - serious
     - The ac and swing benches load each output with 1/(f Cs) to vcmref, the unity-gain frequency is taken with ph2 high, and the sizer carries both loads.
     - The sizer carries Cc and Cs in the output capacitance of the unity-gain row and 1/(f Cs) across each output in the gain (tests size-1.3 and size-1.7). The ac bench loads each output with 1/(f Cs) to vcmref, takes the gain at 1 Hz with both phases low and the unity-gain frequency and phase margin with ph2 high; the schematic meets all three rows at every corner on both kits (doc/fdfc_ota.rst, commit 134ea02). Not built yet: the swing bench.

Review of the drawn rows
------------------------

Once every SKY130 row was drawn, the plan and the layout notes (doc/layout.rst at commit 6150fcf, with its row pictures) were read by one reader who had no part in the rows, against the requirements of the rows issue, and this reading gave R30 to R37. The reader worked from the text, the wiring table and the pictures, so its figures are estimates, not simulations. R34 (a) is mended; the others wait for the tiler, the extraction stage of the check and the offset row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R30
     - In the CMFB row ph1, ph2n, cmfb and vbias are ports, so each takes a metal2 track over the whole strip, in the order of the leaves. Two neighbouring 100 um tracks couple about 3 to 5 fF. ph1 beside cmfb puts about 13 fC on cmfb at each edge, which moves the output common mode by about 19 mV while ph1 is high and breaks the 5 mV rule of the wake bench. 1 fF of clock coupling onto a floating Cs plate gives about 20 mV.
     - serious
     - Order the composer's tracks: clocks grouped at the transistor side with a vss track between them and any analog net, quiet neighbours for cmfb, vbias and the Cs plates, complementary clocks side by side, and cmfb taken to one access point only.
     - The wake bench on the top cell built from the twelve extracted rows, wired ideally between rows, fails cm_settling at tt, slow_hot and fast_cold: each clock edge moves the output common mode out of its 10 mV band. Not built yet: the extracted CMFB row's clock coupling onto cmfb, vbias and the Cs plates against a budget and equal between the two sides, and a fault that puts ph1 beside cmfb.
   * - R31
     - One track a net gives each net of a matched pair its own height, so the two sides see other neighbours (ph1 beside cstp, vcmref beside cstn), and the wake row's sixteen port tracks put en, ph2 and ready beside inp, inn, outp and outn. One ph2 edge onto one input alone gives about 13 fC, some 13 mV differential at a 1 pF summing node, which the .op of the offset bench cannot see. The matched rows show the same through the order of their buses.
     - serious
     - Put each matched pair on one track height, split at the axis, mirror the wake row, run port tracks only to the access point the tiler asks for, and shield the inputs and outputs from logic tracks.
     - The extraction of the matched rows at be372d3 gives srcn 10.5 and srcp 12.4 fF, outn 8.1 and outp 6.8 fF in p_cascodes, and foldn 14.4 and foldp 11.8 fF in n_cascodes (``signoff run --only drc,lvs,pex``, summed from its netlists). Not built yet: the coupling of each net to a pair's two sides equal within 2 %, and the input difference at release with the extracted rows.
   * - R32
     - The wiring on outp is estimated at about 50 fF (the cascode buses, the full-width tracks of the CMFB and wake rows and about 90 um of vertical track) and on foldp at about 55 fF, against the sizer's estimate of about 1 % of the load, some 23 fF. A ratio of about 2.2 breaks the 1.5 bound of R29, and 55 fF on the folding node lowers the second pole by 15 to 20 %.
     - serious
     - The sizer computes the wiring of each net from the row plan (bus spans, composer tracks, vertical runs from the row order and heights) with a capacitance per um from the kit descriptor, and the port tracks are shortened as in R31.
     - Not built yet: the extraction stage of the check with the R29 bound, and the phase margin of the extracted block at slow_hot.
   * - R33
     - The tiler has no free layer and no common landing span for symmetric vertical tracks. The MIMs block metal3 and metal4 from 1.2 to 10.5 um (Cs) and 12.8 to 26.2 um (Cc) either side of the axis, and the timer capacitor within 7.1 um, while the buses of p_cascodes reach only 9.5 um from the axis and those of p_cascode_replica 4 um. outp and outn then have no straight track, and vbias cannot reach p_cascode_replica past the timer capacitor. Middle rows also need vdd and vss straps.
     - serious
     - A corridor about the axis and side corridors for supply straps are reserved in the kit descriptor and kept free of MIMs and metal3 stubs, the matched buses run over the corridor, the vertical layer is named in the descriptor, and the tiler takes symmetric track pairs from the spans that every row leaves open and refuses a plan that has none.
     - Not built yet: a dry run of the tiler over the sizes file, and DRC and LVS of a stack of ota_sinks, cmfb and wake with outp, outn, vbias and cmfb routed.
   * - R34
     - (a) A palindrome of separate sources put one device in the two outer islands and the other in one central island (A|BB|A), so the central device had fewer dummies and source regions, about 4 to 6 fF less on its source net. (b) In ota_pair the bar of inp runs 91 um beside the tail tap and the bar of inn beside the cell edge, some 3 to 5 fF more from inp to tail.
     - moderate
     - (a) A row of several sources breaks at the axis between two units (A|B|B|A). (b) The pair is split into two half-rows stacked with their bars swapped.
     - (a) Tests row-4.1 and row-4.15 to row-4.17; p_cascodes and n_cascodes drawn so pass DRC, LVS and extraction (signoff run at be372d3). (b) Not built yet.
   * - R35
     - The replicas sit one row from what they copy, so position does not matter (about 7 uV at 1 mV/mm), but their random mismatch does: a vbias error is common-mode error one for one, and MR20 of 12.5 um2 with an assumed A_VT of 5 to 8 mV um alone gives 1.4 to 2.3 mV of sigma, 3 sigma of 4 to 7 mV against the 5 mV budget. MR12's gate sits at vbias, not at VICM, so rtail differs from tail by perhaps 0.1 to 0.3 V and MR11 carries about 1 % more.
     - moderate
     - Size the replica areas from a common-mode mismatch budget, keep MR20, MR14 and MR11 at the centres of their rows, and hold each replica to its original's L, finger and body.
     - The sizer's length groups give each replica the L of its original, and every transistor of a matched row is drawn at the tables' finger width; no test holds the replicas to it yet. Not built yet: a mismatch run of the common-mode error with cmfb servoed, 40 seeds in signoff and 200 in the check, with the offset row.
   * - R36
     - The segments give the resistance the core was sized for (the heads add 0.1 to 0.2 %), but about 1240 um2 of poly spreads some 150 to 250 fF along 1.2 Mohm, an Elmore delay of 0.1 to 0.15 us inside the bias loop, which the extraction may not carry. LVS holds lengths to 1 %, not exactly, and one substrate node joins every p-tap, so a row whose vss metal is never joined still passes LVS.
     - moderate
     - Compare each extracted segment length with the netlist, add the body capacitance as a ladder where the extraction lacks it, and check the vss metal of every row for continuity.
     - Each segment of the leaf's own runs extracts at exactly its netlist length, and the extracted 59.755 um resistor reads 88410 ohm against 88408 ohm by hand at tt (signoff runs of the resistor leaf in cells of its own, made while the leaf was written before commit 334c54d). Not built yet: the length comparison on the written rows, the bias row's current against the schematic at every corner, and a fault that removes one row's vss strap.
   * - R37
     - The plan still lists 8 rows, and the strip now has 12 (170.02 um in all), a split that is a SKY130 result. Nothing fixes half-spacing margins at the row edges beyond the 1 um of the nwell, for example where the vss tap of n_cascodes abuts the vbnc bar of n_cascode_replica, or where wells on their own sources in the bias row sit above the vdd well of p_tail.
     - moderate
     - The sizes file carries the row order and the heights of each kit, which the tiler and the configurations read, and every leaf and row keeps a stated edge contract.
     - The sizes file gives every row with its parameters and ``size.txt`` its height (test size-7.8). Not built yet: DRC and LVS of all rows abutted in the strip order, and a test that the tiler's rows equal the sizes file's.
