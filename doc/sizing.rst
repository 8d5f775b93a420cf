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
     - constant-gm core: MB1 diode on ``vbp``, MB2 four times wider over the poly resistor RB, NMOS mirror MB3 and MB4
     - saturation, resistor
   * - MB5, MB6, RBN; MB7, MB8, RBP
     - cascode biases: a mirror feeds a diode at its cascode's density over a resistor that drops VDSAT of the device below and 0.1 V of headroom
     - saturation, resistor
   * - MR11, MR12, MR14, MR16, MR18, MR20
     - replica: copies of the tail half and of one output source, each at its own source-drain voltage, into a cascoded copy of one sink that sets ``vbias``
     - saturation
   * - MS1 to MS4, MG1
     - start-up: MS1 pulls ``vbp`` down from the ``en`` edge while the node ``kick``, charged high while ``en`` is low, stays up; MS3 discharges ``kick`` once the loop carries current. MG1 holds ``vbp`` at VDD while ``en`` is low
     - startup
   * - Cc1, Cc2, Cs1, Cs2, MC1N to MC8N, MC1P to MC7P, MI1 and MI2
     - switched-capacitor CMFB, its transmission gates and the clock inverters
     - capacitor, switch

MR12 is a PMOS diode at the pair's current density on ``vbias``, so the tail copy MR11 sees the tail's source-drain voltage less (VICM - VBIAS), about 0.2 V, instead of the full 1.3 V. The start-up draws no current once the loop runs, because ``kick`` then sits at VSS. The wake-up timer and the precharge switches are not in the description yet; signoff/pending lists them.

Method
------

The sizer works with currents that come from the bias cell, never from the specification.

- At tt it draws every width from a current density: the P mirrors on ``vbp`` (tail, sources, bias feeds, replica copies) at one density, set by the resistor of the constant-gm core, the pair at gm/ID 16 and at least as wide as its row allows, the sinks at gm/ID 7, the cascodes at 14. Mirror ratios are whole fingers, so the replica copies one sink exactly: the tail has a multiple of 2N fingers, each source a multiple of N, and the sinks units of four.
- At each corner it then solves the circuit from the tables alone: the bias core by a log scan and bisection of its loop current with the corner's resistor value, the cascode biases, the branch currents with every device at its own VDS and VSB, and the replica that sets ``vbias``. The common mode is held at VCMREF as the servo of the small-signal benches holds it, so ``cmfb`` minus ``vbias`` is the replica error.
- From the operating points it forms the thesis relations: GBW = gm12/(2 pi CL) with CL the 2 pF load, Cc, Cs (as in ph2) and the cascode drains; the folding pole (gm18 + gmb18) over the folding-node capacitance and the phase margin 90 deg - atan(GBW/pole); the DC gain gm12 (Rup || Rdown || 1/(f Cs)); the swing 4 min(out_high - VCM, VCM - out_low) where the cascodes reach VDSAT; the input noise 2 (S12 + S20 + S14)/gm12^2 from the tables' thermal and flicker densities at 100 kHz; the supply current of every branch; the switch injection as half the channel charge of a minimum NMOS switch over Cs; and the settling of each bias line, C V / I on its feed current plus 3 C/gm of its diode, after the line that feeds it.
- Each row is taken at its worst corner with the margin of the description: 3 dB of gain, 10 % of unity-gain frequency, 5 deg of phase margin, 0.2 Vpp of swing, 10 % of supply current and noise, 4 mV of the 5 mV common-mode budget, and every bias line within 1 us. The tail current is scaled until gm12 over CL just meets its need at the worst corner, and one discrete step a pass mends any other row: a longer L for the gain, more replica current for a slow ``vbias``, more core current for slow core lines, a larger Cs for injection, shorter L where a row overfills the strip. Of the sizings that pass, the one with the lowest supply current at its highest corner is kept. A second search starts from it and adds the noise row.

A sizing with no solution fails with the row, its corner and the best figure reached, and a look-up outside the tables fails with its own message.

Results
-------

Figures from ``bin/bowstrip size`` and ``bin/bowstrip predict`` for each kit at commit 382ebdd. Both kits meet every binding row with its margin. The noise row is not met on either kit, so the sizing for the binding rows is the one written.

.. list-table:: Predicted figures
   :header-rows: 1

   * - figure
     - SKY130 tt
     - SKY130 slow_hot
     - SKY130 fast_cold
     - SG13G2 tt
     - SG13G2 slow_hot
     - SG13G2 fast_cold
   * - bias core (uA)
     - 1.52
     - 1.50
     - 1.60
     - 1.02
     - 1.22
     - 1.11
   * - tail (uA)
     - 13.07
     - 12.79
     - 14.06
     - 10.30
     - 11.35
     - 12.15
   * - output branch (uA)
     - 6.17
     - 6.11
     - 6.52
     - 5.04
     - 5.57
     - 5.93
   * - gm12 (uS)
     - 116.2
     - 91.1
     - 144.3
     - 109.3
     - 91.2
     - 152.8
   * - output capacitance (pF)
     - 2.61
     - 2.61
     - 2.61
     - 2.60
     - 2.60
     - 2.60
   * - GBW (MHz)
     - 7.08
     - 5.55
     - 8.80
     - 6.68
     - 5.57
     - 9.34
   * - DC gain (dB)
     - 73.5
     - 70.3
     - 75.3
     - 70.9
     - 69.4
     - 71.9
   * - phase margin (deg)
     - 88.1
     - 88.0
     - 88.2
     - 88.5
     - 88.4
     - 88.5
   * - swing (Vpp)
     - 4.49
     - 3.55
     - 5.33
     - 4.02
     - 3.10
     - 4.61
   * - noise at 100 kHz (nV/rtHz)
     - 41.1
     - 48.6
     - 36.8
     - 35.3
     - 44.9
     - 26.8
   * - supply current (uA)
     - 35.02
     - 34.44
     - 37.36
     - 27.75
     - 30.72
     - 32.59
   * - replica error (mV)
     - -0.40
     - -0.56
     - -0.28
     - 0.12
     - 0.07
     - 0.04
   * - switch injection (mV)
     - 2.27
     - 1.90
     - 2.78
     - 1.71
     - 1.36
     - 2.12
   * - slowest bias line, vbias (us)
     - 0.78
     - 0.82
     - 0.72
     - 0.68
     - 0.65
     - 0.58

.. list-table:: Sizes (W in um, fingers, L in um)
   :header-rows: 1

   * - devices
     - SKY130
     - SG13G2
   * - M12, M13
     - 70, 28, 0.5
     - 60, 24, 0.4
   * - M11
     - 20, 8, 2
     - 20, 8, 1
   * - M14, M15
     - 10, 4, 2
     - 10, 4, 1
   * - M16, M17
     - 10, 4, 0.75
     - 5, 2, 0.4
   * - M18, M19
     - 8, 4, 1.5
     - 2, 1, 0.75
   * - M20, M21
     - 16, 8, 2
     - 16, 8, 1.5
   * - MR20
     - 4, 2, 2
     - 4, 2, 1.5
   * - MB1, MB2
     - 2.5 and 10, 1 and 4, 2
     - 2.5 and 10, 1 and 4, 1
   * - RB, RBN, RBP (kohm at tt)
     - 83.7, 235, 241
     - 102, 427, 312
   * - Cc, Cs (fF)
     - 400, 200
     - 400, 200

The supply current is 37.4 uA (SKY130) and 32.6 uA (SG13G2) at fast_cold, its highest corner. That is a third of the 120 uA row, and above the mark of about 20 uA that reference sizings with ideal bias currents suggest. Most of the difference is finger quantisation: with the replica at a quarter of a sink, each output source takes a multiple of four mirror fingers, so the output branches carry about half the tail instead of the 0.3 of the description, and the phase margin of 88 deg shows that they could carry less.

The noise row is not met. At slow_hot the sinks alone give about 26 nV/rtHz thermal and 34 nV/rtHz flicker referred to the input on SKY130, because each sink carries half the tail and a whole output branch at a gm/ID near 8. The noise search lowers the sinks' gm/ID and lengthens them, then raises the tail, and stops when a candidate leaves the tables (VSB of 1.2 V on SKY130, VDS below 0.1 V on SG13G2) or the supply row. Its best was 48.6 nV/rtHz on SKY130 for 37.4 uA and 44.3 nV/rtHz on SG13G2 for 32.0 uA.

Run time
--------

With the tables built and their caches written, ``bin/bowstrip size`` took 3.79 s on SKY130 and 2.17 s on SG13G2, and ``bin/bowstrip predict`` 0.42 s and 0.43 s, at commit 382ebdd on this 8-core machine with a load average of 0.4 (times printed in ``size.txt`` and ``predict.txt``). The goal of under 1 s is met by ``predict`` and missed by ``size``: each pass analyses three corners at about 60 ms each, and a sizing takes some twenty passes for each of its two searches.

Accuracy
--------

The bias core is compared with ngspice in doc/bias_op.rst, and the sizer's core currents are 18 % to 78 % off at every corner on both kits. On SKY130 the tables miss the impact-ionisation current of MB2, and on SG13G2 the look-up interpolates ID/W linearly across a VSB step over which it falls by a decade. Every current of the figures above scales with the core, so they carry that error until the causes are mended. Tests bias_op-1.sky130 and bias_op-1.sg13g2 fail and stay in as listed misses (tests/misses).

Tests
-----

``tests/size.test`` holds the relations against hand calculations (the R7 gain of 9,340, the cascode resistance, GBW, noise, phase margin, swing and the clocked load of Cs), the bias core on a square-law table against the constant-gm formula, the worst-corner picks with unequal values in both orders, margins just met and just missed, the errors of an unknown kit, a garbled design, a missing role, a garbled or missing specification and 500 MHz of unity-gain frequency, look-ups by ID/W, and the finger and strip limits of the written sizes on both kits. ``tests/bias_op.test`` compares the bias core with a second simulation in ngspice (doc/bias_op.rst).
