# ---------------------------------------------------------------------------
# Makefile  LUBRO benches, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/lubro.toml

.PHONY: loop test unit signoff layout bench setup clean

# closed loop at typical, 0.5 V input
loop: setup
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --at vin=0.5

test: unit layout signoff

# drawn core blocks into build/gds
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
layout:
	klayout -zz -r layout/draw.py -rd out=build/gds

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	$(SIGNOFF) run $(CONFIG)

# one bench at one corner while designing: make bench BENCH=oscillator CORNER=slow_cold
BENCH  ?= loop
CORNER ?= tt
bench: setup
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

setup:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt
	@command -v $(SIGNOFF) >/dev/null || { echo "error: the signoff command is not installed"; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not installed"; exit 1; }

clean:
	rm -rf build
