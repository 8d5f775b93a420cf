Sizing notes
============

First sizes
-----------

The first two rows were sized by hand from the plan's budgets, before the sizer exists. They live in ``designs/fdfc_ota/sky130/cells.tcl`` (layout) and the two schematics beside it, and the sizer will replace them.

The input pair takes 6.5 uA a side from a 13 uA tail and needs about 110 uS at tt. A 40 um by 1 um pfet_g5v0d10v5 sits at a gm/ID of about 17 there, in moderate inversion, which gives 16 fingers of 2.5 um for each device and a row that nearly fills a 50 um strip. Each sink carries its half of the tail and a 13 uA output branch, 19.5 uA in all. At 16 um by 2 um it runs at a gm/ID of about 8, which keeps its gm, and so its share of the noise, below that of the pair. The replica is one unit of the same fingers, a quarter of a sink.

.. list-table:: Rows
   :header-rows: 1

   * - cell
     - device
     - W (um)
     - L (um)
     - fingers
     - pattern
   * - ota_pair
     - M12, M13
     - 40
     - 1
     - 16 each, 2.5 um
     - ABBA four times, two dummies a side
   * - ota_sinks
     - M20, M21
     - 16
     - 2
     - 8 each, 2 um
     - ABABRBABA, one dummy a side
   * - ota_sinks
     - MR20
     - 4
     - 2
     - 2, 2 um
     - R in the centre

Check with ``.op``
------------------

``benches/first_sizes.spice`` holds the pair at a 13 uA tail with both inputs at 1.1 V, the fold nodes at 0.5 V, and the sinks at the gate voltage that gives the replica 4.875 uA. It takes the two schematics, not the layouts. ``make first-sizes`` runs it once a corner, each run in its own folder, and the table gives the figures of its run of 2026-12-23. The tail current is the same 13 uA at every corner here, so slow_hot reads below the budget of 95 uS. The constant-gm bias cell will raise the current there.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_hot
     - fast_cold
     - budget
   * - gm12 (uS)
     - 109.0
     - 86.8
     - 131.0
     - 110, at least 95, about 120
   * - gm/ID of M12 (1/V)
     - 16.8
     - 13.4
     - 20.1
     -
   * - VSG of M12 (V)
     - 1.07
     - 0.94
     - 1.14
     -
   * - tail voltage (V)
     - 2.17
     - 2.04
     - 2.24
     -
   * - ID of M20 (uA)
     - 19.7
     - 20.0
     - 19.4
     - 19.5
   * - gm/ID of M20 (1/V)
     - 8.2
     - 6.4
     - 10.3
     -
   * - VDSAT of M20 (V)
     - 0.17
     - 0.22
     - 0.14
     -
   * - vbias (V)
     - 1.006
     - 0.967
     - 1.023
     -
   * - M20 to replica current
     - 4.05
     - 4.10
     - 3.98
     - 4

The test suite repeats the tt run and checks it three ways. The pair current must be half the tail within 1 % (6.503 uA). The sink-to-replica current ratio must lie within 5 % of the 16 to 4 width ratio (4.05). gm12 is compared with a second ngspice run that steps the gate of M12 by 2 mV at the same tail voltage, within 2 %. In the run of 2026-12-23 the step gave 110.4 uS against 109.0 uS from the model's own gm.
