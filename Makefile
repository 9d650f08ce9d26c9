PYTHON ?= python3
CONFIG := signoff/farwake.toml
VENV := build/venv
CORNER ?= tt
export TMPDIR ?= /tmp

CTRL_RTL := rtl/farwake_ctrl.sv
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
KIT_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v

.PHONY: all ctrl gds flow word quiet current manchester coarse codes signoff crossings pending plots test clean

all: ctrl gds

# controller views
ctrl: build/ctrl/farwake_ctrl_gates.spice build/ctrl/farwake_ctrl_cosim.vvp

build/ctrl/farwake_ctrl.v: $(CTRL_RTL) scripts/ctrl_synth.tcl
	mkdir -p build/ctrl
	yosys -q -c scripts/ctrl_synth.tcl -l build/ctrl/synth.log

build/ctrl/farwake_ctrl_yosys.spice: build/ctrl/farwake_ctrl.v scripts/ctrl_spice.tcl
	yosys -q -l build/ctrl/spice.log -c scripts/ctrl_spice.tcl -- $< $@

build/ctrl/farwake_ctrl_gates.spice: build/ctrl/farwake_ctrl_yosys.spice scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py --cells $(KIT_CELLS) --models $(KIT_MODELS) $< -o $@

build/ctrl/farwake_ctrl_cosim.vvp: $(CTRL_RTL) rtl/farwake_ctrl_cosim.sv
	mkdir -p build/ctrl
	iverilog -g2012 -s farwake_ctrl_cosim -o $@ rtl/farwake_ctrl_cosim.sv $(CTRL_RTL)

# detector, slicer core, then the slicer with its sampler and threshold array around the core
gds: build/gds/fw_det.gds build/gds/fw_core.gds build/gds/fw_slicer.gds

build/gds/fw_core.gds: layout/fw_core.py layout/drawing.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/fw_core.py

build/gds/fw_det.gds: layout/fw_det.py layout/drawing.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/fw_det.py

build/gds/fw_slicer.gds: layout/fw_slicer.py layout/drawing.py build/gds/fw_core.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/fw_slicer.py

# controller through the kit's OpenROAD flow, into build/flow
flow:
	flow/run.sh

# main job: the word record at one corner
word: all
	signoff sim $(CONFIG) word --corner $(CORNER)
	@grep -E '^(sent|received):' build/signoff/farwake.sim.word/spec/word/$(CORNER)/command.log

quiet current: all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the Manchester and constant-carrier records at slow and fast, outside CI
manchester: all
	signoff sim $(CONFIG) manchester jam --corner slow,fast --out build/manchester

# the coarse record at slow and fast, and at tt with RANGE low, where the fine range wakes on the
# first word; outside CI
coarse: all
	signoff sim $(CONFIG) coarse --corner slow,fast --out build/coarse
	signoff sim sweeps/design.toml coarse_fine --corner tt --samples 0 --out build/coarse/fine

# every code of both ranges at tt, nominal, outside CI
codes: all
	signoff sim $(CONFIG) slicer --corner tt --samples 0 --out build/codes/base
	$(PYTHON) scripts/codes.py build/codes

signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# crossings of the specification's ranges, outside CI: nominal, then two mismatch samples of the slicer
CROSSINGS := slow_cold_high,fast_hot_low,slow_passives_fast,fast_passives_slow

crossings: all
	signoff sim sweeps/crossings.toml rf switch_ron slicer model word quiet --corner $(CROSSINGS) --samples 0 --out build/crossings/nominal
	signoff sim sweeps/crossings.toml slicer --corner $(CROSSINGS) --samples 2 --out build/crossings/mismatch

pending:
	@cat signoff/pending

# datasheet plots from the last sign-off run of farwake.toml, outside CI
$(VENV)/plotting: $(VENV)/installed
	$(VENV)/bin/pip install --no-cache-dir -q matplotlib
	touch $@

plots: $(VENV)/plotting
	$(VENV)/bin/python scripts/datasheet_plots.py build/signoff/farwake -o doc $(if $(wildcard build/codes/codes.csv),--codes build/codes/codes.csv)
	$(VENV)/bin/python scripts/layout_png.py build/gds/fw_core.gds -o doc/fw_core_layout.png
	$(VENV)/bin/python scripts/layout_png.py build/gds/fw_det.gds -o doc/fw_det_layout.png
	$(VENV)/bin/python scripts/layout_png.py build/gds/fw_slicer.gds -o doc/fw_slicer_layout.png

# tests
$(VENV)/installed:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q pytest numpy klayout==0.30.12
	touch $@

test: all $(VENV)/installed
	$(VENV)/bin/pytest -q tests

clean:
	rm -rf build
