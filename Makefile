# hometone build, tests and sign-off

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl cells layout picture test tools-test signoff times demo clean

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

all: rtl cells layout

# compiled search logic for ngspice's d_cosim
rtl:
	$(MAKE) -C rtl

# generated capacitor array, checked against the committed netlist
cells:
	tclsh cells/osc_array.tcl
	git diff --exit-code -- cells/osc_array.spice

# drawn oscillator core: GDS and .mag in build/layout, Magic's log beside them
layout: build/layout/osc_core.gds

build/layout/osc_core.gds: layout/osc_core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/osc_core.tcl \
	  < /dev/null > magic.log 2>&1 || { grep '^osc_core' magic.log; exit 1; }
	grep '^osc_core' build/layout/magic.log

# picture of the drawn core for the documents
picture: layout
	$(PYTHON_EXE) layout/osc_core_png.py build/layout/osc_core.gds doc/osc_core.png

tools-test:
	tclsh tests/run_tests.tcl

# every configuration, whole
signoff: all
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

# run time of each bench in the last sign-off run
times:
	tclsh tools/run_times.tcl build/signoff/hometone

test: tools-test signoff
	$(MAKE) times

# whole circuit at tt, 25 MHz: enable, search, steady tone
demo: all
	$(SIGNOFF) sim signoff/hometone.toml calib --corner tt --at voff=0
	$(SIGNOFF) sim signoff/hometone.toml tone --corner tt --at fclk=25e6

clean:
	rm -rf build
