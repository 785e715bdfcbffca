PYTHON ?= python3
YOSYS ?= yosys
SIGNOFF ?= signoff
BUILD ?= build
CONFIG ?= signoff/tensiondoubler.toml
# the same configuration with 150 minutes a whole-circuit run in place of CI's 12
SWEEP = $(BUILD)/sweep/tensiondoubler.toml
BENCHES ?= hi lo idle ramp gap
BENCH ?= hi
CORNER ?= tt

# every configuration in signoff/ but the locked files it includes
CONFIGS = $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: all build tables sim block sweep check test signoff clean

all: build $(SWEEP)
	@for bench in $(BENCHES); do \
		$(SIGNOFF) sim $(SWEEP) $$bench --corner tt --samples 0 > $(BUILD)/sim_$$bench.log 2>&1 \
			|| { tail -n 20 $(BUILD)/sim_$$bench.log; exit 1; }; \
	done
	@echo "typical corner, schematic:"
	@for bench in $(BENCHES); do grep -h -E '^[a-z]+ tt[^:]*: ' $(BUILD)/sim_$$bench.log; done

build: $(BUILD)/range_ctrl.spice

$(BUILD)/range_ctrl.json $(BUILD)/range_ctrl.v &: rtl/range_ctrl.sv flow/synth.tcl
	mkdir -p $(BUILD)
	TMPDIR=/tmp BUILD=$(BUILD) $(YOSYS) -q -l $(BUILD)/range_ctrl.log -c flow/synth.tcl

$(BUILD)/range_ctrl.spice: $(BUILD)/range_ctrl.json tensiondoubler/logic_netlist.py
	$(PYTHON) tensiondoubler/logic_netlist.py $(BUILD)/range_ctrl.json -o $@

tables:
	$(PYTHON) tensiondoubler/tables.py

$(SWEEP): $(CONFIG)
	mkdir -p $(dir $@)
	sed 's/^minutes = 12$$/minutes = 150/' $(CONFIG) > $@

sim: build $(SWEEP)
	$(SIGNOFF) sim $(SWEEP) $(BENCH) --corner $(CORNER)

# block benches in benches/blocks, by hand
block: build
	$(SIGNOFF) sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER)

# every bench at every corner with 150 minutes a run: about 25 CPU hours, longer than CI allows
sweep: build $(SWEEP)
	$(SIGNOFF) run $(SWEEP)

test:
	$(PYTHON) -m pytest -q tests

# signoff exits non-zero on FAIL or ERROR; OPEN (all failures pending) exits zero
signoff: build
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

check: build test signoff

clean:
	rm -rf $(BUILD)
