# Receive channel build and checks

CELLS    := balun_aux lna mixer q_term ota dac comparator bias
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
BENCH    ?= gain
CORNER   ?= tt
JOBS     ?= 3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all build netlist models check-models passive-corners layout layout-png mim-probe rtl flow main sim test check-scripts crossings op-table mc model-levels wakeup-lo gain-if plots check-tools clean

all: build main

build: check-tools check-models netlist rtl layout

check-tools:
	@scripts/check_tools.sh

netlist: $(NETLISTS) build/netlist/rf_core.spice

# PASSIVES
# spice/transformer.spice and spice/inductors.spice are generated from spice/passives.toml
# and committed; the build refuses models that the geometry no longer gives.
models:
	python3 scripts/passives.py spice/passives.toml spice

check-models:
	@mkdir -p build/passives
	python3 scripts/passives.py spice/passives.toml build/passives > build/passives/passives.log
	@for model in transformer inductors; do \
	    cmp -s build/passives/$$model.spice spice/$$model.spice || \
	    { echo "error: spice/$$model.spice is not what spice/passives.toml gives (make models)"; exit 1; }; \
	done

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "error: xschem wrote no subcircuit $* (see build/netlist/$*.log)"; rm -f $@; exit 1; }

build/netlist/rf_core.spice: spice/rf_core.spice $(NETLISTS)
	cat $< build/netlist/balun_aux.spice build/netlist/lna.spice build/netlist/mixer.spice > $@

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/rf_core.gds build/netlist/rf_core.spice build/extracted/rf_core_merged.spice

build/layout/rf_core.gds: layout/rf_core.tcl
	@mkdir -p build/layout && rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > rf_core.log 2>&1
	@test -s $@ || { echo "error: magic wrote no $@ (see build/layout/rf_core.log)"; exit 1; }

# the extraction that the channel simulates: Magic's, through signoff, less the metal3-metal4
# overlap under each MIM (doc/mim_overlap.md), with the fingers merged
build/extracted/rf_core_merged.spice: build/layout/rf_core.gds build/netlist/rf_core.spice scripts/mim_overlap.py scripts/merge_fingers.py
	@rm -f $@
	signoff extract signoff/rf_core.toml rf_core > build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	python3 scripts/mim_overlap.py build/extracted/rf_core.spice build/extracted/rf_core_mim.spice
	python3 scripts/merge_fingers.py build/extracted/rf_core_mim.spice $@

# lone MIMs, drawn and extracted as the core is, against what the extraction takes out
mim-probe:
	@mkdir -p build/mim_probe && rm -f build/mim_probe/*
	cd build/mim_probe && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/mim_probe.tcl < /dev/null > mim_probe.log 2>&1
	@test -s build/mim_probe/probes.list || { echo "error: magic finished no probe (see build/mim_probe/mim_probe.log)"; exit 1; }
	python3 scripts/mim_overlap.py --probe $$(sed 's|^|build/mim_probe/|; s|$$|.spice|' build/mim_probe/probes.list)

# picture of the drawn core for the documents, drawn by KLayout's Python
layout-png: build/layout/rf_core.gds
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=doc/img/rf_core.png \
	    -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

rtl: build/rtl/cal_ctrl.vvp

build/rtl/cal_ctrl.vvp: rtl/cal_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# calibration logic through OpenROAD's stock flow on sky130hd, results in build/flow
flow:
	flow/run.sh

main: build
	signoff sim signoff/rx_channel.toml gain --corner tt

sim: build
	signoff sim signoff/rx_channel.toml $(BENCH) --corner $(CORNER)

test: build check-scripts
	scripts/run_tests.sh $(CONFIGS)

check-scripts:
	python3 -m unittest discover -s tests -p 'test_*.py'

# outside CI: every block's shortest bench at the crossings of the ranges, at most JOBS runs at once
crossings: build
	python3 scripts/crossings.py --jobs $(JOBS)

# outside CI: the front-end benches on passive models at the kit's capacitance extremes, each
# in a copy of the tree whose transformer and inductor models are the variant's
PASSIVE_VARIANTS := low_cap high_cap
PASSIVE_CORNERS  := tt,ss_cold,ss_hot,ff_hot

passive-corners: build
	@status=0; for variant in $(PASSIVE_VARIANTS); do \
	    tree=build/passive_corners/$$variant; rm -rf $$tree; mkdir -p $$tree/build; \
	    git ls-files | tar -cf - -T - | tar -xf - -C $$tree || exit 1; \
	    cp -r build/netlist build/extracted build/layout build/rtl $$tree/build/ || exit 1; \
	    python3 scripts/passives.py spice/passives.toml $$tree/spice --variant $$variant > $$tree/passives.log || exit 1; \
	    echo "== $$variant"; \
	    (cd $$tree && signoff sim signoff/rx_channel.toml s11 noise balun --corner $(PASSIVE_CORNERS) \
	        -j $(JOBS) --out ../out_$$variant) || status=1; \
	done; exit $$status

op-table: build
	python3 scripts/op_table.py

# offset after trim over 50 mismatch samples, outside CI; the table goes into doc/monte_carlo.md
MC_CORNERS := tt,ss_hot
MC_SAMPLES := 50
MC_COMMAND := signoff sim signoff/rx_channel.toml wakeup --corner $(MC_CORNERS) --samples $(MC_SAMPLES) -j 3 --out build/mc

mc: build check-scripts
	$(MC_COMMAND); status=$$?; \
	python3 scripts/mc_summary.py build/mc --corners $(MC_CORNERS) --samples $(MC_SAMPLES) \
	    --command "$(MC_COMMAND)" --status $$status --doc doc/monte_carlo.md && exit $$status

# the model's conversion gain at three input levels against the gain bench on transistors at the
# same available amplitudes, outside CI; the table goes into doc/model_levels.md
LEVELS         := 1m,5m,8m
LEVELS_COMMAND := signoff sim signoff/rx_channel.toml gain --corner tt --at vavail=$(LEVELS) -j 2 --out build/model_levels/gain

model-levels: build check-scripts
	signoff sim signoff/rx_channel.toml model --corner tt --out build/model_levels/model; model=$$?; \
	$(LEVELS_COMMAND); gain=$$?; status=$$((model > gain ? model : gain)); \
	python3 scripts/model_levels.py build/model_levels --levels $(LEVELS) --command "$(LEVELS_COMMAND)" \
	    --status $$status --doc doc/model_levels.md && exit $$status

# outside CI: whole wake-ups with the LO running, nominal and samples 1 and 2 at tt and ss_hot, beside the
# LO-static wake-up bench on the same samples; the record goes into doc/wakeup_lo.md
# signoff sim takes no single sample, so --samples 2 runs samples 1 and 2.
WAKEUP_LO_RUNS := \
	"signoff sim sweeps/rx_channel_sweeps.toml wakeup_lo --corner tt,ss_hot -j 2 --out build/wakeup_lo/nominal" \
	"signoff sim sweeps/rx_channel_sweeps.toml wakeup_lo --corner tt --samples 2 -j 2 --out build/wakeup_lo/samples_tt" \
	"signoff sim sweeps/rx_channel_sweeps.toml wakeup_lo --corner ss_hot --samples 2 -j 1 --out build/wakeup_lo/samples_ss_hot" \
	"signoff sim signoff/rx_channel.toml wakeup --corner tt,ss_hot --samples 2 -j 1 --out build/wakeup_lo/static"

wakeup-lo: build check-scripts
	@status=0; set --; for command in $(WAKEUP_LO_RUNS); do \
	    echo "$$command"; $$command || status=1; set -- "$$@" --command "$$command"; \
	done; \
	python3 scripts/long_run_record.py wakeup-lo --corners tt,ss_hot --samples 1,2 \
	    --running build/wakeup_lo/nominal --running build/wakeup_lo/samples_tt --running build/wakeup_lo/samples_ss_hot \
	    --static build/wakeup_lo/static "$$@" \
	    --status $$status --doc doc/wakeup_lo.md && exit $$status

# outside CI: conversion gain read by DFT at a 1 MHz IF at tt, beside the gain bench's figure of the
# same commit; the record goes into doc/gain_if.md
GAIN_IF_RUNS := \
	"signoff sim sweeps/rx_channel_sweeps.toml gain_if --corner tt --out build/gain_if/if" \
	"signoff sim sweeps/rx_channel_sweeps.toml gain --corner tt --out build/gain_if/row"

gain-if: build check-scripts
	@status=0; set --; for command in $(GAIN_IF_RUNS); do \
	    echo "$$command"; $$command || status=1; set -- "$$@" --command "$$command"; \
	done; \
	python3 scripts/long_run_record.py gain-if --corners tt --if-run build/gain_if/if --row-run build/gain_if/row \
	    "$$@" --status $$status --doc doc/gain_if.md && exit $$status

# datasheet curves; matplotlib comes from PyPI into a private environment
# Every bench gets its own --out folder, because signoff sim empties the spec folder of its --out.
PLOTS_CONFIG ?= signoff/rx_channel.toml
MODEL_RUN    := build/plots/model/spec/model/tt
MODEL_SIM    := vvp -n $(MODEL_RUN)/model.vvp +model_params=$(MODEL_RUN)/model_params.txt
GAIN_TONES   := 1e5 1.67e5 2.78e5 4.64e5 7.74e5 1.29e6 2.15e6 3.59e6 5.99e6 1e7
# -60 to -20 dBm available per tone in 5 dB steps
TWOTONE_V    := 3.162e-4 5.623e-4 1e-3 1.778e-3 3.162e-3 5.623e-3 1e-2 1.778e-2 3.162e-2

plots: build layout-png
	@test -d build/mc || { echo "error: build/mc is missing: run make mc first"; exit 1; }
	python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib numpy
	rm -rf build/plots
	signoff sim $(PLOTS_CONFIG) s11 --corner tt --out build/plots/s11
	signoff sim $(PLOTS_CONFIG) noise --corner tt --out build/plots/noise
	signoff sim $(PLOTS_CONFIG) model --corner tt --out build/plots/model
	signoff sim $(PLOTS_CONFIG) wakeup_inject --corner tt -j $(JOBS) --out build/plots/wakeup_inject
	@mkdir -p build/plots/sweep
	for hz in $(GAIN_TONES); do \
	    { echo "tone_hz = $$hz"; $(MODEL_SIM) +gain +tone_hz=$$hz; } > build/plots/sweep/gain_$$hz.log || exit 1; \
	done
	for volts in $(TWOTONE_V); do \
	    $(MODEL_SIM) +twotone +tone_v=$$volts > build/plots/sweep/twotone_$$volts.log || exit 1; \
	done
	build/venv/bin/python scripts/plots.py build/plots build/mc doc/img --mc-corners $(MC_CORNERS) --mc-samples $(MC_SAMPLES)

clean:
	rm -rf build
