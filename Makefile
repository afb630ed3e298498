# ==============================================================================
# Makefile : build, test and sign off paddock-strobe
# ==============================================================================

VENV     := build/venv
PYTHON   := $(VENV)/bin/python
CONFIGS  := $(wildcard signoff/*.toml)
CORNER   ?= typ_1p20V_25C
FREF     ?= 600

.PHONY: check venv test signoff pending loop tuning pfd_pump edge_match crossings stop_return swap clean

# ------------------------------------------------------------------------------
# Test command
# ------------------------------------------------------------------------------
check: test signoff pending

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# Configurations that are not a limits file, each run whole.
signoff: venv
	@set -e; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	    echo "signoff run $$config"; \
	    signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	    tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)'; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------------------
loop: venv
	$(PYTHON) benches/loop.py --corner $(CORNER) --fref $(FREF) --folder build/loop/$(CORNER)_$(FREF) --plot doc/lock_typical.png

tuning: venv
	$(PYTHON) benches/line.py --folder build/line/tuning --plot doc/tuning.png

pfd_pump: venv
	$(PYTHON) benches/pfd_pump.py --folder build/pfd_pump

edge_match: venv
	$(PYTHON) benches/edge_match.py --folder build/edge_match

# Outside CI: each block's shortest bench at the crossings of the corner ranges.
crossings: venv
	$(PYTHON) benches/crossings.py --folder build/crossings

# Outside CI: reference held high and low for 300 ns, three runs at a time.
STOP_CASES := "typ_1p20V_25C 600 high" "typ_1p20V_25C 600 low" "slow_1p14V_125C 400 high" "slow_1p14V_125C 400 low"

stop_return: venv
	@mkdir -p build/stop_return
	@printf '%s\n' $(STOP_CASES) | xargs -P 3 -L 1 sh -c \
	    'run=build/stop_return/$$0_$$1_$$2; \
	     $(PYTHON) benches/stop_return.py --corner $$0 --fref $$1 --held $$2 --folder $$run >$$run.txt 2>$$run.log; \
	     status=$$?; echo "$$0 $$1 MHz held $$2 (exit $$status):"; cat $$run.txt; exit $$status'

swap: venv
	$(PYTHON) benches/dev/swap.py --corner $(CORNER) --fref $(FREF)

clean:
	rm -rf build
