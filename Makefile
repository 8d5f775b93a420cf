KIT ?= sky130
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIZES = designs/fdfc_ota/$(KIT)/cells.tcl
CELLS = ota_pair ota_sinks
GDS = $(CELLS:%=build/$(KIT)/gds/%.gds)
LAYOUT_SOURCES = layout/build.tcl layout/row_plan.tcl $(wildcard layout/$(KIT)/*.tcl) $(SIZES)
KITS = sky130 sg13g2
JOBS ?= $(shell nproc)
SWEEP_SOURCES = bin/bowstrip $(filter-out lib/bowstrip/table.tcl,$(wildcard lib/bowstrip/*.tcl))

.PHONY: all lock layout tables test signoff check first-sizes sweep-timing clean pdk

all: signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .

pdk:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(MAGICRC)" || { echo "no Magic set-up at $(MAGICRC)" >&2; exit 1; }

layout: $(GDS)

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

test: tables
	tclsh tests/all.tcl

signoff: layout
	signoff run signoff/ota_$(KIT).toml

check: test signoff

first-sizes: | pdk
	tclsh benches/first_sizes.tcl build/$(KIT)/first_sizes

sweep-timing: | pdk
	tclsh benches/sweep_timing.tcl sky130 $(JOBS)
	tclsh benches/sweep_timing.tcl sg13g2 $(JOBS)

clean:
	rm -rf build
