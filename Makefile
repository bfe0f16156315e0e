# hometone build, tests and sign-off

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl cells layout picture test tools-test signoff times demo reference crossings model-params model-records clean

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

build/layout/osc_core.gds: layout/osc_core.tcl cells/osc_core.spice
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/osc_core.tcl \
	  < /dev/null > magic.log 2>&1 || { grep '^osc_core' magic.log; exit 1; }
	grep '^osc_core' build/layout/magic.log
	test -s build/layout/osc_core.gds || { echo 'make layout: Magic wrote no GDS' >&2; tail -5 build/layout/magic.log >&2; exit 1; }
	sed '/^Cw[0-9]/d' cells/osc_core.spice > build/layout/osc_core_lvs.spice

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
	tclsh tools/demo.tcl

# tight-option tone at every corner and both clock ends, 5 to 10 CPU-minutes a run
REFERENCE_CORES ?= 6
reference: all
	$(SIGNOFF) sim signoff/hometone.toml reference --at fclk=2.5e6,25e6 --at cycles=336 -j $(REFERENCE_CORES) --out build/reference

# shortest bench of each block at the crossings beyond the three corners,
# each at its own corner's supply and temperature
CROSSING_BENCHES ?= window window_ac tg buffer2_dc buffer2_ac bias_dc clkgen_tran comparator_tran offset hold core_start coeff pm
crossings: all
	$(SIGNOFF) sim crossings/hometone.toml $(CROSSING_BENCHES) --corner ff_hot_low --at vdd=1.62 --at temp=100 --samples 0 -j 4 --out build/crossings/ff_hot_low; \
	$(SIGNOFF) sim crossings/hometone.toml $(CROSSING_BENCHES) --corner ss_cold_rc_low --at vdd=1.62 --at temp=-40 --samples 0 -j 4 --out build/crossings/ss_cold_rc_low; \
	$(SIGNOFF) sim crossings/hometone.toml $(CROSSING_BENCHES) --corner ff_hot_rc_high --at vdd=1.98 --at temp=100 --samples 0 -j 4 --out build/crossings/ff_hot_rc_high

# model bench at each corner and at tt over the clock range, one at a time
# (each run takes up to 2 ngspice processes), then the model's long records
MODEL_CLOCKS ?= 2.5e6,5e6,10e6,40e6
model-params: all
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim signoff/hometone.toml model --corner $$corner -j 1 --out build/model/$$corner; \
	done
	$(SIGNOFF) sim signoff/hometone.toml model --corner tt --at fclk=$(MODEL_CLOCKS) -j 1 --out build/model/clocks

model-records:
	@test -d build/model/tt || $(MAKE) model-params
	tclsh tools/model_records.tcl --runs build/model --out build/model/records

clean:
	rm -rf build
