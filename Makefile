JOBS ?= $(shell nproc)
PYTHON ?= python3

.PHONY: all gmid gmid-plot rtl layout test signoff convert clean

all: gmid rtl layout

# GM/ID TABLES
gmid:
	$(PYTHON) tools/gmid.py build --out build/gmid --jobs $(JOBS)

gmid-plot: gmid
	$(PYTHON) tools/gmid.py plot

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# DRAWN BLOCKS
layout:
	$(PYTHON) layout/draw.py all

.PHONY: rules
rules: layout
	$(PYTHON) layout/rules.py build/layout/*.gds

# CONTROL LOGIC FOR D_COSIM
rtl: build/rtl/vicslope_ctrl

build/rtl/vicslope_ctrl: rtl/vicslope_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ONE CONVERSION AT TYPICAL
VIN ?= 0.45
RANGE ?= 1
convert: rtl
	signoff sim signoff/vicslope.toml convert_one --corner tt --at vin=$(VIN) --at rng=$(RANGE)

signoff: all
	signoff run signoff/vicslope.toml
