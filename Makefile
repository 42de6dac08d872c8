JOBS ?= $(shell nproc)
PYTHON ?= python3

.PHONY: all gmid gmid-plot rtl layout merged rules test signoff convert clean crossings trip-mismatch conversion-extremes flow model model-convert comparator-noise staircase

all: gmid rtl layout merged model flow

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

# Extractions with their parallel fingers merged, which the converter's benches simulate
# The bias's shorted dummies are left out, as LVS leaves them out. Magic puts the whole diffusion of vbp on
# the dummy there, and with it every whole-circuit run at ff_hot stopped at its first timepoint.
MERGED = preamp bias sample_hold ramp upshift
merged: layout
	for cell in $(MERGED); do \
	  flags=; [ $$cell = bias ] && flags=--drop-shorted; \
	  signoff extract signoff/$$cell.toml $$cell && \
	  $(PYTHON) tools/merge_fingers.py $$flags build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

rules: layout
	$(PYTHON) layout/rules.py build/layout/*.gds

# CONTROL LOGIC FOR D_COSIM
rtl: build/rtl/vicslope_ctrl

build/rtl/vicslope_ctrl: rtl/vicslope_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# REAL-NUMBER MODEL IN VERILATOR
model:
	$(PYTHON) tools/model_run.py --build build/model build

# CONTROL LOGIC THROUGH THE STOCK FLOW
# The routed netlist and its SPEF stay in build/flow for the logic power.
flow:
	$(PYTHON) flow/run.py --dir build/flow

# ONE CONVERSION AT TYPICAL
# On transistors, with the drawn blocks' netlists that the configuration names.
VIN ?= 0.45
RANGE ?= 1
convert: rtl merged
	signoff sim signoff/vicslope.toml convert_one --corner tt --at vin=$(VIN) --at rng=$(RANGE)

# The same on the model, whose parameters come from block simulations at typical made once.
MODEL_PARAMS = build/model_params/spec/model_fit/tt/model.params
$(MODEL_PARAMS):
	$(MAKE) merged
	rm -rf build/model_params
	signoff sim signoff/vicslope.toml model_fit --corner tt --out build/model_params

model-convert: model $(MODEL_PARAMS)
	$(PYTHON) tools/model_run.py convert --params $(MODEL_PARAMS) --vin $(VIN) --range $(RANGE)

signoff: all
	signoff run signoff/vicslope.toml

# RUNS OUTSIDE CI
# Each takes CPU-hours; the figures are recorded in doc/design_notes.rst.
SIM_JOBS ?= 2
# Every bench runs even when one misses, and the target fails at the end if any did.
crossings: all
	status=0; \
	for bench in noise trip coupling range_change delay ramp latch downshift upshift; do \
	  for corner in ss_cold_x ff_hot_x; do \
	    signoff sim signoff/crossings.toml $$bench --corner $$corner -j $(SIM_JOBS) --out build/crossings/$$bench-$$corner || status=1; \
	  done; \
	done; \
	exit $$status

trip-mismatch: all
	for corner in ss_cold ff_hot; do \
	  signoff sim signoff/vicslope.toml trip --corner $$corner --samples 30 -j $(SIM_JOBS) --out build/trip/$$corner || exit 1; \
	done

# Full scale of the 1.0 V range at ss_cold, and the bottom of the 0.5 V range at both extremes
conversion-extremes: all
	signoff sim signoff/crossings.toml convert_long --corner ss_cold --samples 3 --at vin=1.19 --at rng=0 -j $(SIM_JOBS) --out build/extremes/full_scale-ss_cold || exit 1
	for corner in ss_cold ff_hot; do \
	  signoff sim signoff/crossings.toml convert_long --corner $$corner --samples 5 --at vin=0.2005 --at rng=1 -j $(SIM_JOBS) --out build/extremes/bottom-$$corner || exit 1; \
	done

# Comparator noise with the latch at every corner and both temperature ends. The bench runs two
# ngspice workers of its own, so signoff runs one temperature at a time.
comparator-noise: all
	for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/vicslope.toml comparator_noise --corner $$corner --at temp=-40,125 -j 1 --out build/comparator_noise/$$corner || exit 1; \
	done

# Transistor codes over eight codes of the 0.5 V range near 0.45 V in quarter-LSB steps, against the
# model's, at typical. About 150 CPU-minutes on six workers.
staircase: all
	signoff sim signoff/vicslope.toml staircase --corner tt --out build/staircase
