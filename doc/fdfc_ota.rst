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

The nets ``vbias`` and ``ready`` are labelled in the top cell.

Input pair
----------

The nwell of the pair is tied to the tail, so M12 and M13 see no body effect. This keeps the source-gate voltage, and with it the headroom of M11, the same as in a single-device ``.op``, at the price of the well capacitance on the tail node.

Common-mode feedback and wake-up
--------------------------------

Two capacitors Cc connect the outputs to ``cmfb``, which drives M20 and M21. Two capacitors Cs are charged to VCMREF minus VBIAS in ph1 and placed across Cc in ph2. While the wake-up timer runs, the precharge switches hold the outputs at VCMREF and ``cmfb`` at VBIAS. The ph2 switches are closed during precharge as well, whatever the clocks do, so that Cs is charged together with Cc. An empty Cs placed across Cc by a first ph2 after release would otherwise move the common mode by Cs/(Cs+Cc) of the Cc voltage, about 140 mV for a ratio of 0.2, and the refresh would take about a dozen periods to remove it.

Testbenches
-----------

The small-signal benches (ac, swing, noise) drive ``cmfb`` through a 1 GH inductor from a servo that obeys the loop's DC law. The clocked Cs loads each output with 1/(f Cs) for differential signals, so the ac and swing benches place that resistance from each output to vcmref, and the unity-gain frequency is taken with ph2 high so that Cs adds to the output capacitance. The sizer carries both loads. The noise bench holds both phases low, because a fully-on nfet_g5v0d10v5 switch reads low in ``.noise``.

The wake bench runs at least 12 clock periods. Besides the void conditions of the plan, a run is void unless the mean common mode of the last period lies within 5 mV of VCMREF and the remaining drift, the change between the last two period means times Cc/Cs, is below 1 mV. Such a run is lengthened until it qualifies. A second wake run starts the clocks only after release, with ph2 first.

These parts are not built yet. signoff/pending lists them.
