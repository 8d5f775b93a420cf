Layout
======

The OTA is drawn as a strip of fixed width (An Integrated Circuit Biosensor for Hyperthermia Cancer Treatment, Chapter 5, Figure 5-1), one row of matched devices a cell. Every row cell spans the full strip, whose width the sizer chooses (50 um on SKY130 for the binding rows, 100 um for the written sizing with the noise row), so that the rows stack into the strip with their nets on horizontal metal2 buses that vertical tracks can reach anywhere along the row.

Matched row
-----------

``layout/row_plan.tcl`` works out the fingers, and ``layout/sky130/row.tcl`` draws them in Magic. A row is one diffusion strip of g5v0d10v5 fingers with a common source. Each letter of the pattern is a unit of two fingers that share a drain, so a pattern such as ABBAABBA interdigitates two devices about the vertical axis. The pattern must read the same from both ends, which puts the centroid of every device on the axis. One dummy finger closes each end, and more dummies are added in pairs of pitches until the row is centred in the strip. Every dummy has its gate, source and drain on the common source.

.. list-table:: Parameters
   :header-rows: 1

   * - key
     - meaning
   * - type
     - pfet or nfet
   * - wf, l
     - finger width and gate length, in um
   * - pattern
     - one capital letter a unit of two fingers
   * - devices
     - for each letter its name, gate net, drain net and, optionally, its total W
   * - source, body
     - the common source and the well or substrate net, which must be the same
   * - strip
     - strip width, in um

From bottom to top a row holds the well or substrate tap, the bottom gate bar, the diffusion with the source and drain buses over it, and the top gate bar. Each source and drain region has a contact stripe, li, mcon and a metal1 stripe with one via1 onto the bus of its net. The two outer source stripes run down to the tap, which ties the body to the source. Each gate bar is poly, li, metal1 and metal2 over the span of its fingers, so a row takes at most two gate nets. The dummies on each side have a poly bar of their own tied to the outer source stripe. A PMOS row sits in an nwell that ends 1 um inside the cell, half the 2 um spacing between HV wells of different nets.

The buses over the diffusion set the narrowest finger a row can use, 1.36 um for three buses and 1.82 um for four, well above the kit minimum of 0.42 um. ``row::plan`` refuses a narrower finger with the widths it needs.

Sizes and schematics
--------------------

The row parameters are read from the sizes file that ``bowstrip size`` writes for each kit (``build/sky130/fdfc_ota/sizes.tcl`` on SKY130, made by ``make size``). The file is Tcl and returns a dict when it is sourced. Its lengths are in metres, except under ``rows``, where every row cell has the parameters of the table above in um, because the Magic boundary works in um. The layout refuses a file that names another kit or lacks a cell it is asked to draw.

The LVS schematics are the row cells of ``bowstrip netlist`` (``make netlist``), written into the folder of the sizes file from the sizer's device list rather than from the row parameters that the layout draws, so LVS compares two views that were made apart. Each finger is an instance of its own at the finger width; LVS merges them. Dummies are left out because LVS drops a device whose terminals are all on one net.

Rows drawn
----------

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - size (um)
   * - ota_pair
     - tail, inp, inn, foldp, foldn
     - 100 x 7.23
   * - ota_sinks
     - vss, cmfb, vbias, foldp, foldn, replica
     - 100 x 4.87

The sizes are the areas that ``signoff run signoff/ota_sky130.toml`` reports for the sizes of commit cb62a71 (723 um2 and 487 um2) divided by the strip width. Both cells pass DRC and LVS there.
