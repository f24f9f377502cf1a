PYTHON ?= python3
CONFIG = signoff/tayvo.toml

.PHONY: setup typical test unit signoff ladder corners clean

setup:
	@for tool in ngspice signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# whole amplifier at typical: gain at each code
typical: setup
	signoff sim $(CONFIG) function --corner tt --samples 0

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

test: unit signoff

ladder:
	$(PYTHON) tools/gen_ladder.py

# one bench at every corner while designing, for example: make corners BENCH=ac
corners: setup
	for corner in tt slow_cold slow_hot fast_hot fast_cold; do signoff sim $(CONFIG) $(BENCH) --corner $$corner --samples 0; done

clean:
	rm -rf build
