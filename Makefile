# oloprim build and test

SHELL := /bin/bash
PYTHON ?= python3
CONFIG = signoff/oloprim.toml
VALUES = build/signoff/oloprim/spec/values.csv

.PHONY: all setup cells model test test-rtl pytest layout-checks signoff handcalc crossings sizing rebuilt clean

all: setup cells model

# The build backend comes from Debian's setuptools wheel, not from PyPI, which
# serves only the packages that the library imports.
WHEELS ?= /usr/share/python-wheels

# install the Python packages the library imports, then the library itself
setup: build/.setup

build/.setup: requirements.txt pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@ls $(WHEELS)/setuptools-*.whl >/dev/null 2>&1 || { echo "make: no setuptools wheel in $(WHEELS) (Debian package python3-setuptools-whl)"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-index --find-links $(WHEELS) -e .
	touch $@

# every layout and netlist of the cell list
cells: setup
	$(PYTHON) -m oloprim build

test: all pytest test-rtl layout-checks signoff handcalc
	@echo "open items (signoff/pending):"
	@cat signoff/pending

pytest: setup
	$(PYTHON) -m pytest -q tests

# the controller's Verilator model for d_cosim
RTL = rtl/channel_ctrl.v
MODEL = build/channel_ctrl.so
MODEL_WORK = build/model

model: $(MODEL)

# vlnggen refuses a folder that holds an inputs.h and exits 0 when the build
# fails, so it runs in a fresh folder and the library it leaves is checked
$(MODEL): $(RTL)
	verilator --lint-only -Wall $(RTL)
	rm -rf $(MODEL_WORK)
	mkdir -p $(MODEL_WORK)
	@echo "model: ngspice vlnggen $(RTL) in $(MODEL_WORK)"
	cd $(MODEL_WORK) && ngspice vlnggen $(CURDIR)/$(RTL) > vlnggen.txt 2>&1
	@test -f $(MODEL_WORK)/channel_ctrl.so || { cat $(MODEL_WORK)/vlnggen.txt; echo "make: vlnggen built no channel_ctrl.so"; exit 1; }
	mv $(MODEL_WORK)/channel_ctrl.so $@

# the controller's Icarus testbench, case by case
BENCH = build/tb/channel_ctrl_tb.vvp

$(BENCH): tb/channel_ctrl_tb.v $(RTL)
	mkdir -p build/tb
	iverilog -g2005 -Wall -o $@ tb/channel_ctrl_tb.v $(RTL)

test-rtl: $(BENCH)
	tb/run $(BENCH)

# own layout checks: the shield under every MiM cell
layout-checks: cells
	set -eo pipefail; for cell in $$($(PYTHON) -m oloprim list --kind mim); do \
		$(PYTHON) -m oloprim check-layout build/gds/$$cell.gds; \
	done

# run signoff whole; a SIGNOFF FAIL or ERROR stops make
signoff: cells rebuilt
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log; \
	status=$${PIPESTATUS[0]}; \
	last=$$(tail -n 1 build/signoff.log); \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "make: signoff ended in: $$last"; exit 1;; esac; \
	exit $$status

handcalc: signoff
	$(PYTHON) -m oloprim.measure.handcalc $(VALUES)

# every bench at the crossings of process, supply and passives, outside CI
crossings: cells
	mkdir -p build/crossings
	set -eo pipefail; for bench in mirror switch_compensated switch_plain switch_leakage mim_ratio mim_single res_string pnp settle postamp_loop postamp comparator_trips comparator_loop; do \
		signoff sim signoff/crossings.toml $$bench | tee build/crossings/$$bench.txt; \
	done

# C_INT and the integrator pair from the extracted reset switch, written to design/sizing.toml
SWITCH_CELL = switch_reset_w1

SIZING = --switch-cell $(SWITCH_CELL) --switch-bias close=1.8

sizing: cells
	signoff extract $(CONFIG) $(SWITCH_CELL)
	$(PYTHON) -m oloprim size $(SIZING)

# the same record rebuilt into build/design, which signoff compares with design/
rebuilt: cells
	signoff extract $(CONFIG) $(SWITCH_CELL)
	$(PYTHON) -m oloprim size $(SIZING) --out build/design --work build/sizing

clean:
	rm -rf build
