PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl tank band-edges test unit signoff sim-tt clean

all: rtl

# LOGIC
rtl: build/cal_sar.vvp build/cal_sar.synth.v

build/cal_sar.vvp: rtl/cal_sar.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

build/cal_sar.synth.v: rtl/cal_sar.sv
	@mkdir -p build
	yosys -q -p "read_slang $<; synth -top cal_sar; check -assert; write_verilog -noattr $@"

# TANK EQUATIONS
tank:
	$(PYTHON) tank/tank.py

# BAND EDGES
# bank and vtune that put the output on 58.32 and 62.64 GHz at each corner
band-edges:
	for corner in tt slow_cold fast_hot; do \
		signoff sim benches/edges.toml tune --corner $$corner --samples 0 || exit 1; \
	done

# TESTS
unit: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== pending"; cat signoff/pending; exit $$status

test: unit signoff

# WHOLE CIRCUIT AT TYPICAL
sim-tt: rtl
	signoff sim signoff/kokako.toml system --corner tt --samples 0

clean:
	rm -rf build spec
