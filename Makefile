# alertbias build and checks

PYTHON ?= python3
export OMP_NUM_THREADS := 1

.PHONY: setup rtl flow tables sim-typ corners mc-lowv mc-grid mc-trim layout extract model datasheet check test signoff
.PHONY: signoff-alertbias signoff-up_core signoff-corners

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore pytest gdstk matplotlib

# trim logic: the Icarus image for d_cosim
rtl: build/rtl/trim_ctrl.vvp

build/rtl/trim_ctrl.vvp: rtl/trim_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# trim logic placed and routed by the kit's OpenROAD flow, typed for the benches
flow: build/flow/trim_ctrl_routed.sp

build/flow/trim_ctrl_routed.sp: rtl/trim_ctrl.sv flow/config.mk flow/constraint.sdc alertbias/flow.py alertbias/gates.py
	$(PYTHON) -m alertbias.flow --dir build/flow

tables: setup
	$(PYTHON) -m alertbias.gmid

sim-typ: setup layout rtl flow
	signoff sim signoff/alertbias.toml dc --corner tt --samples 0 -j 2 --out build/sim-typ/dc
	signoff sim signoff/alertbias.toml wake --corner tt --samples 0 -j 2 --out build/sim-typ/wake
	$(PYTHON) -m alertbias.typical build/sim-typ

# these record failures too, and stop only when the run cannot be made or read
corners: setup layout rtl flow
	$(PYTHON) -m alertbias.record corners

mc-lowv: setup layout rtl flow
	$(PYTHON) -m alertbias.record mc-lowv

# the DAC's 50 mismatch samples at ss_cold, which the model's agreement row reads
mc-trim: setup layout rtl flow
	$(PYTHON) -m alertbias.record mc-trim

# mismatch at the two corners of doc/results/corners.csv with the least amplifier headroom
mc-grid: setup layout rtl flow
	$(PYTHON) -m alertbias.record mc-grid

layout: setup
	$(PYTHON) layout/up_core.py --gds build/gds/up_core.gds --png doc/up_core_layout.png

extract: layout
	signoff extract signoff/up_core.toml up_core

# model against the transistors at tt, ss_cold and ff_hot
model: setup layout rtl flow
	$(PYTHON) -m model.record

# the three runs are independent; make -j runs them side by side
signoff: signoff-alertbias signoff-up_core signoff-corners

signoff-alertbias: setup layout rtl flow
	signoff run signoff/alertbias.toml

signoff-up_core: setup layout rtl flow
	signoff run signoff/up_core.toml

signoff-corners: setup layout rtl flow
	signoff run signoff/corners.toml

# reads the tables that signoff leaves and the records in doc/results
datasheet: signoff
	$(PYTHON) -m alertbias.datasheet

test: setup
	$(PYTHON) -m pytest -q tests

check: tables signoff datasheet test
