Bias core against ngspice
=========================

The constant-gm core (MB1 to MB4 and RB) sets every bias current of the OTA, so we hold the sizer's solution of it to an operating point from ngspice. The deck of each corner draws the four transistors as separate fingers of the sizes file and RB at its own length on the substrate, and reads the current in RB, the current in the source of MB1, vbp and vbn. The loop can also rest with no current, so a nodeset starts the ``.op`` at the sizer's vbp, vbn and rcore, and a branch current below 1 nA fails the run.

.. code-block:: sh

   tclsh benches/bias_op.tcl sky130       # runs in build/sky130/bias_op/{tt,slow_hot,fast_cold}
   tclsh benches/bias_op.tcl sg13g2

The bench exits with 1 when a current differs from ngspice by more than 10 % or a node by more than 25 mV, when a run fails, or when a figure is missing or not a number. ``tests/bias_op.test`` applies the same bounds at tt on both kits.

Figures
-------

.. list-table:: Sizer against ngspice, currents in uA and nodes in V, from ``tclsh benches/bias_op.tcl sky130`` and ``tclsh benches/bias_op.tcl sg13g2`` on the working tree at HEAD 382ebdd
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
     - MB2 branch
     - 1.519
     - 2.463
     - -38.34 %
     - 1.022
     - 0.803
     - 27.24 %
   * - tt
     - MB1 branch
     - 1.626
     - 3.918
     - -58.49 %
     - 1.274
     - 1.020
     - 24.89 %
   * - tt
     - vbp
     - 2.0657
     - 1.9095
     - 8.18 %
     - 2.4972
     - 2.5193
     - -0.88 %
   * - tt
     - vbn
     - 0.8957
     - 0.9719
     - -7.84 %
     - 0.6796
     - 0.6652
     - 2.17 %
   * - slow_hot
     - MB2 branch
     - 1.503
     - 1.831
     - -17.94 %
     - 1.219
     - 0.983
     - 24.02 %
   * - slow_hot
     - MB1 branch
     - 1.597
     - 2.340
     - -31.78 %
     - 1.408
     - 1.148
     - 22.63 %
   * - slow_hot
     - vbp
     - 1.8560
     - 1.7864
     - 3.90 %
     - 2.2247
     - 2.2513
     - -1.18 %
   * - slow_hot
     - vbn
     - 0.8320
     - 0.8712
     - -4.50 %
     - 0.6662
     - 0.6484
     - 2.74 %
   * - fast_cold
     - MB2 branch
     - 1.601
     - 3.700
     - -56.72 %
     - 1.109
     - 0.865
     - 28.27 %
   * - fast_cold
     - MB1 branch
     - 1.734
     - 7.696
     - -77.46 %
     - 1.498
     - 1.203
     - 24.57 %
   * - fast_cold
     - vbp
     - 2.3134
     - 2.0398
     - 13.41 %
     - 2.7887
     - 2.8079
     - -0.69 %
   * - fast_cold
     - vbn
     - 0.9293
     - 1.0523
     - -11.69 %
     - 0.6747
     - 0.6617
     - 1.97 %

The difference is given in % of the ngspice value. Every current is outside its bound on both kits, as are both SKY130 nodes at every corner and the SG13G2 vbp at slow_hot (26.6 mV). The check therefore fails on both kits for now.

Causes
------

At tt, MB1, MB3 and MB4 agree with their tables at the node voltages of the ngspice runs. MB2 does not, for a different reason on each kit:

- On SKY130 the pfet model gives MB2 an impact-ionisation current from its drain to its well, a large part of its channel current at the VSD it has in this loop. The tables hold the channel current alone, so the sizer misses the extra current into MB3, which raises vbn and with it the whole loop.
- On SG13G2 MB2 is in weak inversion with its source one RB drop below its well. At MB2's VSG, ID/W of the hv pmos falls by more than a decade between the swept VSB of 0 and 0.3 V, and the look-up interpolates linearly across that step, so the sizer reads MB2's current too high at a given VSG.
