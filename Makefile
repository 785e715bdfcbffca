PYTHON ?= python3
YOSYS ?= yosys
BUILD ?= build

.PHONY: all build
all: build

build: $(BUILD)/range_ctrl.spice

$(BUILD)/range_ctrl.json $(BUILD)/range_ctrl.v &: rtl/range_ctrl.sv flow/synth.tcl
	mkdir -p $(BUILD)
	TMPDIR=/tmp BUILD=$(BUILD) $(YOSYS) -q -l $(BUILD)/range_ctrl.log -c flow/synth.tcl

$(BUILD)/range_ctrl.spice: $(BUILD)/range_ctrl.json tensiondoubler/logic_netlist.py
	$(PYTHON) tensiondoubler/logic_netlist.py $(BUILD)/range_ctrl.json -o $@
