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
	$(PYTHON) tools/operating_point.py --output doc/operating_point.txt

# run every bench once at the crossings that the five corners leave out
crossings: netlists layout model
	$(PYTHON) tools/crossings.py --output doc/crossings.txt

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
