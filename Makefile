PYTHON ?= python3
CONFIG = signoff/tayvo.toml
CONFIGS = core tayvo

.PHONY: setup typical test unit signoff ladder corners clean layout latchup

setup:
	@for tool in ngspice signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# whole amplifier at typical: gain at each code
typical: setup layout
	signoff sim $(CONFIG) function --corner tt --samples 0

unit: setup
	$(PYTHON) -m pytest -q tests

# every check of both configurations; each simulation is timed by tools/timed/ngspice
signoff: setup layout
	@status=0; \
	for config in $(CONFIGS); do \
		PATH="$(CURDIR)/tools/timed:$$PATH" signoff run signoff/$$config.toml || status=1; \
	done; \
	$(PYTHON) tools/cpu_table.py $(addprefix build/signoff/,$(CONFIGS)) || status=1; \
	exit $$status

test: unit latchup signoff

ladder:
	$(PYTHON) tools/gen_ladder.py

# core layout, drawn from the kit's pcells by klayout's python
.PHONY: layout
layout:
	$(or $(PYTHON_EXE),$(PYTHON)) layout/core.py

# LU.b on the drawn core, every part of each N+ area (the kit's deck reports only an area with no
# part near a tie), as the specification asks the project to measure it itself
latchup: setup layout
	$(or $(PYTHON_EXE),$(PYTHON)) tools/latchup.py build/gds/core.gds core

# wake-up trace at slow_hot from the wakeup testbench, schematic
.PHONY: wakeup-plot
wakeup-plot: setup layout
	signoff sim $(CONFIG) wakeup --corner slow_hot --samples 0 --out build/wakeup-plot
	$(PYTHON) tools/plot_wakeup.py build/wakeup-plot/spec/wakeup/slow_hot doc/wakeup.png --corner slow_hot --netlist "extracted core"

# one bench at every corner while designing, for example: make corners BENCH=ac
corners: setup layout
	for corner in tt slow_cold slow_hot fast_hot fast_cold; do signoff sim $(CONFIG) $(BENCH) --corner $$corner --samples 0; done

clean:
	rm -rf build

# datasheet tables and plots, from the last sign-off of both configurations (make signoff) and
# short runs of its own. Codes 0 to 2 miss the 12 dB bandwidth row, so signoff exits 1 on the ac
# sweep; tools/datasheet.py checks each code's response against the bandwidth its post printed.
DATASHEET = build/datasheet
GAIN_CORNERS = tt slow_hot fast_hot
TIMED = PATH="$(CURDIR)/tools/timed:$$PATH"
SIM = $(TIMED) signoff sim $(CONFIG) -j 2 --samples 0

.PHONY: datasheet
datasheet: setup
	$(PYTHON) tools/datasheet.py --check
	test -f build/gds/core.gds || $(MAKE) layout
	for corner in $(GAIN_CORNERS); do $(SIM) trim --corner $$corner --out $(DATASHEET)/trim_$$corner || exit 1; done
	-$(SIM) ac --corner slow_hot --at code=0,1,2,3 --out $(DATASHEET)/ac_slow_hot
	$(SIM) thd --corner fast_cold --out $(DATASHEET)/thd_fast_cold
	$(SIM) noise --corner tt --out $(DATASHEET)/noise_tt
	$(SIM) wakeup --corner slow_hot --out $(DATASHEET)/wakeup_slow_hot
	$(TIMED) $(PYTHON) tools/plot_gain.py doc/gain.png $(addprefix $(DATASHEET)/trim_,$(GAIN_CORNERS))
	$(PYTHON) tools/plot_wakeup.py $(DATASHEET)/wakeup_slow_hot/spec/wakeup/slow_hot doc/wakeup.png --corner slow_hot --netlist "extracted core"
	$(PYTHON) tools/datasheet.py --gain-corners $(GAIN_CORNERS)

# nodesets of the plain decks (benches/nodesets*.inc), from wakes of the nominal amplifier at
# the corners that tools/nodesets.py names; run again after a change of the circuit
NODESET_CORNERS = tt slow_hot fast_cold
.PHONY: nodesets
nodesets: setup layout
	$(SIM) trim --corner $(shell echo $(NODESET_CORNERS) | tr ' ' ',') --out build/nodesets
	$(TIMED) $(PYTHON) tools/nodesets.py $(addprefix build/nodesets/spec/trim/,$(NODESET_CORNERS))

# model records, not in CI: gain and pedestal over 0 to 20 uA at tt, and trimmed gain error over
# 1,000 mismatch draws a corner; both write their tables into doc/model.rst
.PHONY: linearity yield
linearity: setup layout
	$(PYTHON) -m tayvo.model_records linearity

yield: setup layout
	$(PYTHON) -m tayvo.model_records yield
