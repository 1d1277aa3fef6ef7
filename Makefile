# COEVA build, benches and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
CELLS := coeva_bias coeva_control coeva_core coeva_buffer
BENCHES := function gain gain_control bandwidth output_cm compression offset power
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SCHEMATICS := $(wildcard cells/*.sch cells/*.sym)
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists benches $(BENCHES) gain-curve operating-point pytest signoff test clean

all: netlists

# netlist the leaf cells from their schematics
netlists: $(NETLISTS)

$(NETLISTS) &: $(SCHEMATICS) tools/netlist_cells.sh
	bash tools/netlist_cells.sh build/xschem $(CELLS)

# run one bench, or all of them, at one corner
$(BENCHES): netlists
	$(SIGNOFF) sim signoff/coeva.toml $@ --corner $(CORNER)

benches: $(BENCHES)

# run the whole VGA at typical and plot its gain against control
gain-curve: netlists
	$(SIGNOFF) sim signoff/coeva.toml gain_control --corner tt
	$(PYTHON) tools/plot_gain_control.py build/signoff/coeva.sim.gain_control/spec/gain_control/tt/gain_control.txt doc/gain_control.png

# record the headroom of every stacked device at the four corners
operating-point: netlists
	$(PYTHON) tools/operating_point.py --output doc/operating_point.txt

pytest: netlists
	$(PYTHON) -m pytest -v tests

# sign off every configuration, then show what is still open
signoff: netlists
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build
