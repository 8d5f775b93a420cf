KIT ?= sky130
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIZES = designs/fdfc_ota/$(KIT)/cells.tcl
CELLS = ota_pair ota_sinks
GDS = $(CELLS:%=build/$(KIT)/gds/%.gds)
LAYOUT_SOURCES = layout/build.tcl layout/row_plan.tcl $(wildcard layout/$(KIT)/*.tcl) $(SIZES)

# corner name, model section, temperature, supply
CORNERS = tt:tt:27:3.3 slow_hot:ss:125:3.0 fast_cold:ff:-40:3.6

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

# One ngspice run a corner, each in its own folder.
first-sizes: | pdk
	@for corner in $(CORNERS); do \
	    set -- $$(echo $$corner | tr : ' '); \
	    dir=build/$(KIT)/first_sizes/$$1; mkdir -p $$dir; \
	    printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice %s\n.temp %s\n.param vdd=%s\n' \
	        "$(PDK_ROOT)" $$2 $$3 $$4 > $$dir/corner.spice; \
	    (cd $$dir && ngspice -b ../../../../benches/first_sizes.spice > run.out 2>&1) & \
	done; wait
	@for corner in $(CORNERS); do \
	    name=$${corner%%:*}; out=build/$(KIT)/first_sizes/$$name/run.out; \
	    grep -q '^sink_ratio = ' $$out || { echo "first-sizes: $$name did not finish, see $$out" >&2; exit 1; }; \
	    echo "== $$name"; grep -E '^[a-z0-9_]+ = ' $$out; \
	done

clean:
	rm -rf build
