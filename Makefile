# COEVA build, benches and tests

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORNER ?= tt
CELLS := coeva_bias coeva_control coeva_core coeva_buffer coeva_dac
BENCHES := function gain gain_control bandwidth output_cm compression offset power
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SCHEMATICS := $(wildcard cells/*.sch cells/*.sym)
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all model model-bench netlists benches $(BENCHES) gain-curve operating-point crossings model-records datasheet-figures dac-taps dac-taps-table code-records datasheet-rows layout layout-plot pytest signoff test clean

all: netlists layout model

# compile the behavioural model for ngspice
model: build/model/coeva.osdi

build/model/coeva.osdi: model/coeva.va
	mkdir -p build/model
	openvaf model/coeva.va -o $@

# fit the model at one corner and hold it to the whole VGA
model-bench: netlists layout model
	$(SIGNOFF) sim signoff/coeva.toml model --corner $(CORNER)

# netlist the leaf cells from their schematics
netlists: $(NETLISTS)

$(NETLISTS) &: $(SCHEMATICS) tools/netlist_cells.sh
	bash tools/netlist_cells.sh build/xschem $(CELLS)

# run one bench, or all of them, at one corner
$(BENCHES): netlists layout
	$(SIGNOFF) sim signoff/coeva.toml $@ --corner $(CORNER)

benches: $(BENCHES)

# run the whole VGA at typical and plot its gain against control
gain-curve: netlists layout
	$(SIGNOFF) sim signoff/coeva.toml gain_control --corner tt
	$(PYTHON) tools/plot_gain_control.py build/signoff/coeva.sim.gain_control/spec/gain_control/tt/gain_control.txt doc/gain_control.png

# record the headroom of every stacked device at the four corners
operating-point: netlists
	$(PYTHON) tools/operating_point.py

# run every bench once at the crossings that the five corners leave out
crossings: netlists layout model
	$(PYTHON) tools/crossings.py

# fit the model at the five corners and record it against the whole VGA
model-records: netlists layout model
	$(PYTHON) tools/model_records.py

# run the noise, swing and offset benches for the datasheet on the extracted core
datasheet-figures: netlists layout
	$(PYTHON) tools/datasheet_figures.py

# fit the gain-code DAC's taps to the gain law and the DAC's own output at the five corners
dac-taps: netlists layout
	$(PYTHON) tools/dac_taps.py

# refit the taps from the committed inputs in doc/dac_taps alone
dac-taps-table:
	$(PYTHON) tools/dac_taps.py --inputs-only

# record the gain against code at the five corners and plot it for the README
code-records: netlists layout
	$(PYTHON) tools/code_records.py

# gain logic testbench
LOGIC_TB_SOURCES := rtl/coeva_gain.sv tb/coeva_gain_tb.sv

.PHONY: logic-icarus logic-verilator

# compile the gain logic and its testbench afresh in Icarus, then run them
logic-icarus:
	rm -rf build/logic_tb/icarus
	mkdir -p build/logic_tb/icarus
	iverilog -g2012 -s coeva_gain_tb -o build/logic_tb/icarus/coeva_gain_tb.vvp $(LOGIC_TB_SOURCES)
	vvp -n build/logic_tb/icarus/coeva_gain_tb.vvp

# compile the gain logic and its testbench afresh in Verilator, then run them
# The build's own report goes to a log, because its summary line holds
# name=value pairs that would read as figures.
logic-verilator:
	rm -rf build/logic_tb/verilator
	mkdir -p build/logic_tb/verilator
	verilator --binary --timing --no-sched-zero-delay --build-jobs 1 --top-module coeva_gain_tb \
		--Mdir build/logic_tb/verilator -o coeva_gain_tb $(LOGIC_TB_SOURCES) \
		> build/logic_tb/verilator/build.log 2>&1 || { cat build/logic_tb/verilator/build.log; exit 1; }
	build/logic_tb/verilator/coeva_gain_tb +verilator+quiet

# gain logic flow on sky130hd
GAIN_FLOW_ORFS = env -u MAKEFLAGS -u MFLAGS TMPDIR=/tmp $(MAKE) --no-print-directory -C $(FLOW_HOME) \
	DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/flow
GAIN_FLOW_REPORTS := build/flow/reports/sky130hd/coeva_gain/base
GAIN_FLOW_TIMING := $(GAIN_FLOW_REPORTS)/corner_slow.rpt $(GAIN_FLOW_REPORTS)/corner_fast.rpt

.PHONY: flow flow-figures

# take the gain logic from its RTL to GDS, then time it one corner at a time
flow: $(GAIN_FLOW_TIMING)

$(GAIN_FLOW_TIMING) &: rtl/coeva_gain.sv $(wildcard flow/*)
	rm -rf build/flow
	mkdir -p build/flow
	@echo "flow: RTL to GDS on sky130hd, log in build/flow/flow.log" >&2
	@/usr/bin/time -v -o build/flow/time.txt $(GAIN_FLOW_ORFS) finish >build/flow/flow.log 2>&1 \
		|| { tail -n 20 build/flow/flow.log >&2; echo "flow: failed, see build/flow/flow.log" >&2; exit 1; }
	@for corner in slow fast; do \
		echo "flow: routed timing at the $$corner corner" >&2; \
		TIMING_CORNER=$$corner $(GAIN_FLOW_ORFS) run RUN_SCRIPT=$(CURDIR)/flow/corner_timing.tcl \
			RUN_LOG_NAME_STEM=corner_$$corner >>build/flow/flow.log 2>&1 || exit 1; \
		test -s $(GAIN_FLOW_REPORTS)/corner_$$corner.rpt \
			|| { echo "flow: no timing report at the $$corner corner" >&2; exit 1; }; \
	done
	@grep -E "Elapsed|User time|System time" build/flow/time.txt >&2

# print the routed block's figures
flow-figures: $(GAIN_FLOW_TIMING)
	@$(PYTHON) -m measure.flow build/flow

# gain logic for the mixed-signal bench
COSIM := build/cosim/coeva_gain_cosim

.PHONY: logic-cosim code-logic

logic-cosim: $(COSIM)

$(COSIM): benches/coeva_gain_cosim.sv rtl/coeva_gain.sv
	mkdir -p build/cosim
	iverilog -g2012 -s coeva_gain_cosim -o $@ $^

# run the mixed-signal bench of the gain logic at one corner
code-logic: netlists layout $(COSIM)
	$(SIGNOFF) sim signoff/coeva.toml code_logic --corner $(CORNER)

# every sign-off run reads the compiled logic
signoff crossings: $(COSIM)

# tabulate every row of the last sign-off run for the datasheet
RUN ?= the last sign-off run in build/signoff
datasheet-rows:
	$(PYTHON) tools/datasheet_rows.py --run "$(RUN)" --output doc/datasheet_rows.rst

# draw every cell that has a layout script into build/layout/CELL.gds
# The recipe checks for a fresh GDS because Magic exits 0 even when the
# script stops on an error.
LAYOUTS := $(patsubst layout/%.tcl,%,$(filter-out layout/draw.tcl,$(wildcard layout/coeva_*.tcl)))

layout:
	rm -rf build/layout
	@for cell in $(LAYOUTS); do \
		$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl </dev/null || exit 1; \
		test -s build/layout/$$cell.gds || { echo "layout: no build/layout/$$cell.gds was written" >&2; exit 1; }; \
	done

# plot each drawn cell for the documents
layout-plot: layout
	@for cell in $(LAYOUTS); do \
		$(PYTHON_EXE) tools/plot_layout.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

pytest: netlists layout model
	$(PYTHON) -m pytest -v tests

# sign off every configuration, then show what is still open
signoff: netlists layout model
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build
