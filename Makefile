# alertbias build and checks

PYTHON ?= python3
export OMP_NUM_THREADS := 1

.PHONY: setup tables sim-typ crossings check test signoff

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore pytest gdstk matplotlib

tables: setup
	$(PYTHON) -m alertbias.gmid

sim-typ: setup
	$(PYTHON) -m alertbias.benchrun typical

crossings: setup
	$(PYTHON) -m alertbias.benchrun crossings

signoff: setup
	signoff run signoff/alertbias.toml

test: setup
	$(PYTHON) -m pytest -q tests

check: tables signoff test
