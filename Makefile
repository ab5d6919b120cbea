# vumaj library

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELL ?=

.PHONY: all test block layout liberty size sizing-report compare accept clean

all: $(VENV)/installed
	$(PY) -m vumaj.build all

test: all block
	$(PY) -m vumaj.stages

block: all
	$(PY) -m vumaj.block

layout: $(VENV)/installed
	@test -n "$(CELL)" || { echo "make layout needs CELL=NAME"; exit 2; }
	$(PY) -m vumaj.build layout --cell $(CELL)

size: | $(VENV)/installed
	@test -n "$(CELL)" || { echo "make size needs CELL=NAME"; exit 2; }
	$(PY) -m vumaj.build template
	$(PY) -m vumaj.sizing $(CELL)

compare: all
	$(PY) -m vumaj.compare

sizing-report: | $(VENV)/installed
	$(PY) -m vumaj.sizing report

liberty: | $(VENV)/installed
	$(PY) -m vumaj.build liberty

accept: $(VENV)/installed
	$(PY) -m vumaj.build accept

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

clean:
	rm -rf build
