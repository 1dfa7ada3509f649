# naiphase: set-up, benches through signoff, tests, and the parts that are not built yet

CONFIG ?= signoff/naiphase.toml
CORNER ?= tt
N ?= 16
PARAMS ?= model/params/$(CORNER).params
VENV := build/venv
SETUP := build/.setup
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp

.PHONY: setup build loop dco tdc test signoff pending model budget syn wire2x

setup: $(SETUP)

# Debian packages and the Python packages the benches import
$(SETUP):
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make python3 python3-venv python3-pip >/dev/null
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy pytest matplotlib
	@for tool in ngspice verilator iverilog yosys openroad signoff; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	touch $@

# Logic lint and compile, and the co-simulation library
build: $(SETUP)
	verilator --lint-only -Wall --top-module naiphase_ctrl rtl/*.sv
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/naiphase_ctrl.vvp rtl/*.sv
	python3 bench/cosim.py build/cosim

loop: $(SETUP)
	NAIPHASE_N=$(N) signoff sim $(CONFIG) loop --corner $(CORNER)

dco: $(SETUP)
	signoff sim $(CONFIG) dco --corner $(CORNER)

test: $(SETUP)
	python3 -m pytest -q tests

# -j 16 starts every bench at every corner at once, as CI does
signoff: $(SETUP)
	signoff run -j 16 $(CONFIG)

pending:
	@cat signoff/pending

# Real-number model around the logic, on the corner's characterised parameters
model: $(SETUP)
	@test -f $(PARAMS) || { echo "make model: $(PARAMS) is missing (PARAMS=FILE runs another set, for example tests/cases/model_design.params)" >&2; exit 1; }
	python3 bench/model_sim.py --params $(PARAMS) --n $(N) --folder build/model

# Logic through the stock OpenROAD flow on asap7 (FLOW_HOME), run folder build/syn
syn: $(SETUP)
	python3 bench/flow.py --folder build/syn

# Listed as not built in signoff/pending
budget wire2x:
	@echo "make $@: not built yet (see signoff/pending)" >&2
	@exit 1
