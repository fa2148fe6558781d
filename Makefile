# ---------------------------------------------------------------------------
# Makefile  LUBRO benches, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/lubro.toml

.PHONY: loop test unit signoff layout pictures crossings bench setup clean

# closed loop at typical, 0.5 V input
loop: setup layout
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --at vin=0.5

test: unit layout signoff

# drawn core blocks into build/gds
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
layout:
	klayout -zz -r layout/draw.py -rd out=build/gds

# pictures of the drawn blocks for the documents
pictures: layout
	klayout -zz -r doc/layouts.py -rd gds=build/gds -rd out=doc/figures

# crossing corners on the schematic, outside CI (about 40 minutes on 8 cores)
crossings: setup layout
	$(SIGNOFF) sim corners/crossings.toml loop --corner ss_hot,ff_cold,tt_wcs,tt_bcs --at vin=0.35,0.65 --schematic --out build/signoff/crossings_loop
	$(SIGNOFF) sim corners/crossings.toml startup driver --corner ss_hot,ff_hot_low,ff_cold,tt_wcs,tt_bcs --schematic --out build/signoff/crossings_blocks

unit: setup
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the whole controller first
CONFIGS := $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
signoff: setup
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# one bench at one corner while designing: make bench BENCH=oscillator CORNER=slow_cold
BENCH  ?= loop
CORNER ?= tt
bench: setup layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

setup:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt
	@command -v $(SIGNOFF) >/dev/null || { echo "error: the signoff command is not installed"; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not installed"; exit 1; }

clean:
	rm -rf build
