KIT ?= sky130
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIZES = designs/fdfc_ota/$(KIT)/cells.tcl
CELLS = ota_pair ota_sinks
GDS = $(CELLS:%=build/$(KIT)/gds/%.gds)
LAYOUT_SOURCES = layout/build.tcl layout/row_plan.tcl $(wildcard layout/$(KIT)/*.tcl) $(SIZES)

.PHONY: all lock layout test signoff check first-sizes clean pdk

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

test:
	tclsh tests/all.tcl

signoff: layout
	signoff run signoff/ota_$(KIT).toml

check: test signoff

first-sizes: | pdk
	tclsh benches/first_sizes.tcl build/$(KIT)/first_sizes

clean:
	rm -rf build
