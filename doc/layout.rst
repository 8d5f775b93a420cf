Layout
======

The OTA is drawn as a strip of fixed width (An Integrated Circuit Biosensor for Hyperthermia Cancer Treatment, Chapter 5, Figure 5-1), one row a cell. Every row spans the full strip, whose width the sizer chooses (100 um on SKY130 in the written sizing, which includes the noise row), so that the rows stack into the strip with their nets on horizontal metal2 that vertical tracks can reach anywhere along the row. Two kinds of row make the strip:

- Matched rows hold the devices of one gate length in fingers of the tables' width, mirrored about the vertical axis. They are drawn by the row cell.
- Composed rows hold the bias core, the CMFB switches and capacitors and the wake-up logic. They are placed from leaf cells by the row composer.

All are drawn by our own Magic Tcl under ``layout/sky130/``; no kit generator or kit cell is used. ``make layout`` draws every row from the sizes file into ``build/sky130/gds/``, one Magic run a row.

Matched row
-----------

``layout/row_plan.tcl`` works out the fingers and ``layout/sky130/row.tcl`` draws them. Each letter of the pattern is a unit of two fingers that share a drain, with the device's source on both sides. The pattern must read the same from both ends, which puts the centroid of every device on the axis. A device of a row may name its own source. Units of one source net share a diffusion island, and a change of source starts a new island 0.4 um away. A row of several sources also breaks at the axis where it falls between two units, so that each of two matched devices gets two islands with the same ends (A|B|B|A rather than A|BB|A). Every island is closed by one dummy finger at each end whose gate and outer region sit on the island's source. A row that does not fill the strip is centred and padded with empty space, not with dummies.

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
     - for each letter its name, gate net, drain net and optionally its own source and its total W
   * - source
     - the common source, where the devices name none
   * - body
     - the well or substrate net
   * - strip
     - strip width, in um

From bottom to top a row holds the well or substrate tap, the bottom gate bar, the diffusion with the source and drain buses over it, and the top gate bar. Each source and drain region has a contact stripe, li, mcon and a metal1 stripe with one via1 onto the bus of its net. The outer regions of an island on the body net run down to the tap, which ties the body to the source. Where no island sits on the body, the tap's metal1 is a port of its own. Each gate bar is poly, li, metal1 and metal2 over the span of its fingers, so a row takes at most two gate nets, and a row of more than one island only one, because the dummies of inner island ends tie off at the bottom bar's level. A diode's gate net takes the bus next to its bar, and a metal2 strap joins the two. A PMOS row sits in an nwell that ends 1 um inside the cell, half the 2 um spacing between HV wells of different nets.

The buses over the diffusion set the narrowest finger a row can use, 1.36 um for three buses and 1.82 um for four, well above the kit minimum of 0.42 um. ``row::plan`` refuses a narrower finger with the widths it needs. Six buses do not fit over the 2 um and 2.5 um fingers of the tables, so the tail and its replica, and each replica cascode, have rows apart from the sources and cascodes. The replica pair, as wide as one half of the input pair, also has a row of its own.

Composed row
------------

``layout/sky130/compose.tcl`` places the leaf cells of a row in two bands, each centred on the axis: transistors below, capacitors and resistors above. Between them runs a channel of metal2 tracks at a pitch of 0.46 um, one track a net. A bottom leaf brings every terminal up as a metal1 stub to its top edge, and a top leaf brings every terminal down as a metal3 stub to its bottom edge, so the two never collide. The composer extends each stub to its net's track and drops a via1 or a via2 there. A port's track runs over the whole strip and is labelled, and any other net's track spans only its pins. The design description gives the order of the leaves (``composed`` in ``designs/fdfc_ota/design.tcl``). The CMFB row places the leaves of its two sides in mirrored order about the axis, with the clock inverters at the centre and the pair of Cs between the two Cc. The leaves themselves are not flipped, so a transmission gate has its NMOS on the left on both sides.

.. list-table:: Leaf cells
   :header-rows: 1

   * - kind
     - file
     - contents and limits
   * - mos
     - mos.tcl
     - one g5v0d10v5 transistor of one or more fingers, with its own tap, gate bar and source and drain straps. W at least 0.42 um, L at least 0.5 um. The body is a pin of its own, so a PMOS may sit in a well on its source (MB2).
   * - tgate
     - tgate.tcl
     - an NMOS and a PMOS between the same two nets, the PMOS mirrored beside the NMOS, for the CMFB and precharge switches
   * - inverter
     - inverter.tcl
     - an NMOS and a PMOS with common gate and drain, for the clock inverters and the timer's inverters
   * - mim, mim_pair
     - mim.tcl
     - one square cap_mim_m3_1 of a given side (at least 2 um), or two mirrored about their centre line with the same surroundings each. The top plate comes down through via3 to its stub. The bottom plate keeps 1.05 um from the leaf's edges for the 1.2 um of capm.2b_a.
   * - polyres
     - polyres.tcl
     - res_xhigh_po_1p41 as straight horizontal segments joined at alternating ends in metal1, over a substrate tap on the body net. The body is drawn in uhrpoly with xpc heads. Magic counts 80 nm of each head in the length, so each body is drawn 0.16 um short of its netlist length. The shortest segment is 0.51 um, because a shorter body breaks poly.1a.

Sizes and schematics
--------------------

The row parameters are read from the sizes file that ``bowstrip size`` writes for each kit (``build/sky130/fdfc_ota/sizes.tcl`` on SKY130, made by ``make size``). The file is Tcl and returns a dict when it is sourced. Its lengths are in metres, except under ``rows``, where every row has its parameters in um, because the Magic boundary works in um. The sizer plans every matched row through the row plan on both kits, so a sizing whose fingers no row can draw is never written. Every matched device has a whole number of units, and only one device of a row may have an odd count, which takes the centre. The layout refuses a file that names another kit or lacks a cell it is asked to draw.

The LVS schematics are the row cells of ``bowstrip netlist`` (``make netlist``), written into the folder of the sizes file from the sizer's device list rather than from the row parameters that the layout draws, so LVS compares two views that were made apart. Each finger is an instance of its own at the finger width; LVS merges them. A poly resistor is written as the segments that its layout draws, in series, each at most 25 um long, and the sizer counts the heads of every segment in its resistance. Dummies are left out because LVS drops a device whose terminals are all on one net.

Rows drawn
----------

The rows are listed top to bottom. Each is clean in DRC, LVS with device sizes and extraction in ``signoff run signoff/ota_sky130.toml``, which gave the areas, divided here by the strip width, and the wiring capacitance of each row. The figures are those of the run at commit f0e9fc5, after the crossings change gave the bias row the start-up comparator and the sizing of seven corners. The strip is 145.80 um high.

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - size (um)
     - wiring (fF)
   * - bias
     - vdd, vss, en, vbp, vbn, vbpc, vbnc, enb
     - 100 x 23.36
     - 221.0
   * - p_tail
     - vdd, vbp, rtail, tail
     - 100 x 7.23
     - 76.5
   * - p_sources
     - vdd, vbp, rsource, srcn, srcp
     - 100 x 7.23
     - 44.7
   * - p_cascodes
     - vdd, outp, outn, vbpc, srcn, srcp
     - 100 x 7.23
     - 40.3
   * - p_cascode_replica
     - vdd, vbias, vbpc, rsource
     - 100 x 7.23
     - 11.5
   * - ota_pair
     - inp, inn, foldn, foldp, tail
     - 100 x 7.23
     - 216.7
   * - pair_replica
     - vbias, rtail
     - 100 x 7.23
     - 72.0
   * - n_cascodes
     - vss, outp, outn, vbnc, foldn, foldp
     - 100 x 4.87
     - 37.3
   * - n_cascode_replica
     - vss, vbias, vbnc, replica
     - 100 x 4.87
     - 21.0
   * - ota_sinks
     - vss, cmfb, vbias, foldn, foldp, replica
     - 100 x 4.87
     - 49.5
   * - cmfb
     - vdd, vss, outp, outn, vcmref, ph1, cmfb, vbias, ph2n
     - 100 x 29.11
     - 264.1
   * - wake
     - vdd, vss, inp, inn, outp, outn, vcmref, en, ph2, cmfb, vbias, ready, tcap, vbp, enb, ph2n
     - 100 x 35.34
     - 323.7

The pictures below are drawn from the GDS of that run by ``klayout -zz -rd gds=build/sky130/gds -rd out=doc/plots/rows -r doc/plots/rows.py``. The GDS is not committed.

.. image:: plots/rows/bias.png
   :alt: bias

.. image:: plots/rows/p_tail.png
   :alt: p_tail

.. image:: plots/rows/p_sources.png
   :alt: p_sources

.. image:: plots/rows/p_cascodes.png
   :alt: p_cascodes

.. image:: plots/rows/p_cascode_replica.png
   :alt: p_cascode_replica

.. image:: plots/rows/ota_pair.png
   :alt: ota_pair

.. image:: plots/rows/pair_replica.png
   :alt: pair_replica

.. image:: plots/rows/n_cascodes.png
   :alt: n_cascodes

.. image:: plots/rows/n_cascode_replica.png
   :alt: n_cascode_replica

.. image:: plots/rows/ota_sinks.png
   :alt: ota_sinks

.. image:: plots/rows/cmfb.png
   :alt: cmfb

.. image:: plots/rows/wake.png
   :alt: wake
