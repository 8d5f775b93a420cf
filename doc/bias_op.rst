Bias core against ngspice
=========================

The constant-gm core (MB1 to MB4 and RB) sets every bias current of the OTA, so we hold the sizer's solution of it to an operating point from ngspice. The deck of each corner draws the four transistors as separate fingers of the sizes file, with the nets of the design description, and RB at its own length on the substrate. It reads the current in RB, the current in the source of MB1, vbp and vbn. The loop can also rest with no current, so a nodeset starts the ``.op`` at the sizer's vbp, vbn and rcore, and a branch current below 1 nA fails the run.

.. code-block:: sh

   tclsh benches/bias_op.tcl sky130       # runs in build/sky130/bias_op/{tt,slow_hot,fast_cold}
   tclsh benches/bias_op.tcl sg13g2

The bench exits with 1 when a current differs from ngspice by more than 10 % or a node by more than 25 mV, when a run fails, or when a figure is missing or not a number. ``tests/bias_op.test`` applies the same bounds at tt on both kits.

Figures
-------

.. list-table:: Sizer against ngspice, from ``tclsh benches/bias_op.tcl sky130`` and ``tclsh benches/bias_op.tcl sg13g2`` at commit f13bc32
   :header-rows: 1

   * - corner
     - quantity
     - SKY130 sizer
     - SKY130 ngspice
     - SKY130 difference
     - SG13G2 sizer
     - SG13G2 ngspice
     - SG13G2 difference
   * - tt
     - mb2_current (uA)
     - 1.203
     - 1.209
     - -0.45%
     - 0.916
     - 0.916
     - 0.06%
   * - tt
     - mb1_current (uA)
     - 1.299
     - 1.305
     - -0.44%
     - 1.145
     - 1.145
     - -0.04%
   * - tt
     - vbp (V)
     - 2.1925
     - 2.1916
     - 0.04%
     - 2.4524
     - 2.4522
     - 0.01%
   * - tt
     - vbn (V)
     - 0.8794
     - 0.8802
     - -0.09%
     - 0.6729
     - 0.6731
     - -0.03%
   * - slow_hot
     - mb2_current (uA)
     - 1.305
     - 1.307
     - -0.14%
     - 1.196
     - 1.195
     - 0.05%
   * - slow_hot
     - mb1_current (uA)
     - 1.397
     - 1.399
     - -0.12%
     - 1.375
     - 1.375
     - 0.04%
   * - slow_hot
     - vbp (V)
     - 1.9888
     - 1.9883
     - 0.03%
     - 2.1580
     - 2.1578
     - 0.01%
   * - slow_hot
     - vbn (V)
     - 0.8190
     - 0.8196
     - -0.07%
     - 0.6644
     - 0.6649
     - -0.08%
   * - fast_cold
     - mb2_current (uA)
     - 1.208
     - 1.220
     - -1.00%
     - 0.955
     - 0.954
     - 0.14%
   * - fast_cold
     - mb1_current (uA)
     - 1.321
     - 1.334
     - -0.97%
     - 1.300
     - 1.304
     - -0.37%
   * - fast_cold
     - vbp (V)
     - 2.4342
     - 2.4329
     - 0.05%
     - 2.7492
     - 2.7487
     - 0.02%
   * - fast_cold
     - vbn (V)
     - 0.9131
     - 0.9147
     - -0.18%
     - 0.6659
     - 0.6667
     - -0.12%

The difference is given in % of the ngspice value. Every figure lies within its bound on both kits.

Two faults were found this way
------------------------------

The first sizer missed the core current by 18 % to 78 % on both kits, for a different reason on each.

- On SKY130 the pfet model gives a device an impact-ionisation current from its drain to its body, which in the bin from L = 2 um to 4 um reaches the channel current itself at VSD = 2.3 V. The tables held the channel current alone, so the sizer missed the extra current that MB2 sent into MB3. The tables now hold the drain terminal current (doc/tables.rst).
- On SG13G2 MB2 sat in weak inversion with its source one RB drop below its well. ID/W of the hv pmos falls by more than a decade between the swept VSB of 0 and 0.3 V there, and the look-up interpolates linearly across that step, so the sizer read MB2's current 40 % high.

MB2 now sits in a well of its own on its source. It sees no body effect, and RB carries its whole drain current, body current included.
