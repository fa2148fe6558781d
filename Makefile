# ---------------------------------------------------------------------------
# Makefile  LUBRO benches, tests and sign-off
# ---------------------------------------------------------------------------

SIGNOFF ?= signoff
CONFIG  := signoff/lubro.toml
JOBS    ?= $(shell nproc)

# Python packages live in build/venv, which the first target makes, so a
# system Python that refuses pip installs is never touched. The bench post
# scripts run as python3 from PATH and find the same packages.
VENV    := build/venv
PYTHON  := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: loop test unit signoff layout pictures crossings full-load bench agreement sweep stability records plots setup clean

# closed loop at typical, 0.5 V input (about 14 minutes). The run folder is
# named here, because signoff sim writes elsewhere without --out.
MAIN_RUN := build/signoff/main
loop: setup layout
	@$(SIGNOFF) sim $(CONFIG) loop --corner tt --at vin=0.5 -j $(JOBS) --out $(MAIN_RUN) > build/loop.log 2>&1 \
		|| { tail -n 20 build/loop.log; echo "error: the loop run failed, see build/loop.log"; exit 1; }
	@$(PYTHON) measure/summary.py $(MAIN_RUN) --corner tt --vin 0.5

test: unit layout signoff

# drawn core blocks into build/gds
# The kit's PCell library writes its preprocessed modules under fixed names in
# the temporary folder, so two drawings at once share files. Each tree draws
# with a folder of its own.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
BLOCKS := bias_reference oscillator pwm_comparator error_amplifier feedback_divider
layout:
	rm -f $(BLOCKS:%=build/gds/%.gds)
	mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp klayout -zz -r layout/draw.py -rd out=build/gds
	@for block in $(BLOCKS); do test -s build/gds/$$block.gds || { echo "error: no build/gds/$$block.gds was drawn"; exit 1; }; done

# pictures of the drawn blocks for the documents
pictures: layout
	klayout -zz -r doc/layouts.py -rd gds=build/gds -rd out=doc/figures

# crossing corners on the extracted core, outside CI (about 40 minutes on 8 cores)
crossings: setup layout
	$(SIGNOFF) sim corners/crossings.toml loop --corner ss_hot,ff_cold,tt_wcs,tt_bcs --at vin=0.35,0.65 -j $(JOBS) --out build/signoff/crossings_loop
	$(SIGNOFF) sim corners/crossings.toml startup driver --corner ss_hot,ff_hot_low,ff_cold,tt_wcs,tt_bcs -j $(JOBS) --out build/signoff/crossings_blocks

# loop at 0.35 V with the 180 uA sink and the highest duty with the real clock,
# tt, ss and ff at -40 and 105 C and tt at 27 C, outside CI (about 25 minutes
# on 7 cores)
FULL_LOAD_CORNERS := tt,tt_cold,tt_hot,slow_cold,ss_hot,ff_cold,fast_hot
full-load: setup layout
	$(SIGNOFF) sim corners/full_load.toml loop --corner $(FULL_LOAD_CORNERS) -j $(JOBS) --out build/signoff/full_load
	$(SIGNOFF) sim corners/full_load.toml ceiling --corner $(FULL_LOAD_CORNERS) --at vdd=1.8 -j $(JOBS) --out build/signoff/ceiling

# ---------------------------------------------------------------------------
# Model and records, outside CI
# ---------------------------------------------------------------------------

# The load-step bench writes the block parameters of each corner into its
# run folder. `make test` leaves them under build/signoff/lubro, `make
# agreement` under build/signoff/agreement, where model/compare.py tabulates
# the model against the transistors (about 95 CPU-minutes).
MODEL_RUNS       ?= build/signoff/lubro
MODEL_PARAMETERS ?= $(MODEL_RUNS)/spec/loadstep/{corner}_vin_0.5/parameters.json

agreement: setup layout
	$(SIGNOFF) sim $(CONFIG) loadstep --corner tt,slow_cold,fast_hot -j $(JOBS) --out build/signoff/agreement
	$(PYTHON) model/compare.py --runs build/signoff/agreement/spec/loadstep

# input and load sweeps of the model into doc/records (about 15 minutes on 6 cores)
sweep: setup
	$(PYTHON) model/sweep.py --parameters $(MODEL_PARAMETERS)

# loop gain of the model at typical, 0.5 V
stability: setup
	$(PYTHON) model/stability.py --parameters $(subst {corner},tt,$(MODEL_PARAMETERS))

# transistor records at typical on the extracted core (about 20 minutes on 3 cores)
records: setup layout
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --at vin=0.45 --out build/records/loop_045 & first=$$!; \
	$(SIGNOFF) sim corners/records.toml loopgain --corner tt --out build/records/loopgain & second=$$!; \
	$(SIGNOFF) sim corners/records.toml losses --corner tt --out build/records/losses & third=$$!; \
	wait $$first || status=1; wait $$second || status=1; wait $$third || status=1; exit $$status
	$(PYTHON) measure/loopgain.py build/records/loopgain/spec/loopgain/tt/loopgain.data --corner tt \
		--source "transistors, extracted core" --csv doc/records/loop_gain_transistors.csv
	$(PYTHON) measure/losses.py build/records/losses/spec/losses/tt/losses.data --corner tt \
		--source "transistors, extracted core" --csv doc/records/losses_transistors.csv
	$(PYTHON) measure/loop_record.py build/records/loop_045/spec/loop/tt_vin_0.45/post.log --vin 0.45 --corner tt \
		--source "transistors, extracted core" --csv doc/records/loop_045_transistors.csv

# curves of the datasheet from the records and the last runs
plots: setup
	$(PYTHON) doc/plots.py --parameters $(subst {corner},tt,$(MODEL_PARAMETERS))

unit: setup
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the whole controller first
CONFIGS := $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
signoff: setup
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(JOBS) || status=1; done; exit $$status

# one bench at one corner while designing: make bench BENCH=oscillator CORNER=slow_cold
BENCH  ?= loop
CORNER ?= tt
bench: setup layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS)

setup: $(VENV)/ready
	@command -v $(SIGNOFF) >/dev/null || { echo "error: the signoff command is not installed"; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not installed"; exit 1; }
	@command -v iverilog >/dev/null || { echo "error: Icarus Verilog (iverilog) is not installed"; exit 1; }

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

clean:
	rm -rf build
