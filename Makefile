# Forsac build and runs
SIGNOFF ?= signoff
CONFIG := signoff/forsac.toml

.PHONY: all rtl cells layout tables test grid signoff logic flow octant-edges loop-2000 gate-hold decision-schematic \
        crossings offset-gate clean

all: build/python-packages rtl cells layout

# Python packages that the layout script, its rule check and the tests import
build/python-packages:
	python3 -m pip install --quiet --disable-pip-version-check pytest gdstk klayout
	mkdir -p build
	touch $@

rtl: build/rtl/forsac_cosim.vvp

build/rtl/forsac_cosim.vvp: rtl/forsac_ctrl.sv rtl/forsac_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

cells: cells/cdac.spice

cells/cdac.spice: cells/gen_cdac.py
	python3 cells/gen_cdac.py

# drawn comparator cells, with the project's own check of LU.b and wide-line spacing
DRAWN := tdamp_pd vr_divider preamp level_shifter charge_pump

layout:
	python3 layout/comparator.py
	python3 layout/rules.py $(DRAWN:%=build/gds/%.gds)

tables:
	python3 sizing/tables.py --corner typical
	python3 sizing/tables.py --corner slow_cold
	python3 sizing/tables.py --corner fast_hot

test: all
	python3 -m pytest -q tests

# main job: the eight grid inputs converted at typical on transistors
grid: all
	$(SIGNOFF) sim $(CONFIG) grid --corner typical

# Both configurations at once. Every ngspice run of either takes one of the same eight core slots,
# and the comparator's runs take theirs at low priority: a slot that no run of the converter's
# configuration is waiting for. So they fill the slots that the converter's benches leave idle as
# they end and during its fault runs; a converter deck that starts to wait meanwhile waits at most
# for the end of one comparator deck. The comparator's output is kept in a file and printed when
# both have ended.
signoff: all
	FORSAC_SLOT_PRIORITY=low $(SIGNOFF) run signoff/comparator.toml > build/comparator-signoff.log 2>&1 & \
	comparator=$$!; status=0; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	wait $$comparator || status=$$?; \
	cat build/comparator-signoff.log; exit $$status

# the logic bench and reset test on the RTL and the synthesised netlist, in build/logic
logic:
	python3 benches/logic.py --local

# forsac_ctrl through the stock OpenROAD flow, with its routing and timing, in build/flow
flow:
	python3 benches/flow.py --local

clean:
	rm -rf build

# long runs outside CI; their results are recorded in doc/long_runs.md
octant-edges: all
	python3 benches/octant_edges.py --corner typical

loop-2000: all
	python3 benches/offset_loop.py --local typical --updates 2000 --levels 0,7
	python3 benches/offset_loop.py --local fast_hot --updates 2000 --levels 0,7

gate-hold: all
	python3 benches/gate_hold.py --corner fast_hot

# the decision bench on the schematic comparator cells, beside the sign-off's extracted figures
decision-schematic: all
	for corner in typical slow_cold fast_hot; do python3 benches/schematic.py decision --corner $$corner || exit 1; done

# each block's shortest bench at the four corner crossings, extracted comparator cells
crossings: all
	python3 benches/crossings.py

# the comparator's offset against its common gate level, ten mismatch samples at typical, schematic cells
offset-gate: all
	python3 benches/offset_gate.py --corner typical --samples 10
