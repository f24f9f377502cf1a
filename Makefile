PYTHON ?= python3
CONFIG = signoff/tayvo.toml
CONFIGS = core tayvo

.PHONY: setup typical test unit signoff ladder corners clean layout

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

test: unit signoff

ladder:
	$(PYTHON) tools/gen_ladder.py

# core layout, drawn from the kit's pcells by klayout's python
.PHONY: layout
layout:
	$(or $(PYTHON_EXE),$(PYTHON)) layout/core.py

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
