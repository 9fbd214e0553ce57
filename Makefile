# ixant12: a SKY130 12-track standard-cell library with ANT dynamic logic.
#   make        build every cell and view under build/, refresh lib/ (makes .venv itself)
#   make test   run the checks (DRC, LVS, extraction sims, LEF, OpenROAD, unit tests)
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
JOBS   ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

.PHONY: all test clean
all: $(VENV)/.installed
	$(PY) -m ixant.build -j $(JOBS)

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

test: all
	$(PY) -m pytest -q -ra tests

clean:
	rm -rf build

.PHONY: report
report: all
	$(PY) bench/row_report.py
