# Receive channel build and checks

CELLS    := balun_aux lna mixer q_term ota dac comparator bias
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
BENCH    ?= gain
CORNER   ?= tt
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all build netlist rtl main sim test check-scripts mc plots check-tools clean

all: build main

build: check-tools netlist rtl

check-tools:
	@scripts/check_tools.sh

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "error: xschem wrote no subcircuit $* (see build/netlist/$*.log)"; rm -f $@; exit 1; }

rtl: build/rtl/cal_ctrl.vvp

build/rtl/cal_ctrl.vvp: rtl/cal_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

main: build
	signoff sim signoff/rx_channel.toml gain --corner tt

sim: build
	signoff sim signoff/rx_channel.toml $(BENCH) --corner $(CORNER)

test: build check-scripts
	scripts/run_tests.sh $(CONFIGS)

check-scripts:
	python3 -m unittest discover -s tests -p 'test_*.py'

# offset after trim over 50 mismatch samples, outside CI; the table goes into doc/monte_carlo.md
MC_CORNERS := tt,ss_hot
MC_SAMPLES := 50
MC_COMMAND := signoff sim signoff/rx_channel.toml wakeup --corner $(MC_CORNERS) --samples $(MC_SAMPLES) -j 3 --out build/mc

mc: build check-scripts
	$(MC_COMMAND); status=$$?; \
	python3 scripts/mc_summary.py build/mc --corners $(MC_CORNERS) --samples $(MC_SAMPLES) \
	    --command "$(MC_COMMAND)" --status $$status --doc doc/monte_carlo.md && exit $$status

# datasheet curves; matplotlib comes from PyPI into a private environment
plots: build
	python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib numpy
	signoff sim signoff/rx_channel.toml wakeup_inject --corner tt -j 4 --out build/plots
	build/venv/bin/python scripts/plots.py build/plots doc/img

clean:
	rm -rf build
