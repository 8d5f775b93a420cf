Design review
=============

The plan of the OTA was read twice before design work. The first reading gave findings R1 to R9, each taken into the plan. The second gave three cases against the common-mode loop and its benches (S1 to S3), which are worked through by hand below and taken into the design notes (fdfc_ota.rst). Nothing in either reading was simulated. The last column names what shows the fault and the fix, and says "not built yet" where that test comes with a later part.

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
     - Not built yet: ``bowstrip check`` at the three corners with the tail current within 20 %, the ac bench at slow_hot, the wake bench at every corner and at the fast-and-hot 3.0 V crossing.
   * - R2
     - With ``en`` low the bias loop rests at zero current, and leakage alone takes milliseconds to start it. The timer never fires, the precharge holds the outputs at VCMREF, and the wake bench passes on a dead block.
     - serious
     - Start-up branch that injects at least 2 uA on the ``en`` edge and turns off once the loop carries half its current. The wake bench voids a run whose final tail current is more than 10 % from its ``.op`` value.
     - Not built yet: fault no_startup_kick must fail spec:cm_settling, and the wake bench at the slow-and-cold 3.0 V crossing.
   * - R3
     - The precharge itself holds the common mode inside 10 mV, and a 100 us run ends with 37 % of the release error left, so a late release or an unsettled loop reads as a few microseconds.
     - serious
     - cm_settle_us is the later of the ``ready`` edge and the common-mode settling. The run lasts at least 12 clock periods and is void when the last two period means differ by more than 1 mV or the 1 V differential target is missed. The release error is budgeted at 5 mV.
     - Not built yet: fault slow_timer must fail spec:cm_settling, and a case that injects 5 fC into ``cmfb`` after release must read more than 5 us.
   * - R4
     - Predicted gm is gm/ID times ID by construction, so a swap of table columns either stops the sizer before any prediction or moves gm12 by less than 20 %.
     - serious
     - The prediction check first compares each table with a fresh single-device ``.op``, then every device's ID and gm, then gm12, GBW and noise. An out-of-range look-up fails the check with its own message.
     - Not built yet: fault swapped_columns through the check, and a case that doubles one device's ID/W must fail the device stage.
   * - R5
     - An output range of 0.8 V to 2.2 V gives exactly 2.8 Vpp, and the servo held the common mode at VCMREF while the real loop sits a few millivolts off, so the swing in use is below the row.
     - serious
     - The servo obeys the loop's DC law with ``vbias`` labelled in the top cell. The swing budget is 3.0 Vpp at slow_hot, and the 60 dB edges are interpolated.
     - Not built yet: the swing bench at slow_hot and at the slow-and-cold 3.0 V crossing, each with 0.2 Vpp of margin.
   * - R6
     - The input pair sets a strip of about 50 um, while the sinks need only a few micrometres of gate. Filling the strip needs fingers below the kit minimum, and halving the tail leaves its row short.
     - moderate
     - Rows may end short, centred and padded with tied-off dummies. The sizer may lengthen L within the swept range, and the tables are swept at the finger widths the layout uses. The halved_tail patch turns fingers into dummies and rebuilds.
     - Unit tests row-1.1 to row-1.7 and row-3.1 to row-3.3 (padding, centring, strip and finger limits). ota_pair and ota_sinks both fill the 50 um strip, the pair with two dummies a side and the sinks with one (DRC and LVS clean in ``signoff run``). Not built yet: fault halved_tail.
   * - R7
     - Equation 4.1 of An Integrated Circuit Biosensor for Hyperthermia Cancer Treatment (Section 4.3.1) as printed multiplies Rup by Rdown, which reads 253 dB where the gain is 79 dB.
     - moderate
     - Gain is gm12 times Rup in parallel with Rdown (same section, Figure 4-4). The prediction check prints both gains and fails beyond 6 dB.
     - Not built yet: a unit test expecting 9,340 within 1 % for gm12 of 95 uS, Rdown of 140 Mohm and Rup of 330 Mohm, and the tt prediction check.
   * - R8
     - At 125 C the thermal noise alone reaches 25.3 nV/rtHz, the nfet_g5v0d10v5 flicker adds about 80 nV/rtHz for small loads, and such loads give about 5.6 mV of offset sigma. A fully-on nfet_g5v0d10v5 switch reads low in ``.noise``.
     - moderate
     - Noise budget at 125 C with the kit's flicker parameters. Load area and L follow the noise and offset rows, and the ``cmfb`` capacitance goes into the CMFB and wake-up budgets. Small-signal benches hold both phases low, and the table writer flags negative noise.
     - Not built yet: the noise stage of the prediction check at slow_hot, the noise bench and the 40-sample offset run at every corner.
   * - R9
     - The two fault rebuilds and the long wake transient take the sign-off stage to 25 to 30 minutes a kit, above its 20-minute budget.
     - moderate
     - 30 minutes a kit, the two kits in parallel, stage times printed by CI, short forms of the benches that drop no corner, sample or row.
     - ``.ci/run`` prints the time of each stage. Not built yet: the stage times of the first run that signs off a whole block, with the 2-core projection.
   * - S1
     - The precharge sets Cc but not Cs. After a long off time Cs sits near 0 V, and if the first ph2 comes after release, the empty Cs shares charge with Cc. With Cs/(Cs+Cc) = 0.2 and 0.7 V across Cc the common mode drops by 140 mV and needs about 12 periods (366 us) to come back within 10 mV. A long non-overlap gap does the same with running clocks, and the wake bench, with its clocks already running, does not see it.
     - serious
     - During precharge the ph2 switches are closed whatever the clocks do, so Cs charges together with Cc. A wake run starts the clocks after release, ph2 first.
     - Not built yet: the CMFB and wake-up rows and that wake run.
   * - S2
     - The wake bench compares the common mode with its own last-period mean. With Cs/(Cs+Cc) = 0.1 and a true final value 13 mV from VCMREF, twelve periods move the common mode by only 9 mV, the last two means differ by 0.4 mV, and the bench reads about 3 us while the output at 5 us is still 13 mV from final.
     - serious
     - The wake run is void unless the last-period mean lies within 5 mV of VCMREF and the remaining drift, the last period-to-period change times Cc/Cs, is below 1 mV. The run is lengthened as needed.
     - Not built yet: the wake bench.
   * - S3
     - The small-signal benches hold both phases low, so the switched Cs loads no output. The clocked load of 1/(f Cs), 122 Mohm for 0.25 pF at 32.768 kHz, takes a 66.5 dB reading to about 65.0 dB, and Cs during ph2 takes a 5.3 MHz unity-gain frequency to about 4.8 MHz.
     - serious
     - The ac and swing benches load each output with 1/(f Cs) to vcmref, the unity-gain frequency is taken with ph2 high, and the sizer carries both loads.
     - Not built yet: the ac and swing benches and the sizer.
