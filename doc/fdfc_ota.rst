Folded-cascode OTA
==================

The OTA is the fully differential folded cascode of the hyperthermia sensor thesis (An Integrated Circuit Biosensor for Hyperthermia Cancer Treatment, Section 4.2, Figure 4-1), and keeps its device names. A PMOS pair M12 and M13 with its tail M11 folds into the NMOS sinks M20 and M21. The output branches run from the PMOS sources M14 and M15 through the cascodes M16, M17, M18 and M19. Common-mode feedback is switched-capacitor, the bias is a constant-gm loop with a poly resistor, and the block wakes from zero current on every enable.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 3.0 V to 3.6 V
   * - inp, inn
     - input
     - differential input, common mode 1.1 V
   * - outp, outn
     - output
     - differential output, 2 pF each in every testbench
   * - vcmref
     - input
     - output common-mode reference, VDD/2
   * - en
     - input
     - enable, active high
   * - ph1, ph2
     - input
     - non-overlapping clock phases, 32.768 kHz
   * - cmfb
     - test
     - common-mode control node, open in use

The net ``vbias`` is labelled in the top cell; ``ready`` comes with the wake-up timer.

Input pair
----------

The nwell of the pair is tied to the tail, so M12 and M13 see no body effect. This keeps the source-gate voltage, and with it the headroom of M11, the same as in a single-device ``.op``, at the price of the well capacitance on the tail node.

Common-mode feedback and wake-up
--------------------------------

Two capacitors Cc connect the outputs to ``cmfb``, which drives M20 and M21. Two capacitors Cs are charged to VCMREF minus VBIAS in ph1 and placed across Cc in ph2. While the wake-up timer runs, the precharge switches hold the outputs at VCMREF and ``cmfb`` at VBIAS. The ph2 switches are closed during precharge as well, whatever the clocks do, so that Cs is charged together with Cc. An empty Cs placed across Cc by a first ph2 after release would otherwise move the common mode by Cs/(Cs+Cc) of the Cc voltage, about 140 mV for a ratio of 0.2, and the refresh would take about a dozen periods to remove it.

Wake-up
-------

The block is power-gated by ``en``. The wake-up circuits are in the netlists of both kits, sized by ``bowstrip size``; the bias row holds the start-up branch and the power gates, and the row ``wake`` the timer, its logic and the precharge switches. The sequence after ``en`` rises:

1. MG1 (vbp to VDD) and MG2 (vbnc to ground) release. The start-up injector MS1 runs from vbp through MS2 (gate ``en``) to ground, with its gate on the node ``kickx``. A comparator drives ``kickx``: MS4 on vbn copies the current of the loop's wide branch MB2, and MS3 on vbp copies the current of the diode MB1 times the ratio 1.5. Below its final current the constant-gm loop carries more in MB2 than in MB1, up to core_k = 4 times as much near zero, and the two are equal at the final current. So ``kickx`` stays low and the injector on until MB2 carries less than 1.5 times MB1's current, which the sizer reads at 0.32 to 0.37 of the final current on SKY130 and 0.18 to 0.26 on SG13G2 over the seven corners, and ``kickx`` then rises to VDD and turns the injector fully off. MS5 holds ``kickx`` low while ``en`` is low, because both copies are then off. The comparison is a ratio of the loop's own currents, so it needs no threshold between vbp and another line and does not move with the supply. Two fingers of MS4 and three of MS3 give the ratio, so MS4 carries twice the core current: 2.78 uA on SKY130 and 3.83 uA on SG13G2 at tt in the ``.op`` of the prediction check at f0e9fc5, within 0.2 % of the sizer's figure.
2. The timer: MT1, one finger of the mirrors on vbp, charges the MIM capacitor CT on ``tcap``; MT2 holds ``tcap`` at ground while ``en`` is low. An inverter of table-width fingers at the longest length (its threshold comes from the tables) and a second inverter give ``readyb`` and ``ready``. The sizer sets CT so that the latest corner releases 1.3 us after the edge (vbp's fall to half the loop's current plus CT Vm / I) and holds every corner within 1.5 us. Every bias line must also settle, as the sizer reads it, before the release at its corner (see Release and the bias lines below).
3. While ``readyb`` is high, transmission gates hold both outputs at VCMREF, an NMOS switch holds ``cmfb`` at ``vbias``, and another shorts ``inp`` to ``inn`` (R17). These precharge switches are four narrowest fingers wide (the role's ``width``). A NOR of ph2 and ``readyb`` drives the ph2 switches, so they are closed during precharge whatever the clocks do (S1). The PMOS of each ph2 switch on an output is as wide as gives it, at VCMREF + 0.5 V, the conductance of its NMOS at VCMREF - 0.5 V. The sizer reads both from the tables at slow_hot, at VDS = 0.1 V. This gives 1.355 um against 0.42 um on SKY130, and 0.505 um against 0.15 um on SG13G2.
4. At release all the precharge switches open together. The labelled nets of the top cell are ``vbias``, ``ready``, ``tcap``, ``vbp``, ``vbn``, ``vbpc`` and ``vbnc`` (R22).

The sizer walks the loop's low-current branch at every corner and crossing: MB2's gate voltage from zero to its final value, MB1 at the same vbp, vbn following MB2's current, and at each step the comparator's two copies and, where the comparator holds it on, the injector at that vbp. The time for vbp to fall from VDD to half the final current is the integral of the line's capacitance times dV over what pulls it down (MB4's copy of MB2 and the injector, less MB1), and it replaces the slew term of vbp in the settling budget. A step where nothing pulls vbp down is a stall and fails the sizing. The sizer also holds the injector to at least 2 uA on the ``en`` edge and the comparator's turn-off to at most 0.4 of the final current (the design's budgets ``kick`` and ``kick_off``).

Earlier start-ups:

- A single PMOS from vbp into vbn with its gate on vbnc did not turn off on SG13G2 (3.1 uA left at fast_cold at the full current, as the sizer read it).
- A stack of two from vbp, the diode MS3 and MS1 with its gate on vbnc, into vbn started every corner of the specification, but at the crossing slow_cold (ss, 3.0 V, -40 C) on SKY130 it stopped after pulling vbp from 3.0 V to 2.36 V, because each of its two PMOS thresholds is about 1.2 V there and vbnc sat at -0.07 V. The loop then waited at about 0.01 uA and ``cm_settle_us`` read 33.1 us (``signoff sim --schematic`` at 3842609, R24 of the design review). Its sizer read the injector only on the ``en`` edge and at half the loop's current, and saw nothing wrong. Any stack from vbp needs its thresholds to fit between vbp and a line tied to ground at the lowest supply and the slow, cold corner, and to stay off at the highest supply at the final current. The thresholds move with process and temperature and vbp moves with the supply, so a stack that meets one condition at every corner misses the other at some corner.

Release and the bias lines
~~~~~~~~~~~~~~~~~~~~~~~~~~

The timer runs on a copy of the loop's current, so it is fastest where the loop carries the most: at the crossings with fast passives it releases at a third to a half of the latest corner's time. The precharge holds ``cmfb`` at ``vbias`` up to the release. A bias line still moving then moves the balance of the sinks, the common mode follows it, and the refresh takes that back by Cs/(Cs + Cc) each clock period of 30.5 us.

When the swing was first held at its 60 dB edge, the SG13G2 sizing took the P mirrors to 2 um and halved the vbnc diode, and its bias lines settled about twice as slowly as before (vbp within 5 % at 0.186 us against 0.074 us at slow_fast_passives). The timer then still released there at 0.478 us, with vbias 4 mV and vbnc 20 to 37 mV short of their final values. The common mode stood 12.3 mV above its final value until the refresh, and ``cm_settle_us`` read 45.0 us against the 5 us row (``make crossings`` at 77ad51a). At fast_hot the step was 7.3 mV. On SKY130 the steps were at most 2.7 mV. Three changes followed (commit 461c938):

- The sizer's timer starts once vbp has fallen to half the loop's current, not once it has settled. In the wake bench ``tcap`` leaves ground 25 to 170 ns after the edge on both kits. With the old start, a slower vbp made the sizer shrink CT, which moved the fast corners' release earlier against a slower bias.
- Every bias line must settle, as the sizer reads it (its slew and three time constants), before the release at its corner. Before CT is sized, the release at each corner is taken with the CT that the target gives at the latest corner (tests size-3.12 and size-3.13). With a margin of 1.1 or 1.25 times the settling, no noise sizing met the row on SG13G2 and the SKY130 bias row overfilled the strip, so the row holds without margin.
- The release target is 1.3 us instead of 1.2 us.

With the target at 1.2 us and the first two changes, the SG13G2 step at slow_fast_passives was 7.9 mV and ``cm_settle_us`` 14.5 us, because the edge of the next ph2 took the common mode just past 10 mV of its final value. With 1.3 us it is 6.2 mV and ``cm_settle_us`` equals the release, 0.599 us. The latest release in the bench is now 1.511 us on SKY130 at slow_cold, 11 ns past our release budget of 1.5 us, where the sizer reads 1.300 us; the row's limit is 5 us. Against the bench the sizer's release is 7 to 15 % early on SKY130 and 5 to 27 % late on SG13G2 over the seven corners (sizer at 461c938 against the CI run and ``make crossings`` at 461c938). The timer's current rises with the loop's while the lines settle, and the sizer takes it at its final value from the start.

The wake bench
~~~~~~~~~~~~~~

``benches/wake.spice`` starts the block discharged (``uic``), with the clocks running from 0.25 us and ``en`` rising at 1 us, and runs 12 clock periods after the edge. Each input sits between an ideal source and the opposite output through equal arms of 10 Mohm and 0.5 pF; the sources step by the 1 V differential target at the ``en`` edge and put the inputs at vicm (R20). The deck writes its waveforms, and ``bowstrip measure-wake --kit KIT``, the bench's post script, reads them with the kit's ``bench_params.spice`` and prints:

- ``cm_settle_us``: the later of the ``ready`` edge and the moment after which the output common mode stays within 10 mV of its mean over the last period, from the ``en`` edge;
- ``idd_ua``: the supply current over the last period; ``idd_off_ua`` over 0.5 to 0.95 us, with ``en`` low;
- ``release_us``, ``cm_release_mv`` and ``vid_release_mv`` at the ``ready`` edge; ``cm_error_mv``, the last-period mean less VCMREF; ``period_step_mv`` and ``drift_mv`` (the step times Cc/Cs); ``diff_v``;
- ``settle_LINE_us`` for vbp, vbn, vbpc, vbnc and vbias: within 5 % of the line's distance from its rail, read over the 5 us after the edge, before the clock edges reach the lines.

The run is void when the last two period means differ by more than 1 mV, the differential output misses 1 V by more than 1 %, the supply lies outside 0.5 to 1.5 times ``idd_CORNER`` of the kit's corner at the run's process, supply, temperature and passives (signoff tells the post script all four, and a row given ``at`` values keeps its base corner's name, R27), the final mean lies more than 5 mV from VCMREF, the remaining drift is 1 mV or more, or ``ready`` never rises. A void run prints its reasons, reads ``cm_settle_us`` as the whole run from the edge (it has not shown its settling), which fails the row, and prints no ``idd_ua``, so that a dead block cannot meet the supply row. signoff takes a missing figure as an error, which catches no fault, and a post that exits with 1 loses every figure (seen with no_startup_kick on SG13G2 in the signoff run at 81ce552). ``benches/wake_late.spice`` is the same bench with the clocks held low until 3 us after the edge, ph2 first, for the project's row ``cm_settling_late_clocks``, which the faults do not rerun. One wake run at tt takes 42 s on one thread on SKY130 and 64 s on SG13G2, four runs at once (tests wake-4 and wake-5 at 202d9f4); before the charge tolerance was tightened, SKY130 took about 31 s.

Schematic runs (``signoff sim CONFIG wake --schematic`` and ``wake_late``, each corner, at commit 202d9f4):

.. list-table::
   :header-rows: 1

   * - kit, corner
     - cm_settle_us
     - release_us
     - cm error at release, mV
     - cm_error_mv
     - idd_ua (predicted)
     - idd_off_ua
     - late clocks, cm_settle_us
   * - SKY130 tt
     - 1.33
     - 1.33
     - -0.65
     - -1.17
     - 58.47 (58.48)
     - 0.0044
     - 1.33
   * - SKY130 slow_hot
     - 1.27
     - 1.27
     - -2.00
     - -0.50
     - 62.93 (62.90)
     - 0.0092
     - 1.27
   * - SKY130 fast_cold
     - 1.20
     - 1.20
     - +0.10
     - +0.47
     - 59.90 (60.01)
     - 0.0036
     - 1.20
   * - SG13G2 tt
     - 1.19
     - 1.19
     - -0.58
     - -1.00
     - 36.66 (36.61)
     - 0.0035
     - 1.19
   * - SG13G2 slow_hot
     - 1.03
     - 1.03
     - -0.86
     - -1.33
     - 45.17 (45.16)
     - 0.0050
     - 1.03
   * - SG13G2 fast_cold
     - 0.99
     - 0.99
     - -0.34
     - -0.22
     - 40.88 (40.62)
     - 0.0031
     - 1.00

Every corner of both kits meets cm_settling and the late-clock row, within the design target of 2 us. The common mode over the whole SKY130 run at slow_hot, drawn by ``doc/plots/wake.gp`` from the run above:

.. image:: plots/wake_sky130_slow_hot.png

Design attempts on the common-mode settling:

1. At 81ce552 every switch was one finger of the kit's narrowest width. SKY130 at slow_hot read 350 us. Each ph2 edge moved the common mode up to 11.7 mV from its mean for about 60 ns, and that came back every period. The cause was the ph2 switches. With the outputs at VCMREF +- 0.5 V, the NMOS passes the low output and the PMOS the high one, and a PMOS of the NMOS's width conducts about a third as well. Cs2 therefore joined its output before Cs1, ``cmfb`` fell 12 mV for about 10 ns, and the sinks carried that into the common mode. The late-clock run missed at slow_hot on both kits (339 us and 64 us). In a run outside signoff (SKY130 slow_hot, four periods), MC3P and MC7P three times wider took the excursion to +0.3 and -1.2 mV.
2. The sizer now balances the ph2 switches (step 3 above). In the runs with it, cm_settling met at every corner. The late-clock run still missed at slow_hot (78 us on SKY130, 34 us on SG13G2). Held by one narrow finger against the loop's own currents, the outputs stood 25 mV from VCMREF at release. In the run with the clocks running, the ph1 and ph2 switches, closed together during precharge, gave a second path to VCMREF. With the precharge switches four fingers wide, the error at release is -2.7 mV and the row meets at every corner (the table above). Ten fingers gave a larger final error (+2.2 mV, from their charge), in a run outside signoff.
3. In the same runs the SG13G2 period means wandered by up to 0.5 mV from period to period at fast_cold, which voided the run, and at tt one run stopped at 107 us with a time step too small on vbp. With ngspice's charge tolerance at 0.1 fC instead of 10 fC, the means settle smoothly (-0.25 mV and -1.02 mV at the end) and the tt run ends. Both wake benches set ``chgtol=1e-16``.

The sizer's balance is read from tables swept at a wider finger. In single-device runs at the balance points (test bench-2.5), the sized SKY130 PMOS carries 1.07 times its NMOS's current. The SG13G2 PMOS carries only 0.695 times, because the 0.15 um NMOS conducts more per width than the table gives. That case is a listed miss in signoff/pending; the wake bench still meets the row on SG13G2.

Crossings
~~~~~~~~~

The specification's ranges allow four corners beside its own three, and both kit descriptors hold them as corners of the tool:

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply
     - temperature
     - passives
   * - slow_cold
     - ss
     - 3.0 V
     - -40 C
     - slow
   * - fast_hot
     - ff
     - 3.0 V
     - 125 C
     - fast
   * - slow_fast_passives
     - ss
     - 3.0 V
     - 125 C
     - fast
   * - fast_slow_passives
     - ff
     - 3.6 V
     - -40 C
     - slow

``bowstrip sweep`` writes tables at slow_cold and fast_hot. The two passive crossings take the transistor tables of slow_hot and fast_cold with their own resistor and capacitor values. The sizer holds every binding row, the noise row and the wake-up budgets at all seven. In ``signoff run`` the wake run at slow_cold is a pair of the project's rows (``cm_settling_slow_cold`` and ``supply_current_slow_cold``, slow_hot's corner at -40 C), because the start-up once stalled there, and the swing at fast_hot is a row of its own (``swing_fast_hot``, fast_cold's corner at 3.0 V and 125 C), because the swing once missed there (see Swing below). The other crossings run outside CI in ``make crossings KIT=...``, which writes a configuration of the crossings into ``build/KIT/crossings`` and runs the ac, noise, swing and wake benches there once with ``signoff sim --schematic``.

On SG13G2 the bias resistor was the kit's rhigh, whose sheet resistance falls by 2300 ppm/K. The specification's corners pair its slow passives with heat and its fast passives with cold, so the two effects cancel there. At the crossings it spans 881 to 2150 ohm/sq, and the constant-gm loop, whose current goes as 1/R squared, moved by 6.6 times between slow_cold and slow_fast_passives. At seven corners no sizing met both the unity-gain frequency at slow_cold and the supply current at slow_fast_passives (the best reached 113 uA against 109 uA with the margin). The resistors of SG13G2 are now rppd, 226 to 285 ohm/sq over all seven corners.

Figures at the crossings before and after, on the schematic. Before: ``signoff sim --schematic`` on the sizing of 3842609, with the two-threshold start-up and rhigh on SG13G2 (R24, R27). After: ``make crossings`` on the sizing of commit f0e9fc5. The before column gives ``cm_settle_us``, except at fast_slow_passives and at SG13G2 slow_cold, where the release time is what was recorded; ``cm_settle_us`` is never below it.

.. list-table::
   :header-rows: 1

   * - kit, crossing
     - before
     - cm_settle_us after
     - release_us after
     - idd_ua after
     - ugf_mhz after
     - gain_db, pm_deg, vn_nv after
   * - SKY130 slow_cold
     - 33.1
     - 1.266
     - 1.266
     - 35.6
     - 8.32
     - 77.7, 86.6, 21.6
   * - SKY130 fast_hot
     - void (94.8 uA against 60.0)
     - 0.440
     - 0.440
     - 91.7
     - 13.26
     - 72.2, 85.0, 21.8
   * - SKY130 slow_fast_passives
     - not recorded
     - 0.467
     - 0.467
     - 91.1
     - 13.19
     - 72.1, 84.9, 21.6
   * - SKY130 fast_slow_passives
     - 2.11
     - 1.099
     - 1.099
     - 41.3
     - 9.77
     - 79.8, 85.9, 20.7
   * - SG13G2 slow_cold
     - 2.75
     - 1.035
     - 1.035
     - 44.3
     - 15.27 (6.45 before)
     - 74.9, 87.6, 16.1
   * - SG13G2 fast_hot
     - void (96.0 uA against 40.6)
     - 0.450
     - 0.450
     - 87.0
     - 18.53
     - 74.9, 86.5, 20.1
   * - SG13G2 slow_fast_passives
     - void (98.3 uA against 45.2)
     - 0.484
     - 0.484
     - 87.8
     - 18.38
     - 74.9, 86.7, 20.8
   * - SG13G2 fast_slow_passives
     - 2.31
     - 0.886
     - 0.886
     - 53.7
     - 18.17
     - 75.8, 86.9, 14.6

Every crossing of both kits then met the rows of the specification and our release target of 1.5 us. Since then the swing is held at its 60 dB edge and the release follows the bias lines (see Swing, and Release and the bias lines above), and both moved the sizings. The same benches on the sizing of 461c938 (``make crossings``):

.. list-table::
   :header-rows: 1

   * - kit, crossing
     - gain dB
     - unity-gain MHz
     - phase margin deg
     - noise nV/rtHz
     - swing Vpp
     - cm_settle_us
     - idd_ua
   * - SKY130 slow_cold
     - 77.4
     - 8.12
     - 82.8
     - 22.1
     - 4.392
     - 1.511
     - 34.3
   * - SKY130 fast_hot
     - 74.0
     - 14.42
     - 81.8
     - 21.4
     - 3.103
     - 0.489
     - 90.2
   * - SKY130 slow_fast_passives
     - 74.5
     - 13.98
     - 81.8
     - 21.6
     - 3.178
     - 0.520
     - 87.5
   * - SKY130 fast_slow_passives
     - 79.0
     - 9.39
     - 82.3
     - 21.3
     - 5.411
     - 1.392
     - 40.0
   * - SG13G2 slow_cold
     - 74.7
     - 14.93
     - 87.5
     - 16.1
     - 4.359
     - 1.236
     - 43.4
   * - SG13G2 fast_hot
     - 74.4
     - 18.18
     - 86.4
     - 20.1
     - 3.204
     - 0.552
     - 85.9
   * - SG13G2 slow_fast_passives
     - 74.3
     - 18.11
     - 86.4
     - 20.8
     - 3.164
     - 0.599
     - 86.9
   * - SG13G2 fast_slow_passives
     - 75.8
     - 17.81
     - 86.5
     - 14.6
     - 5.265
     - 1.033
     - 52.5

Every crossing meets every row of the specification on both kits. ``cm_settle_us`` equals the release everywhere; SKY130 at slow_cold releases at 1.511 us, 11 ns past our release budget.

Cases and second simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~

tests/wake.test runs the wake bench at tt on both kits, as it is and with the lines of a case from tests/cases spliced in ahead of its ``.options`` card, and reads each run with ``bowstrip measure-wake``. Figures of the tests at 202d9f4:

- ``cmfb_charge.spice`` puts 1.5 x 10 mV x (Cc1 + Cc2) onto ``cmfb`` 2 us after the edge (R3, R23). It reads 14.52 us on SKY130 and 14.58 us on SG13G2, at the first ph2 edge that brings the common mode back inside 10 mV. 0.5 x reads 1.33 us and 1.19 us, the same as without the charge (wake-4.1).
- ``cmfb_leak.spice`` holds the final common mode at -14.4 mV (SKY130) and -14.3 mV (SG13G2) from VCMREF, and both runs are void (S2, wake-4.2). Its first version, with Cc/(Cc + Cs) in the current, gave 8.9 mV. The refresh takes Cs times the whole error each ph2, because the loop holds ``cmfb`` where the sinks balance.
- ``tests/second/cm_settle.awk`` is a second reading of ``cm_settle_us``, written apart from ``bowstrip measure-wake``. On the plain run it reads 1.327 us on SKY130 and 1.19231 us on SG13G2, the same as measure-wake, and on the charged runs 14.5191 and 14.5762 us, also the same (wake-5.1). On the small waveform files both readers agree for each error and order (wake-4.0).
- ``idd_ua`` of the plain run against the sum of the supply's branches (M11, M14, M15, MB1, MB2, MB5, MB8, MR11 and MR14, and since the crossings change MS4, whose current MS3 brings from VDD) in an ``.op`` with ``en`` high: 58.471 against 58.461 uA on SKY130, and 36.662 against 36.657 uA on SG13G2 (wake-5.2, bound 3 %).
- The sizer's settling of each bias line against the bench's (wake-5.3, bound 1.5 times): only vbpc and vbnc on SKY130 hold, at 0.166 and 0.228 us against 0.155 and 0.258 us. On SKY130 the sizer gives 0.052, 0.056 and 0.548 us for vbp, vbn and vbias, and the bench 0.101, 0.007 and 0.291 us. On SG13G2 the sizer gives 1.6 to 13 times the bench's on every line. The sizer slews each line from its rail. With ``en`` low, the bench's lines rest between the rails, so the sizer gives the later time on most lines. SKY130's vbp settles later than the sizer says, and the sizer's model does not account for that. Both cases are listed misses in signoff/pending.

Tests: ``tests/wake.test`` holds the measurement to small waveform files written by ``tests/cases/wake_waves.tcl`` (settling just inside and outside 10 mV in both signs, the later of ready and settling in both orders, a drift just inside and outside 1 mV, each void rule just inside and outside its limit, missing, garbled and short files), every deck to the block's pins and labelled nets (R22), and an ``.op`` with ``en`` high from the loop's zero state (``.nodeset``, ``tests/cases/startup_op.spice``) to the sized supply current within 10 % at every corner on both kits. Since the crossings change the same ``.op`` also runs at slow_cold. Its control, the same ``.op`` without the injector and its comparator, also ends at the sized current, so it does not show that the injector is what starts the loop; it is a listed miss in signoff/pending, and the fault no_startup_kick and the wake row at slow_cold are the injector's tests.

Swing
-----

The swing is the range of differential output over which the differential gain at 1 Hz stays at or above 60 dB. The row asks for 2.8 Vpp at every corner. We hold 3.0 Vpp at all seven corners of the tool, so that the current sources and cascodes stay out of their knees where the gain row is read.

The swing bench
~~~~~~~~~~~~~~~

``benches/swing.spice`` keeps the loads, the DC loop and the common-mode servo of the ac bench, with both phases low. A source of vd/2 in series with each feedback inductor makes the loop hold outp - outn at vd while the inputs stay at VICM. Each step takes an ``.op`` and one ``.ac`` point at 1 Hz:

- first at zero, then outward in each direction in steps of 0.5 V of forced output until the gain falls below 60 dB or the forced value reaches the supply;
- then three halvings of the last step, so that the two steps that bracket 60 dB lie 62.5 mV apart.

The sources are moved with ``alter``, which needs no ``reset`` and no new parse of the circuit. Each step is written to ``swing.txt`` in the run folder (forced value, the ``.op``'s differential output, gain in dB), and ``bowstrip measure-swing``, the bench's post script, reads it. Each edge is interpolated in dB between the last step at or above 60 dB and the first below it, walking outward from zero, at the ``.op``'s differential output. It prints ``gain_zero_db``, ``edge_low``, ``edge_high`` and ``swing_vpp``, the width between the edges.

A gain below 60 dB at zero, a gain still at or above 60 dB at the supply, a search that ends short of the supply above 60 dB, a missing step at zero, a side without a step, two steps at one forced value, a garbled line or a missing file fail the measure: it prints no ``swing_vpp`` and exits with 1, and the row fails. The edges lie at 1.5 to 2.7 V of differential output on both kits, beyond a fixed sweep of 1.8 V (R26).

One run on the schematic takes about 10 s on one ngspice thread. During this change a sweep of the same bench in steps of 0.1 V with ``alterparam`` and ``reset`` (45 steps, 40 s) read 4.247 Vpp at tt on SKY130 on the sizing of 08c32e4, and the search above read 4.251 Vpp from 17 steps.

Rows
~~~~

The row ``swing`` runs at the three corners of the specification in both configurations. The project's row ``swing_fast_hot`` runs at the crossing fast_hot, as fast_cold's corner at 3.0 V and 125 C. The other crossing with fast passives, slow_fast_passives, is ss with fast passives, which no corner of the specification has, and signoff's ``at`` can set only the supply, the temperature and parameters. A corner added to the project's configuration would run every locked row there as well. That row is therefore listed in signoff/pending with a reason that starts with ``tool:``, and tests swing-6.sky130 and swing-6.sg13g2 run the swing bench at slow_fast_passives through ``signoff sim`` and hold it to 2.8 Vpp instead. ``make crossings`` runs the bench at all four crossings.

Prediction and figures
~~~~~~~~~~~~~~~~~~~~~~

The sizer predicts the swing where the gain that it computes from the tables, with every source and cascode at the VDS that the forced output puts it at, falls to 60 dB (doc/sizing.rst, Swing). The swing it took before, where the cascodes reach VDSAT (the knee), erred both ways: 9 % high at slow_hot and 11 to 12 % high at the crossings with fast passives on SKY130, 8 % low at slow_hot on SG13G2.

Before: the sizing of 08c32e4, its knee from ``bowstrip predict`` and the bench by ``signoff sim --schematic`` of the swing bench of 77ad51a on its netlists. After: the sizing of 461c938, the prediction from ``bowstrip predict`` and the bench from the CI run at 461c938 (tt, slow_hot, fast_cold, fast_hot) and ``make crossings`` at 461c938 (slow_cold and the passive crossings). The CI run and ``make crossings`` at 77ad51a, whose sizing differs only in the timer capacitor, gave the same figures. Error is the prediction less the bench, over the bench.

.. list-table::
   :header-rows: 1

   * - kit, corner
     - before: knee / bench, Vpp
     - after: predicted / bench, Vpp
     - error after
   * - SKY130 tt
     - 4.46 / 4.251
     - 4.409 / 4.427
     - -0.4 %
   * - SKY130 slow_hot
     - 3.46 / 3.168
     - 3.357 / 3.375
     - -0.5 %
   * - SKY130 fast_cold
     - 5.28 / 5.113
     - 5.276 / 5.308
     - -0.6 %
   * - SKY130 slow_cold
     - 4.48 / 4.273
     - 4.370 / 4.392
     - -0.5 %
   * - SKY130 fast_hot
     - 3.07 / 2.755
     - 3.097 / 3.103
     - -0.2 %
   * - SKY130 slow_fast_passives
     - 3.06 / 2.740
     - 3.174 / 3.178
     - -0.1 %
   * - SKY130 fast_slow_passives
     - 5.47 / 5.314
     - 5.384 / 5.411
     - -0.5 %
   * - SG13G2 tt
     - 4.30 / 4.553
     - 4.401 / 4.414
     - -0.3 %
   * - SG13G2 slow_hot
     - 3.30 / 3.594
     - 3.391 / 3.419
     - -0.8 %
   * - SG13G2 fast_cold
     - 5.03 / 5.256
     - 5.065 / 5.127
     - -1.2 %
   * - SG13G2 slow_cold
     - 4.24 / 4.453
     - 4.269 / 4.359
     - -2.1 %
   * - SG13G2 fast_hot
     - 3.10 / 3.409
     - 3.176 / 3.204
     - -0.9 %
   * - SG13G2 slow_fast_passives
     - 3.08 / 3.382
     - 3.136 / 3.164
     - -0.9 %
   * - SG13G2 fast_slow_passives
     - 5.16 / 5.374
     - 5.184 / 5.265
     - -1.5 %

Every corner and crossing of both kits now has at least 3.0 Vpp on the schematic; the least is 3.103 Vpp on SKY130 and 3.164 Vpp on SG13G2. Before, SKY130 missed the row itself at both crossings with fast passives (2.755 and 2.740 Vpp). On SG13G2 at fast_cold, slow_cold and fast_slow_passives the predicted edge is where a cascode would fall below 0.1 V of VDS, the lowest of the tables, with the gain still at 63 to 64 dB, so the prediction reads 1 to 2 % low there. At the corners that bind, the gain reaches 60 dB first on both kits.

Gain at 1 Hz against the differential output, drawn by ``doc/plots/swing.py`` from the ``swing.txt`` of the runs above (the ticks mark the 60 dB edges):

.. image:: plots/swing_sky130.svg

.. image:: plots/swing_sg13g2.svg

Checks and tests
~~~~~~~~~~~~~~~~

- ``bowstrip check`` runs the swing bench at the three corners and compares the prediction within 25 % (figure stage; tests check-1.18 to check-1.21 at 24.9 % and 25.1 % in both signs, check-3.5 for a run that measured no swing).
- Test swing-1.1 holds the measure to a hand reading of the gain curve of the SKY130 run at tt on the sizing of 08c32e4: 60 dB lies between 2.12455 V at 60.0627 dB and 2.18697 V at 55.8879 dB, at 2.1255 V a side, so 4.251 Vpp. A factor of 2 or a swapped edge would read 2.125 or -4.251.
- tests/swing.test holds the measure to small files in tests/cases: 60.01 dB inside and 59.99 dB outside an edge, the negative side first with unequal edges, edges beyond 1.8 V, exactly 60 dB at the supply, and each failure above (swing-1.2 to swing-3.3).
- swing-4.1 and swing-4.2 hold the sizer's gain of two sides to hand figures, with unequal sides in both orders, swing-4.3 its choice of the squeezed side in both orders, and swing-5 checks on the written sizes of both kits that the gain at the predicted edge is 60 dB and that 1 % further out it is below.

Netlist
-------

``bowstrip netlist --kit KIT`` writes the netlist from the sizes file into ``build/KIT/fdfc_ota/``: one subcircuit a row cell, which is also the LVS schematic of that row, and the top cell ``fdfc_ota`` with the pins above. The rows, top to bottom, are bias, p_tail, p_sources, p_cascodes, p_cascode_replica, ota_pair, pair_replica, n_cascodes, n_cascode_replica, ota_sinks, cmfb and wake (doc/layout.rst). A row's ports are the pins and labelled nets it reaches, in the order of the pin table, then the nets it shares with another row, in alphabetical order. Each transistor is written one instance a finger at the finger width the tables were swept at, because both kits bin or scale by the width of one instance; no instance carries m=. The poly resistors have their body on ``vss``. The writer names no kit: device lines come from the kit descriptor's instance templates.

Beside the netlist it writes ``bench_params.spice`` (vicm, the VCMREF share of VDD, the 2 pF load, the clock, the sized Cs and Cc, and the supply current that the sizer predicts at each corner as ``idd_CORNER``, which the benches and the wake measurement read) and ``op_prints.ctl``, the ngspice lines that print ID, gm, VGS, VDS and VSB of every device of class saturation.

The devices of the sizes files at commit 134ea02, as W (um) / fingers / L (um) for transistors. Their rows were split later (doc/layout.rst), and the sizes of today are in doc/sizing.rst (Rows of the strip):

.. list-table::
   :header-rows: 1

   * - device
     - row
     - type
     - SKY130
     - SG13G2
   * - M11
     - p_sources
     - pfet
     - 60 / 24 / 1
     - 40 / 16 / 1.5
   * - M14
     - p_sources
     - pfet
     - 15 / 6 / 1
     - 10 / 4 / 1.5
   * - M15
     - p_sources
     - pfet
     - 15 / 6 / 1
     - 10 / 4 / 1.5
   * - MB1
     - bias
     - pfet
     - 2.5 / 1 / 1
     - 2.5 / 1 / 1.5
   * - MB2
     - bias
     - pfet
     - 10 / 4 / 1
     - 10 / 4 / 1.5
   * - MB5
     - bias
     - pfet
     - 2.5 / 1 / 1
     - 2.5 / 1 / 1.5
   * - MR11
     - p_sources
     - pfet
     - 10 / 4 / 1
     - 10 / 4 / 1.5
   * - MR14
     - p_sources
     - pfet
     - 5 / 2 / 1
     - 5 / 2 / 1.5
   * - MB3
     - bias
     - nfet
     - 2 / 1 / 1
     - 2 / 1 / 1
   * - MB4
     - bias
     - nfet
     - 2 / 1 / 1
     - 2 / 1 / 1
   * - MB7
     - bias
     - nfet
     - 2 / 1 / 1
     - 2 / 1 / 1
   * - MS3
     - bias
     - nfet
     - 2 / 1 / 1
     - 2 / 1 / 1
   * - M12
     - ota_pair
     - pfet
     - 150 / 60 / 0.5
     - 140 / 56 / 0.4
   * - M13
     - ota_pair
     - pfet
     - 150 / 60 / 0.5
     - 140 / 56 / 0.4
   * - MR12
     - bias
     - pfet
     - 50 / 20 / 0.5
     - 70 / 28 / 0.4
   * - M20
     - ota_sinks
     - nfet
     - 24 / 12 / 3
     - 16 / 8 / 3
   * - M21
     - ota_sinks
     - nfet
     - 24 / 12 / 3
     - 16 / 8 / 3
   * - MR20
     - ota_sinks
     - nfet
     - 8 / 4 / 3
     - 8 / 4 / 3
   * - M18
     - n_cascodes
     - nfet
     - 10 / 5 / 1.5
     - 6 / 3 / 0.75
   * - M19
     - n_cascodes
     - nfet
     - 10 / 5 / 1.5
     - 6 / 3 / 0.75
   * - M16
     - p_cascodes
     - pfet
     - 17.5 / 7 / 1
     - 5 / 2 / 0.4
   * - M17
     - p_cascodes
     - pfet
     - 17.5 / 7 / 1
     - 5 / 2 / 0.4
   * - MR18
     - n_cascodes
     - nfet
     - 10 / 5 / 1.5
     - 10 / 5 / 0.75
   * - MR16
     - p_cascodes
     - pfet
     - 5 / 2 / 1
     - 2.5 / 1 / 0.4
   * - MB6
     - bias
     - nfet
     - 2 / 1 / 1.5
     - 2 / 1 / 0.75
   * - MB8
     - bias
     - pfet
     - 2.5 / 1 / 1
     - 2.5 / 1 / 0.4
   * - MS1
     - bias
     - nfet
     - 2 / 1 / 4
     - 2 / 1 / 4
   * - MS2
     - bias
     - nfet
     - 4 / 2 / 0.5
     - 4 / 2 / 0.45
   * - MS4
     - bias
     - pfet
     - 2.5 / 1 / 0.5
     - 2.5 / 1 / 0.4
   * - MG1
     - bias
     - pfet
     - 2.5 / 1 / 0.5
     - 2.5 / 1 / 0.4
   * - MC1N
     - cmfb
     - nfet
     - 0.42 / 1 / 0.5
     - 0.15 / 1 / 0.45
   * - MC1P
     - cmfb
     - pfet
     - 0.42 / 1 / 0.5
     - 0.15 / 1 / 0.4
   * - MC2N
     - cmfb
     - nfet
     - 0.42 / 1 / 0.5
     - 0.15 / 1 / 0.45
   * - MC3N
     - cmfb
     - nfet
     - 0.42 / 1 / 0.5
     - 0.15 / 1 / 0.45
   * - MC3P
     - cmfb
     - pfet
     - 0.42 / 1 / 0.5
     - 0.15 / 1 / 0.4
   * - MC4N
     - cmfb
     - nfet
     - 0.42 / 1 / 0.5
     - 0.15 / 1 / 0.45
   * - MC5N
     - cmfb
     - nfet
     - 0.42 / 1 / 0.5
     - 0.15 / 1 / 0.45
   * - MC5P
     - cmfb
     - pfet
     - 0.42 / 1 / 0.5
     - 0.15 / 1 / 0.4
   * - MC6N
     - cmfb
     - nfet
     - 0.42 / 1 / 0.5
     - 0.15 / 1 / 0.45
   * - MC7N
     - cmfb
     - nfet
     - 0.42 / 1 / 0.5
     - 0.15 / 1 / 0.45
   * - MC7P
     - cmfb
     - pfet
     - 0.42 / 1 / 0.5
     - 0.15 / 1 / 0.4
   * - MC8N
     - cmfb
     - nfet
     - 0.42 / 1 / 0.5
     - 0.15 / 1 / 0.45
   * - MI1N
     - cmfb
     - nfet
     - 0.42 / 1 / 0.5
     - 0.15 / 1 / 0.45
   * - MI1P
     - cmfb
     - pfet
     - 0.42 / 1 / 0.5
     - 0.15 / 1 / 0.4
   * - MI2N
     - cmfb
     - nfet
     - 0.42 / 1 / 0.5
     - 0.15 / 1 / 0.45
   * - MI2P
     - cmfb
     - pfet
     - 0.42 / 1 / 0.5
     - 0.15 / 1 / 0.4
   * - RB
     - bias
     - resistor
     - 1.41 x 59.57 um, 88.0 kohm
     - 1 x 107 um, 158.4 kohm
   * - RBN
     - bias
     - resistor
     - 1.41 x 205.7 um, 303.9 kohm
     - 1 x 277 um, 409.7 kohm
   * - RBP
     - bias
     - resistor
     - 1.41 x 158.8 um, 234.6 kohm
     - 1 x 254.3 um, 376.1 kohm
   * - Cc1
     - cmfb
     - capacitor
     - 14.01 x 14.01 um, 401 fF
     - 16.29 x 16.29 um, 401 fF
   * - Cc2
     - cmfb
     - capacitor
     - 14.01 x 14.01 um, 401 fF
     - 16.29 x 16.29 um, 401 fF
   * - Cs1
     - cmfb
     - capacitor
     - 9.85 x 9.85 um, 200 fF
     - 11.5 x 11.5 um, 200 fF
   * - Cs2
     - cmfb
     - capacitor
     - 9.85 x 9.85 um, 200 fF
     - 11.5 x 11.5 um, 200 fF

Testbenches
-----------

``benches/ac.spice`` and ``benches/noise.spice`` are plain ngspice decks. ``signoff run`` and ``signoff sim`` supply the models, temperature, vdd and cells, and ``[spice] include`` of each configuration adds the kit's ``bench_params.spice``; ``lib/bowstrip/bench.tcl`` assembles the same deck outside signoff for the tests and the prediction check.

- The differential loop is closed at DC through 1 GH inductors, each output to the opposite input at the input common mode of 1.1 V, and the stimulus enters through 1 F capacitors. Each output carries 2 pF to ground.
- ``cmfb`` is driven through 1 GH by a servo that obeys the loop's DC law, V(cmfb) = V(vbias) + out_cm - V(vcmref), with ``vbias`` probed in the top cell. Test bench-2.5 applies ``tests/faults/broken_servo.patch``, which reverses the sign of out_cm, to a copy of the benches: on SKY130 at tt the output common mode then sits 1.62 V below VCMREF, the gain at 1 Hz reads -14.5 dB instead of 75.9 dB and the unity-gain measure finds no crossing.
- The ac bench loads each output with the clocked load 1/(f Cs) to vcmref. It takes the operating point and the gain at 1 Hz with both phases low, then the unity-gain frequency and the phase margin with ph2 high, so that Cs sits across Cc.
- The noise bench holds both phases low, because a fully-on nfet_g5v0d10v5 switch reads low in ``.noise``, and has no clocked load. Its input noise is referred to the differential stimulus at 100 kHz.
- With both phases low the plates of Cs float. ``.option rshunt=1e12`` gives them a DC path; without it the SG13G2 ``.op`` fails to converge and ends in the bias loop's zero-current state, with the outputs near 0.1 V. The shunt loads each output about 7,000 times less than the clocked load.
- Both benches print ``cm_error_mv``, the output common mode less VCMREF at the operating point. At the marker line ``* bowstrip: operating-point prints`` the tests and the prediction check put in ``op_prints.ctl``; signoff runs the benches without it, because the probes name schematic devices.

Schematic figures against the predictions
-----------------------------------------

Schematic: ``signoff run signoff/ota_KIT.toml`` at commit 134ea02 (the ROW/schematic items, ``spec/values.csv``; the common-mode error from ``signoff sim`` of the ac bench at the same commit). Prediction: ``bowstrip predict --kit KIT`` on the same sizes file.

.. list-table::
   :header-rows: 1

   * - kit, corner
     - gain dB, sim / predicted
     - unity-gain MHz
     - phase margin deg
     - noise nV/rtHz
     - common-mode error mV
   * - SKY130 tt
     - 75.87 / 77.1
     - 15.61 / 16.70
     - 83.9 / 83.0
     - 19.44 / 19.6
     - -0.36
   * - SKY130 slow_hot
     - 72.88 / 73.8
     - 13.26 / 14.52
     - 84.4 / 82.4
     - 22.88 / 22.6
     - -0.72
   * - SKY130 fast_cold
     - 78.62 / 79.0
     - 19.26 / 20.26
     - 83.3 / 83.1
     - 17.23 / 17.1
     - -0.20
   * - SG13G2 tt
     - 76.13 / 76.3
     - 12.21 / 12.40
     - 86.6 / 86.2
     - 18.30 / 18.2
     - -0.17
   * - SG13G2 slow_hot
     - 75.16 / 75.3
     - 10.77 / 11.10
     - 87.0 / 85.7
     - 22.75 / 22.7
     - -0.18
   * - SG13G2 fast_cold
     - 77.03 / 77.3
     - 17.14 / 17.12
     - 86.0 / 86.3
     - 13.76 / 13.7
     - -0.18

Every binding row that the benches measure holds on the schematic at every corner on both kits, and the noise stretch row as well. Since the crossings change the SKY130 sizing misses the noise stretch row, 25.9 nV/rtHz at slow_hot in the signoff run at f0e9fc5 and 25.2 nV/rtHz in the signoff run at 461c938, with the swing held at its 60 dB edge, for the reason given in doc/sizing.rst (Corners and crossings); SG13G2 meets it at 22.7 nV/rtHz. The sizer predicts the unity-gain frequency up to 9.5 % high (SKY130 slow_hot) and the gain up to 1.2 dB high (SKY130 tt); its noise is within 2 % everywhere. The prediction check (signoff/pending) will hold these within its 20 % and 6 dB.

Second simulation of the operating-point prints: test bench-2.2 takes M12's VGS, VDS and VSB as the ac bench prints them at tt and runs one finger alone at that bias. On SKY130 the bench gives 15.957 uA and 276.09 uS for M12, the single finger 0.265954 uA and 4.60145 uS times 60 fingers, the same to 0.01 %; on SG13G2 9.2114 uA and 203.03 uS against 56 fingers of 0.164489 uA and 3.62546 uS. Test bench-2.3 shows that half the finger count misses by far more than the 1 % bound.

The offset bench is not built yet; signoff/pending lists it. The swing bench is described under Swing and the wake bench under Wake-up above.
