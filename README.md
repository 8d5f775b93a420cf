# bowstrip-sizer

bowstrip-sizer is a Tcl tool for sizing the amplifiers of a duty-cycled sensor front end from gm/ID tables built with ngspice, in the same way on SKY130 and IHP SG13G2. The tables and their look-up exist on both kits (doc/tables.rst); the sizer itself is not written yet. The first design is the fully differential folded-cascode OTA of the hyperthermia sensor thesis (An Integrated Circuit Biosensor for Hyperthermia Cancer Treatment, Chapter 4), with switched-capacitor common-mode feedback, complementary biasing and a fast wake-up after power gating. It is drawn as a fixed-width strip of our own Magic Tcl leaf cells, one row of matched devices a cell.

What exists today on SKY130:

| cell | devices | drawn | state |
|---|---|---|---|
| ota_pair | M12, M13 (pfet_g5v0d10v5, L = 1 um, 40 um each) | yes | DRC, LVS and extraction pass in `signoff run` |
| ota_sinks | M20, M21 (16 um), replica MR20 (4 um), nfet_g5v0d10v5, L = 2 um | yes | DRC, LVS and extraction pass in `signoff run` |
| fdfc_ota | the whole OTA | no | listed in the configuration without a layout |

The sizes are first sizes set by hand from the plan's budgets (doc/sizing_notes.rst) until the sizer writes them. Everything not built or not met is listed in `signoff/pending`.

## gm/ID tables

`bin/bowstrip sweep --kit sky130` (or `--kit sg13g2`) sweeps the 3.3 V nfet and pfet of the kit at tt, slow_hot and fast_cold and writes one table a device and corner under `build/KIT/tables/`. The kit descriptors are in `kits/`, the package in `lib/bowstrip/`. `::bowstrip::table::lookup` reads a table at a given L, VDS and VSB from gm/ID or VGS. Tables are build products and are not committed.

## Sign-off

The project needs the `signoff` command. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the state of this design today.

## Commands

Main job on the default design (builds the layouts and runs sign-off on SKY130):

    make signoff

Tests (they build the tables of both kits first):

    make test

`make tables` builds the tables of both kits (`make -j2 tables JOBS=N` runs the kits at once with N ngspice runs each). `make sweep-timing` times the sweep against the same decks run by ngspice alone, and `tclsh benches/table_check.tcl KIT` compares the tables with a second simulation. `make first-sizes` repeats the `.op` check of the first sizes at the three corners. `make lock` copies the locked specification from the shared folder; CI never does.

## Requirements

| tool | use |
|---|---|
| signoff | sign-off of the configurations in signoff/ |
| Magic with the sky130A set-up under `$PDK_ROOT` | draws the leaf cells and writes GDS |
| sky130A and ihp-sg13g2 ngspice models under `$PDK_ROOT` | the sweeps of both kits |
| Netgen, KLayout | called by signoff for LVS and DRC |
| ngspice 45 with OSDI | the sweeps, the first-sizes check, later the benches |
| tclsh 8.6 with tcllib | the tool and its tests |

`PDK_ROOT` must point at the folder that holds sky130A and ihp-sg13g2. `.ci/run` installs tcl, tcllib, rsync and make from Debian and checks that the rest is present. No package had to be replaced by another.
