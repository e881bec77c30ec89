PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl flow layout tank band-edges crossed-corners model-sweep test unit signoff sim-tt clean

all: rtl layout

# LOGIC
rtl: build/cal_sar.vvp build/cal_sar.synth.v

build/cal_sar.vvp: rtl/cal_sar.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

build/cal_sar.synth.v: rtl/cal_sar.sv
	@mkdir -p build
	yosys -q -p "read_slang $<; synth -top cal_sar; check -assert; write_verilog -noattr $@"

# FLOW
# cal_sar through the kit's stock OpenROAD flow at 500 MHz, timed at the slow and fast corners
flow:
	$(PYTHON) flow/flow.py --work build/flow

# LAYOUT
# The drawn oscillator core, and the netlist that the benches simulate: Magic's extraction
# with equal fingers folded into m.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_TCL := $(wildcard layout/*.tcl)

layout: build/pex/osc_core.spice

build/layout/npn13g2_nx10.gds: layout/npn.py
	@mkdir -p build/layout
	klayout -b -r layout/npn.py -rd out=$@

build/layout/osc_core.gds: $(LAYOUT_TCL) build/layout/npn13g2_nx10.gds
	rm -f build/layout/*.mag build/layout/osc_core.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/osc_core.tcl > magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

build/pex/osc_core.spice: build/layout/osc_core.gds spice/osc_core.spice
	@mkdir -p build/pex
	signoff extract layout/extract.toml osc_core
	$(PYTHON) -m kokako.pex build/extracted/osc_core.spice $@

# TANK EQUATIONS
# The equations of the built tank (osc.spice's windings, the extracted core's capacitances)
# against an AC sweep of it; tank/tank.py alone runs the design step.
tank: layout
	$(PYTHON) tank/tank.py --check

# BAND EDGES
# bank and vtune that put the output on 58.32 and 62.64 GHz at each corner
band-edges: layout
	signoff sim benches/edges.toml tune --corner tt,slow_cold,fast_hot --samples 0 -j 3

# CROSSED CORNERS
# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
# The edges bench adds each crossing's band-edge settings, which the chain and system benches then use.
CROSSED := ff_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot,ss_wcs_hot

crossed-corners: rtl layout
	signoff sim benches/crossed.toml edges startup stability quiet threshold --corner $(CROSSED) --samples 0 -j 6 \
		--out build/signoff/crossed
	signoff sim benches/crossed.toml chain chain_high system system_high --corner $(CROSSED) --samples 0 -j 6 \
		--out build/signoff/crossed_chain

# MODEL SWEEP
# The model's block runs at the locked corners and the crossings, then the model with cal_sar in
# Icarus at every bank code at both vtune ends and at both band edges, outside CI. The record
# (doc/model_sweep.md and its CSVs) and the model's curves are written even when a setting fails.
# MODEL_RUNS=FOLDER reads the block runs of an earlier signoff sim of benches/model_sweep.toml
# (its --out folder) in place of running them again.
model-sweep: rtl layout
	@status=0; $(PYTHON) benches/model_sweep.py -j 2 $(if $(MODEL_RUNS),--runs $(MODEL_RUNS)) || status=1; \
	$(PYTHON) doc/plot_datasheet.py curves --model doc/model_curves.csv --sweep doc/model_sweep.csv --out doc || status=1; \
	exit $$status

# TESTS
unit: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== pending"; cat signoff/pending; exit $$status

test: unit tank signoff

# WHOLE CIRCUIT AT TYPICAL
sim-tt: rtl layout
	signoff sim signoff/kokako.toml system --corner tt --samples 0

clean:
	rm -rf build spec
