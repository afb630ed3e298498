# ==============================================================================
# Makefile : build, test and sign off paddock-strobe
# ==============================================================================

VENV     := build/venv
PYTHON   := $(VENV)/bin/python
CONFIGS  := $(wildcard signoff/*.toml)
CORNER   ?= typ_1p20V_25C
FREF     ?= 600

.PHONY: check venv test gds layout signoff pending loop tuning pfd_pump pairing edge_match crossings stop_return swap clean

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
signoff: venv layout regs
	@set -e; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	    echo "signoff run $$config"; \
	    signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	    tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)'; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Host registers
# ------------------------------------------------------------------------------
# regs writes the register block, the C header and the register table from
# regs/dll.rdl into build/regs, and regs-update copies them to rtl/, sw/ and
# doc/. regs-flat writes dll_top as plain Verilog for Icarus.
.PHONY: regs regs-update regs-flat

regs: venv
	$(PYTHON) regs/generate.py

regs-update: venv
	$(PYTHON) regs/generate.py --update

regs-flat: venv
	$(PYTHON) regs/generate.py --flat

# ------------------------------------------------------------------------------
# Bring-up library
# ------------------------------------------------------------------------------
.PHONY: sw

sw:
	$(MAKE) -C sw OUT=$(CURDIR)/build/sw

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# The picture needs a Python with KLayout's module, which the venv does not hold.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
GDS       := build/layout/delay_stage.gds
EXTRACTED := build/layout/delay_stage.spice

$(GDS): layout/delay_stage.py $(VENV)/.done
	$(PYTHON) layout/delay_stage.py --gds $@

# Magic's extraction with each stack of equal fingers merged into one device
# with m, the netlist that every bench simulates.
$(EXTRACTED): $(GDS) layout/merge_fingers.py signoff/delay_stage.toml
	signoff extract signoff/delay_stage.toml delay_stage -D merged= --out build/layout/extract --to build/layout/magic
	$(PYTHON) layout/merge_fingers.py build/layout/magic/delay_stage.spice $@

gds: $(GDS)
	$(KLAYOUT_PYTHON) layout/delay_stage.py --gds $(GDS) --png doc/delay_stage_layout.png

layout: gds $(EXTRACTED)

# ------------------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------------------
loop: venv $(EXTRACTED)
	$(PYTHON) benches/loop.py --corner $(CORNER) --fref $(FREF) --folder build/loop/$(CORNER)_$(FREF) --plot doc/lock_typical.png

tuning: venv $(EXTRACTED)
	$(PYTHON) benches/line.py --folder build/line/tuning --plot doc/tuning.png

pfd_pump: venv $(EXTRACTED)
	$(PYTHON) benches/pfd_pump.py --folder build/pfd_pump

# The detector's first-pair range at the three corners, 400 and 600 MHz.
PAIRING_POINTS := $(foreach corner,typ_1p20V_25C slow_1p14V_125C fast_1p26V_m40C,$(corner):400 $(corner):600)

pairing: venv $(EXTRACTED)
	@set -e; for point in $(PAIRING_POINTS); do \
	    corner=$${point%:*}; fref=$${point#*:}; echo "$$corner $$fref MHz"; \
	    $(PYTHON) benches/pairing.py --corner $$corner --fref $$fref --folder build/pairing/$${corner}_$$fref; \
	done

edge_match: venv $(EXTRACTED)
	$(PYTHON) benches/edge_match.py --folder build/edge_match

# Outside CI: each block's shortest bench at the crossings of the corner ranges.
crossings: venv $(EXTRACTED)
	$(PYTHON) benches/crossings.py --folder build/crossings

# Outside CI: reference held high and low for 300 ns, three runs at a time.
STOP_CASES := "typ_1p20V_25C 600 high" "typ_1p20V_25C 600 low" "slow_1p14V_125C 400 high" "slow_1p14V_125C 400 low"

stop_return: venv $(EXTRACTED)
	@mkdir -p build/stop_return
	@printf '%s\n' $(STOP_CASES) | xargs -P 3 -L 1 sh -c \
	    'run=build/stop_return/$$0_$$1_$$2; \
	     $(PYTHON) benches/stop_return.py --corner $$0 --fref $$1 --held $$2 --folder $$run >$$run.txt 2>$$run.log; \
	     status=$$?; echo "$$0 $$1 MHz held $$2 (exit $$status):"; cat $$run.txt; exit $$status'

swap: venv $(EXTRACTED)
	$(PYTHON) benches/dev/swap.py --corner $(CORNER) --fref $(FREF)

# Outside CI: phase noise at the strobe by source, typical corner, 600 MHz,
# with the typical set of model/sets.json.
.PHONY: noise
noise: venv $(EXTRACTED)
	@mkdir -p build/noise
	$(PYTHON) benches/noise.py --corner typ_1p20V_25C --folder build/noise/typ_1p20V_25C --plot doc/phase_noise.png

# The control logic through the stock OpenROAD flow, then its slack at the
# slow and fast corners and the router's violations.
.PHONY: flow
flow: venv
	$(PYTHON) benches/flow.py --folder build/flow

clean:
	rm -rf build
