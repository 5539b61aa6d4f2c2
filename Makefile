# KNIP: `make` builds, checks and reports every cell; `make test` runs the test suite.
SHELL := /bin/bash
export PDK := ihp-sg13g2
PYTHON ?= python3.11
PYTHON312 ?= $(shell PYENV_VERSION=$$(pyenv versions --bare 2>/dev/null | grep '^3\.12' | tail -1) pyenv which python3.12 2>/dev/null || command -v python3.12)
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)

.PHONY: all env check-env gds verify views characterise report corners test bench-verify clean
all: check-env gds verify views characterise report

$(VENV)/.ready: requirements.txt
	@command -v $(PYTHON) >/dev/null || { echo "make: $(PYTHON) not found; install Python 3.11 or set PYTHON=" >&2; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

.venv-kpex/.ready: requirements-kpex.txt
	@test -n "$(PYTHON312)" || { echo "make: klayout-pex needs Python 3.12; install it or set PYTHON312=" >&2; exit 1; }
	$(PYTHON312) -m venv .venv-kpex
	.venv-kpex/bin/pip install -q -r requirements-kpex.txt
	touch $@

env: $(VENV)/.ready .venv-kpex/.ready

check-env: env
	$(PY) -m knip check-env

gds: env
	$(PY) -m knip gds

verify: check-env
	$(PY) -m knip verify -j $(JOBS)

views: check-env
	$(PY) -m knip views

# the divider benches on every extracted rival at the spec's default corners (typ, slow), gathered into
# reports/measurements.json; then the report, datasheets and models written from that file
characterise: check-env
	$(PY) -m knip characterise

report: check-env
	$(PY) -m knip report

# the spec's other corners into the same file and table: fast, skewed MOS, -40 and 125 C, supply +-10 %
corners: check-env
	$(PY) -m knip characterise --corners $$($(PY) -c 'from knip import spec; print(*spec.corner_set("extra"))')
	$(PY) -m knip report --corners $$($(PY) -c 'from knip import spec; print(*spec.corner_set("default"), *spec.corner_set("extra"))')

test: check-env
	$(PY) -m pytest -n $(JOBS) --dist loadgroup tests

bench-verify: check-env
	$(PY) -m knip bench-verify

clean:
	rm -rf build

# Row cells (TSPC): Liberty from our own ngspice runs, and the OpenROAD block with kit DRC/LVS sign-off.
.PHONY: liberty block
liberty: check-env
	$(PY) -m knip.liberty

block: check-env
	$(PY) -m knip.flow
