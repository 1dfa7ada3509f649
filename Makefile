# naiphase: set-up, benches through signoff, tests, and the parts that are not built yet

CONFIG ?= signoff/naiphase.toml
CORNER ?= tt
N ?= 16
PARAMS ?= model/params/$(CORNER).params
VENV := build/venv
SETUP := build/.setup
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp

.PHONY: setup build loop dco tdc test signoff pending model budget mismatch syn wire2x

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

# Noise budget at N = 16 at one corner, an estimate (doc/budget.md)
budget: $(SETUP)
	signoff sim $(CONFIG) budget --corner $(CORNER)

# Phase spacing over the 20 seeds, outside the sign-off run (signoff/pending, phase_spacing)
mismatch: $(SETUP)
	NAIPHASE_CORNER=$(CORNER) NAIPHASE_RUN=build/mismatch_$(CORNER) python3 bench/mismatch.py

# Every bench that carries wire loads, at every corner, with wire = 1 and then wire = 2, the table
# of both in doc/wire2x.md and each row's worst case in the datasheet. The loop bench alone makes
# this about twice CI's time.
# A missed row makes signoff sim exit 1, so both runs go on whatever their exit, the logs keep
# each run's verdicts, and a bench that gives no figure shows as such in the table.
WIRE_BENCHES ?= dco tdc loop model power budget
wire2x: $(SETUP)
	@mkdir -p build
	signoff sim -j 16 $(CONFIG) $(WIRE_BENCHES) --out build/wire1 > build/wire1.log 2>&1; \
	    echo "signoff sim at wire = 1 exited $$?" | tee -a build/wire1.log
	signoff sim -j 16 $(CONFIG) $(WIRE_BENCHES) --at wire=2 --out build/wire2 > build/wire2.log 2>&1; \
	    echo "signoff sim at wire = 2 exited $$?" | tee -a build/wire2.log
	@grep -h "^row \|runs failed\|exited" build/wire1.log build/wire2.log
	python3 bench/datasheet.py build/wire1/spec/values.csv --doubled build/wire2/spec/values.csv \
	    --benches "$(WIRE_BENCHES)" --run "make wire2x on $$(git rev-parse --short HEAD)" --write doc/wire2x.md
	python3 bench/datasheet.py build/wire1/spec/values.csv --doubled build/wire2/spec/values.csv --summary \
	    --benches "$(WIRE_BENCHES)" --run "make wire2x on $$(git rev-parse --short HEAD)" \
	    --write doc/datasheet.md --section wire2x

# Logic through the stock OpenROAD flow on asap7 (FLOW_HOME), run folder build/syn
syn: $(SETUP)
	python3 bench/flow.py --folder build/syn
