PYTHON ?= python3
YOSYS ?= yosys
IVERILOG ?= iverilog
SIGNOFF ?= signoff
BUILD ?= build
CONFIG ?= signoff/tensiondoubler.toml
BENCHES ?= hi lo idle ramp range gap logic_cells transients brownout
BENCH ?= hi
CORNER ?= tt

# every configuration in signoff/ but the locked files it includes
CONFIGS = $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: all build layout extracted plots tables sim block flow check test signoff clean sweeps sweep-points sweep-models datasheet ramp-plot

all: build
	@for bench in $(BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 > $(BUILD)/sim_$$bench.log 2>&1 \
			|| { tail -n 20 $(BUILD)/sim_$$bench.log; exit 1; }; \
	done
	@echo "typical corner, schematic:"
	@for bench in $(BENCHES); do grep -h -E '^[a-z]+ tt[^:]*: ' $(BUILD)/sim_$$bench.log; done

KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

# both views of the logic: kit-cell transistors and the gate-level netlist for d_cosim, and the drawn blocks
build: $(BUILD)/range_ctrl.spice $(BUILD)/range_ctrl.vvp layout extracted

LAYOUT_CELLS = td_switches td_wellpump td_lshift

layout: $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/draw.py blocks/%.spice
	$(PYTHON) layout/draw.py $(BUILD)/layout $*

# Magic's netlists of the drawn blocks with their parallel fingers merged, for the whole-circuit benches.
# pre_layout=1 puts back the gate overlap and fringe capacitance that the extraction's pre_layout=0 drops and
# a capacitance-only extraction does not add. signoff extract writes into build/extracted whatever BUILD is
MERGED = $(LAYOUT_CELLS:%=$(BUILD)/merged/%.spice)

extracted: $(MERGED)

$(BUILD)/merged/%.spice: $(BUILD)/layout/%.gds blocks/%.spice tensiondoubler/merge_fingers.py
	$(SIGNOFF) extract layout/extract.toml $*
	mkdir -p $(BUILD)/merged
	$(PYTHON) -m tensiondoubler.merge_fingers build/extracted/$*.spice -o $@ --pre-layout 1

# datasheet pictures of the drawn blocks, committed
plots: layout
	@for cell in $(LAYOUT_CELLS); do \
		$(PYTHON) -m tensiondoubler.plot_layout $(BUILD)/layout/$$cell.gds doc/plots/layout_$$cell.png || exit 1; \
	done

$(BUILD)/range_ctrl.json $(BUILD)/range_ctrl.v &: rtl/range_ctrl.sv flow/synth.tcl
	mkdir -p $(BUILD)
	TMPDIR=/tmp BUILD=$(BUILD) $(YOSYS) -q -l $(BUILD)/range_ctrl.log -c flow/synth.tcl

$(BUILD)/range_ctrl.spice: $(BUILD)/range_ctrl.json tensiondoubler/logic_netlist.py
	$(PYTHON) tensiondoubler/logic_netlist.py $(BUILD)/range_ctrl.json -o $@

# the netlist has no timescale of its own, and without -s every unused kit cell becomes a top
$(BUILD)/range_ctrl.vvp: $(BUILD)/range_ctrl.v
	printf '`timescale 1ns/1ps\n' > $(BUILD)/timescale.v
	$(IVERILOG) -g2012 -gno-specify -s range_ctrl -o $@ $(BUILD)/timescale.v $< \
		$(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v 2> $(BUILD)/range_ctrl.iverilog.log \
		|| { grep -v 'sorry: ifnone' $(BUILD)/range_ctrl.iverilog.log; exit 1; }

# long sweeps, outside CI: whole-circuit points at tt beside the model's curves, recorded in doc/sweeps.rst with
# plots in doc/plots. A point's log is kept whether its run passed or failed, and a point with a log is not run
# again; delete the log to repeat it.
SWEEPS = $(BUILD)/sweeps
SWEEP_CONFIG = benches/sweeps/sweeps.toml
SWEEP_VDD = 1.08
HI_LOADS = 2m 200u 1m
LO_LOADS = 300u 30u 100u
LO_LONG_LOADS = 300u
HI_CLOCKS = 25n
SLOW_CLOCKS = 100n
MODEL_CORNERS = tt ss_hot ss_cold ff_cold
SWEEP_POINTS = $(HI_LOADS:%=$(SWEEPS)/hi_load_%.log) $(LO_LOADS:%=$(SWEEPS)/lo_load_%.log) \
	$(LO_LONG_LOADS:%=$(SWEEPS)/lo_long_%.log) \
	$(HI_CLOCKS:%=$(SWEEPS)/hi_clock_%.log) $(SLOW_CLOCKS:%=$(SWEEPS)/hi_slow_%.log)
SWEEP_MODELS = $(MODEL_CORNERS:%=$(SWEEPS)/model_%.log)

# the model bench runs three workers of its own, so its corners run one at a time
sweeps:
	$(MAKE) sweep-points
	$(MAKE) -j1 sweep-models
	$(PYTHON) -m tensiondoubler.sweeps --runs $(SWEEPS) --vdd $(SWEEP_VDD) --record doc/sweeps.rst --plots doc/plots

sweep-points: $(SWEEP_POINTS)

sweep-models: $(SWEEP_MODELS)

$(SWEEPS)/hi_load_%.log: | build
	mkdir -p $(SWEEPS)
	-$(SIGNOFF) sim $(SWEEP_CONFIG) hi_load --corner tt --at vdd=$(SWEEP_VDD) --at iload=$* \
		--out $(SWEEPS)/hi_load_$* > $@.part 2>&1
	mv $@.part $@

$(SWEEPS)/hi_clock_%.log: | build
	mkdir -p $(SWEEPS)
	-$(SIGNOFF) sim $(SWEEP_CONFIG) hi_load --corner tt --at vdd=$(SWEEP_VDD) --at tclk=$* \
		--out $(SWEEPS)/hi_clock_$* > $@.part 2>&1
	mv $@.part $@

$(SWEEPS)/hi_slow_%.log: | build
	mkdir -p $(SWEEPS)
	-$(SIGNOFF) sim $(SWEEP_CONFIG) hi_slow --corner tt --at vdd=$(SWEEP_VDD) --at tclk=$* \
		--out $(SWEEPS)/hi_slow_$* > $@.part 2>&1
	mv $@.part $@

# the sign-off configuration's own lo deck, whose load is a parameter
$(SWEEPS)/lo_load_%.log: | build
	mkdir -p $(SWEEPS)
	-$(SIGNOFF) sim $(CONFIG) lo --corner tt --at vdd=$(SWEEP_VDD) --at iload=$* \
		--out $(SWEEPS)/lo_load_$* > $@.part 2>&1
	mv $@.part $@

$(SWEEPS)/lo_long_%.log: | build
	mkdir -p $(SWEEPS)
	-$(SIGNOFF) sim $(SWEEP_CONFIG) lo_long --corner tt --at vdd=$(SWEEP_VDD) --at iload=$* \
		--out $(SWEEPS)/lo_long_$* > $@.part 2>&1
	mv $@.part $@

$(SWEEPS)/model_%.log: $(wildcard tensiondoubler/model.py) | build
	mkdir -p $(SWEEPS)
	-$(SIGNOFF) sim $(CONFIG) model --corner $* --at vdd=$(SWEEP_VDD) --out $(SWEEPS)/model_$* > $@.part 2>&1
	mv $@.part $@

# the datasheet's electrical characteristics and area line from the runs of every configuration in signoff/,
# the whole circuit's first, for example
# make datasheet RUNS=/tmp/ci/tensiondoubler/build/signoff RUN_NAME="CI run at 32b263c"
RUNS ?= $(BUILD)/signoff
SHEET_CONFIGS = $(filter %/tensiondoubler.toml,$(CONFIGS)) $(filter-out %/tensiondoubler.toml,$(CONFIGS))

datasheet:
	@test -n "$(RUN_NAME)" || { echo "give RUN_NAME, how the datasheet names the runs in RUNS"; exit 1; }
	$(PYTHON) -m tensiondoubler.datasheet_table $(foreach config,$(SHEET_CONFIGS),$(RUNS)/$(basename $(notdir $(config)))) \
		$(foreach config,$(SHEET_CONFIGS),--config $(config)) --name "$(RUN_NAME)"

# the start-up plot from a ramp run folder, for example
# make ramp-plot RAMP_RUN=build/signoff/tensiondoubler/spec/ramp/ss_cold_vdd_1.2 CORNER=ss_cold
ramp-plot:
	@test -n "$(RAMP_RUN)" || { echo "give RAMP_RUN=folder holding ramp.txt"; exit 1; }
	$(PYTHON) -m tensiondoubler.plot_ramp $(RAMP_RUN) doc/plots/startup_$(CORNER).png --corner $(CORNER) \
		--source "schematic with the core extracted"

tables:
	$(PYTHON) tensiondoubler/tables.py

sim: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# block benches in benches/blocks, by hand
block: build
	$(SIGNOFF) sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

# the kit's stock OpenROAD flow on range_ctrl, in build/flow whatever BUILD is
flow:
	$(PYTHON) -m tensiondoubler.flow

# signoff exits non-zero on FAIL or ERROR; OPEN (all failures pending) exits zero
signoff: build
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@echo "== signoff/pending, what is not met or not built yet"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

check: build test signoff

clean:
	rm -rf $(BUILD)
