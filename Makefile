# ==============================================================================
# Makefile : build, test and sign off paddock-strobe
# ==============================================================================

VENV     := build/venv
PYTHON   := $(VENV)/bin/python
CONFIGS  := $(wildcard signoff/*.toml)
CORNER   ?= typ_1p20V_25C
FREF     ?= 600

.PHONY: check venv test signoff pending loop swap clean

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

swap: venv
	$(PYTHON) benches/dev/swap.py --corner $(CORNER) --fref $(FREF)

clean:
	rm -rf build
