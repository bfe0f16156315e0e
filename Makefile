# hometone build, tests and sign-off

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl cells layout picture plots flow test tools-test logic signoff times demo reference crossings clean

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

# datasheet plots from one sign-off run's folder, written into doc/plots
RUN_DIR ?= build/signoff/hometone
plots:
	@test -n "$(RUN_NAME)" || { echo 'make plots: give RUN_NAME, the run that every plot names' >&2; exit 1; }
	tclsh tools/plots.tcl --run $(RUN_DIR) --name "$(RUN_NAME)" --out doc/plots

# search logic through the stock OpenROAD flow, in build/flow
flow:
	tclsh flow/ctrl.tcl

tools-test:
	tclsh tests/run_tests.tcl

# search logic: reset test in Icarus and the testbench on the model
LOGIC_BUILD ?= build/logic
LOGIC_PARAMS ?= model/params/tt.txt
logic:
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -s ctrl_reset -o $(LOGIC_BUILD)/ctrl_reset.vvp tests/ctrl_reset.sv rtl/hometone_ctrl.sv
	vvp -n $(LOGIC_BUILD)/ctrl_reset.vvp
	iverilog -g2012 -Wall -s ctrl_bench -o $(LOGIC_BUILD)/ctrl_bench.vvp tests/ctrl_bench.sv model/hometone_model.sv rtl/hometone_ctrl.sv
	vvp -n $(LOGIC_BUILD)/ctrl_bench.vvp +model_params=$(LOGIC_PARAMS)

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

# shortest bench of each block, and the tone at both clock ends, at the
# crossings beyond the three corners, each at its own supply and temperature
CROSSING_BENCHES ?= window window_ac tg buffer2_dc buffer2_ac bias_dc clkgen_tran comparator_tran offset hold core_start coeff pm
crossings: all
	$(SIGNOFF) sim crossings/hometone.toml $(CROSSING_BENCHES) --corner ff_hot_low --at vdd=1.62 --at temp=100 --samples 0 -j 4 --out build/crossings/ff_hot_low; \
	$(SIGNOFF) sim crossings/hometone.toml $(CROSSING_BENCHES) --corner ss_cold_rc_low --at vdd=1.62 --at temp=-40 --samples 0 -j 4 --out build/crossings/ss_cold_rc_low; \
	$(SIGNOFF) sim crossings/hometone.toml $(CROSSING_BENCHES) --corner ff_hot_rc_high --at vdd=1.98 --at temp=100 --samples 0 -j 4 --out build/crossings/ff_hot_rc_high; \
	$(SIGNOFF) sim crossings/hometone.toml tone --corner ff_hot_low --at vdd=1.62 --at temp=100 --at fclk=2.5e6,25e6 -j 2 --out build/crossings/tone_ff_hot_low; \
	$(SIGNOFF) sim crossings/hometone.toml tone --corner ss_cold_rc_low --at vdd=1.62 --at temp=-40 --at fclk=2.5e6,25e6 -j 2 --out build/crossings/tone_ss_cold_rc_low; \
	$(SIGNOFF) sim crossings/hometone.toml tone --corner ff_hot_rc_high --at vdd=1.98 --at temp=100 --at fclk=2.5e6,25e6 -j 2 --out build/crossings/tone_ff_hot_rc_high

clean:
	rm -rf build
