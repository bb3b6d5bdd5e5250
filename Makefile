# alertbias build and checks

PYTHON ?= python3
export OMP_NUM_THREADS := 1

.PHONY: setup tables sim-typ corners mc-lowv mc-grid layout extract model datasheet check test signoff

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore pytest gdstk matplotlib

tables: setup
	$(PYTHON) -m alertbias.gmid

sim-typ: setup layout
	signoff sim signoff/alertbias.toml dc --corner tt --samples 0 -j 2 --out build/sim-typ/dc
	signoff sim signoff/alertbias.toml wake --corner tt --samples 0 -j 2 --out build/sim-typ/wake
	$(PYTHON) -m alertbias.typical build/sim-typ

# these record failures too, and stop only when the run cannot be made or read
corners: setup layout
	$(PYTHON) -m alertbias.record corners

mc-lowv: setup layout
	$(PYTHON) -m alertbias.record mc-lowv

# mismatch at the two corners of doc/results/corners.csv with the least amplifier headroom
mc-grid: setup layout
	$(PYTHON) -m alertbias.record mc-grid

layout: setup
	$(PYTHON) layout/up_core.py --gds build/gds/up_core.gds --png doc/up_core_layout.png

extract: layout
	signoff extract signoff/up_core.toml up_core

# model against the transistors at tt, ss_cold and ff_hot
model: setup layout
	$(PYTHON) -m model.record

signoff: setup layout
	signoff run signoff/alertbias.toml
	signoff run signoff/up_core.toml
	signoff run signoff/corners.toml

# reads the tables that signoff leaves and the records in doc/results
datasheet: signoff
	$(PYTHON) -m alertbias.datasheet

test: setup
	$(PYTHON) -m pytest -q tests

check: tables signoff datasheet test
