KIT ?= sky130
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIZES = build/$(KIT)/fdfc_ota/sizes.tcl
# Drawn rows of each kit; SG13G2 has none yet.
CELLS_sky130 = bias p_tail p_sources p_cascodes p_cascode_replica ota_pair pair_replica n_cascodes \
	n_cascode_replica ota_sinks cmfb wake
CELLS_sg13g2 =
CELLS = $(CELLS_$(KIT))
GDS = $(CELLS:%=build/$(KIT)/gds/%.gds)
NETLISTS = $(KITS:%=build/%/fdfc_ota/fdfc_ota.spice)
LAYOUT_SOURCES = layout/build.tcl layout/row_plan.tcl $(wildcard layout/$(KIT)/*.tcl) $(SIZES)
KITS = sky130 sg13g2
JOBS ?= $(shell nproc)
SWEEP_SOURCES = bin/bowstrip lib/bowstrip/kit.tcl lib/bowstrip/raw.tcl lib/bowstrip/sweep.tcl
SIZER_SOURCES = bin/bowstrip $(wildcard lib/bowstrip/*.tcl) designs/fdfc_ota/design.tcl

.PHONY: all main lock size predict netlist layout tables test signoff check crossings sweep-timing clean pdk \
	stage-tables stage-size stage-netlist stage-layout stage-check stage-signoff

all: main

# MAIN JOB
# The whole chain on one kit from a fresh clone, one line a stage; each
# stage's output goes to build/KIT/main/STAGE.out, and the sign-off verdict
# comes last.
MAIN_STAGES = tables size netlist layout check signoff
MAIN_LOGS = build/$(KIT)/main

main: | pdk
	@mkdir -p $(MAIN_LOGS)
	@for stage in $(MAIN_STAGES); do \
	    start=$$(date +%s); \
	    if ! $(MAKE) --no-print-directory stage-$$stage > $(MAIN_LOGS)/$$stage.out 2>&1; then \
	        echo "main: $(KIT): $$stage failed after $$(( $$(date +%s) - start )) s, its output is in $(MAIN_LOGS)/$$stage.out"; \
	        tail -15 $(MAIN_LOGS)/$$stage.out; \
	        exit 1; \
	    fi; \
	    echo "main: $(KIT): $$stage done in $$(( $$(date +%s) - start )) s"; \
	done; \
	tail -1 $(MAIN_LOGS)/signoff.out

stage-tables: build/$(KIT)/tables/stamp
stage-size: build/$(KIT)/fdfc_ota/sizes.tcl
	bin/bowstrip predict --kit $(KIT)
stage-netlist: build/$(KIT)/fdfc_ota/fdfc_ota.spice
stage-layout: $(GDS)
stage-check: check
stage-signoff:
	signoff run signoff/ota_$(KIT).toml

lock:
	rsync -rl --exclude pending ../shared/lock/ .

pdk:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(MAGICRC)" || { echo "no Magic set-up at $(MAGICRC)" >&2; exit 1; }

# Both kits, so that the tests find the sizes of each.
size: $(KITS:%=build/%/fdfc_ota/sizes.tcl)

build/%/fdfc_ota/sizes.tcl: build/%/tables/stamp $(SIZER_SOURCES) signoff/ota_%.limits.toml kits/%.tcl
	bin/bowstrip size --kit $*
	@test -s $@ || { echo "size: $@ was not written" >&2; exit 1; }

predict: size
	bin/bowstrip predict --kit sky130
	bin/bowstrip predict --kit sg13g2

# Every row cell, the top cell and the bench parameters of each kit; the
# row cells are also the LVS schematics of the drawn rows.
netlist: $(NETLISTS)

build/%/fdfc_ota/fdfc_ota.spice: build/%/fdfc_ota/sizes.tcl $(SIZER_SOURCES)
	bin/bowstrip netlist --kit $*

layout: $(GDS) netlist

build/$(KIT)/gds/%.gds: $(LAYOUT_SOURCES) | pdk
	@mkdir -p $(@D)
	@rm -f $@
	echo 'source layout/build.tcl; layout::main $(KIT) $(SIZES) $(@D) $*' \
	    | magic -dnull -noconsole -rcfile $(MAGICRC) > build/$(KIT)/gds/$*.out 2>&1 \
	    || { tail -5 build/$(KIT)/gds/$*.out >&2; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written" >&2; exit 1; }

# One stamp a kit, so that make -j2 sweeps both kits at once.
tables: $(KITS:%=build/%/tables/stamp)

build/%/tables/stamp: kits/%.tcl $(SWEEP_SOURCES) | pdk
	bin/bowstrip sweep --kit $* --jobs $(JOBS)
	@touch $@

test: tables size netlist
	tclsh tests/all.tcl

signoff: layout netlist
	signoff run signoff/ota_$(KIT).toml

# The prediction check of one kit against the netlist of its sizes.
check: build/$(KIT)/fdfc_ota/fdfc_ota.spice
	bin/bowstrip check --kit $(KIT) --jobs $(JOBS)

# The ac, noise, swing and wake benches at every crossing of one kit, on the
# schematic, outside CI; the table goes to build/KIT/crossings/table.md.
crossings: build/$(KIT)/fdfc_ota/fdfc_ota.spice
	tclsh benches/crossings.tcl $(KIT)

sweep-timing: | pdk
	tclsh benches/sweep_timing.tcl sky130 $(JOBS)
	tclsh benches/sweep_timing.tcl sg13g2 $(JOBS)

clean:
	rm -rf build
