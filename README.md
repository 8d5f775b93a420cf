# bowstrip-sizer

bowstrip-sizer is a Tcl tool for sizing the amplifiers of a duty-cycled sensor front end from gm/ID tables built with ngspice, in the same way on SKY130 and IHP SG13G2. The tables and their look-up exist on both kits (doc/tables.rst), and the sizer sizes the OTA and predicts its figures on both (doc/sizing.rst), and the netlist writer writes what it sized, which the ac and noise benches simulate on both kits (doc/fdfc_ota.rst), and the prediction check holds the tables, every device and the figures to ngspice on both kits (doc/sizing.rst). The first design is the fully differential folded-cascode OTA of the hyperthermia sensor thesis (An Integrated Circuit Biosensor for Hyperthermia Cancer Treatment, Chapter 4), with switched-capacitor common-mode feedback, complementary biasing and a fast wake-up after power gating. It is drawn as a fixed-width strip of our own Magic Tcl leaf cells, one row a cell.

What exists today on SKY130, top to bottom of the strip (doc/layout.rst):

| cell | devices | drawn | state |
|---|---|---|---|
| bias | constant-gm core MB1 to MB8, poly resistors RB, RBN and RBP, start-up MS1 to MS5, power gates MG1 and MG2 | composed from leaf cells | DRC, LVS and extraction pass in `signoff run` |
| p_tail | the tail M11 and the replica tail MR11 | matched row | the same |
| p_sources | M14, M15 and the replica source MR14 | matched row | the same |
| p_cascodes | M16, M17 | matched row, separate sources | the same |
| p_cascode_replica | MR16 | matched row | the same |
| ota_pair | M12, M13 | matched row | the same |
| pair_replica | MR12 | matched row | the same |
| n_cascodes | M18, M19 | matched row, separate sources | the same |
| n_cascode_replica | MR18 | matched row | the same |
| ota_sinks | M20, M21 and the replica sink MR20 | matched row | the same |
| cmfb | transmission gates, clock inverters, Cc and Cs | composed from leaf cells | the same |
| wake | timer capacitor, inverters, NOR and precharge switches | composed from leaf cells | the same |
| fdfc_ota | the whole OTA | no, the tiler is not built | its schematic meets every binding row that has a bench at every corner in `signoff run`; its extracted rows fail cm_settling |

The rows are built from the sizes file that `bin/bowstrip size` writes, which plans every matched row through the row plan of the layout, and `bin/bowstrip netlist` writes from it the netlist of every row and of the top cell, which is the rows' LVS schematic and what the ac and noise benches simulate. Matched rows are drawn by the row cell (`layout/sky130/row.tcl`), and the bias, CMFB and wake-up rows by the row composer (`layout/sky130/compose.tcl`) from our own leaf cells: a transistor, a transmission gate, an inverter, a MIM capacitor and pair, and a poly resistor drawn as straight segments. Everything not built or not met is listed in `signoff/pending`.

## gm/ID tables

`bin/bowstrip sweep --kit sky130` (or `--kit sg13g2`) sweeps the 3.3 V nfet and pfet of the kit at tt, slow_hot and fast_cold and at the crossings slow_cold and fast_hot, and writes one table a device and corner under `build/KIT/tables/`. The crossings slow_fast_passives and fast_slow_passives take the tables of slow_hot and fast_cold with their own passives. The kit descriptors are in `kits/`, the package in `lib/bowstrip/`. `::bowstrip::table::lookup` reads a table at a given L, VDS and VSB from gm/ID or VGS; between swept values it reads each neighbouring row at the request's overdrive and blends ID/W and the noise in log space, so that it holds to 5 % of a fresh `.op` off the grid. Tables are build products and are not committed.

## Sizing

`bin/bowstrip size --kit KIT` sizes the OTA of `designs/fdfc_ota/design.tcl` against the locked specification, at its three corners and the four crossings of the kit descriptor, and writes `build/KIT/fdfc_ota/sizes.tcl` and the report `size.txt`; `bin/bowstrip predict --kit KIT` writes every device's operating point and the figures at each corner to `predict.txt`. `make size` sizes both kits and `make predict` prints both predictions.

## Netlist and benches

`bin/bowstrip netlist --kit KIT` writes every row cell, the top cell `fdfc_ota`, the bench parameters and the operating-point prints into `build/KIT/fdfc_ota/`; `make netlist` writes both kits. `benches/ac.spice` and `benches/noise.spice` are plain ngspice decks that `signoff run` and `signoff sim signoff/ota_KIT.toml ac` run at every corner.

## Prediction check

`bin/bowstrip check --kit KIT` holds the sizer to ngspice in three stages and stops at the first that fails. The table stage compares every column the sizer reads with a fresh `.op` and `.noise` of three fingers at three bias points a device and corner. The device stage compares the predicted ID, gm and VGS of every device of class saturation with the `.op` of the ac bench, and holds the dummies, start-up and timer devices below 1 % of the tail current. The figure stage compares gm12, the unity-gain frequency and the noise with the ac and noise benches and prints both gains. The bounds are 20 %, 25 mV for VGS and 6 dB for the gain. The check prints every row and writes it to `build/KIT/check/check.txt`; `--sizes FILE` takes the predictions from another sizes file, while the circuit stays the netlist in `build/KIT/fdfc_ota/`. `make check` runs it on one kit.

`bin/bowstrip measure-wake --kit KIT` is the post script of the wake benches (`benches/wake.spice`, `benches/wake_late.spice`): it reads the waveforms a run wrote (`wake.txt` in `$SIGNOFF_DIR`) and the kit's `bench_params.spice`, prints the settling of the output common mode, the supply current, the release and the settling of each bias line, and for a run that a rule of the plan voids prints its reasons, the whole run as `cm_settle_us` and no `idd_ua`. doc/fdfc_ota.rst (Wake-up) gives the circuits, the rules and the figures.

`bin/bowstrip measure-swing` is the post script of the swing bench (`benches/swing.spice`): it reads the steps a run wrote (`swing.txt` in `$SIGNOFF_DIR`, or `--dir DIR`) and prints the gain at zero, both 60 dB edges interpolated in dB, and `swing_vpp`; a gain below 60 dB at zero or still at or above it at the supply fails the run. doc/fdfc_ota.rst (Swing) gives the bench and the figures, and doc/sizing.rst (Swing) the sizer's prediction at the 60 dB edge.

## Sign-off

The project needs the `signoff` command. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the state of this design today.

## Commands

Main job on the default design (builds the tables and the sizes, writes the netlists, draws the rows, runs the prediction check and then sign-off on SKY130, one line a stage and the sign-off verdict last; `make KIT=sg13g2` does the same for SG13G2, where no row is drawn yet):

    make

Tests (they build the tables, sizes and netlists of both kits first):

    make test

Failing cases that stay in are the rows `bowstrip:miss:TEST` of `signoff/pending`. `tests/all.tcl` prints each with its reason and does not count it as failed; a pending list it cannot read fails the run.

`make tables` builds the tables of both kits (`make -j2 tables JOBS=N` runs the kits at once with N ngspice runs each). `make sweep-timing` times the sweep against the same decks run by ngspice alone, and `tclsh benches/table_check.tcl KIT` compares the tables with a second simulation. `tclsh benches/lookup_scan.tcl` holds the look-up between swept lengths to fresh runs on both kits (doc/tables.rst). `tclsh benches/bias_op.tcl KIT` compares the sizer's bias core with ngspice at the three corners. `make crossings KIT=KIT` runs the ac, noise, swing and wake benches once at every crossing on the schematic, outside CI, and writes `build/KIT/crossings/table.md`. `make lock` copies the locked specification from the shared folder; CI never does.

## Requirements

| tool | use |
|---|---|
| signoff | sign-off of the configurations in signoff/ |
| Magic with the sky130A set-up under `$PDK_ROOT` | draws the leaf cells and writes GDS |
| sky130A and ihp-sg13g2 ngspice models under `$PDK_ROOT` | the sweeps of both kits |
| Netgen, KLayout | called by signoff for LVS and DRC |
| ngspice 45 with OSDI | the sweeps, the table and bias-core checks and the benches |
| tclsh 8.6 with tcllib | the tool and its tests |

`PDK_ROOT` must point at the folder that holds sky130A and ihp-sg13g2. `.ci/run` installs tcl, tcllib, rsync and make from Debian and checks that the rest is present. No package had to be replaced by another.
