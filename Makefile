# lean-clock

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
STAGE = /usr/bin/time -f "budget: stage $@: wall %e s, CPU %U s user + %S s system"

.PHONY: all library layouts extract characterise views signoff datasheets kit-reference ms-vs-kit pytest test clean

all: library

$(VENV)/installed: pyproject.toml
	$(STAGE) sh -c '$(PYTHON) -m venv $(VENV) && $(PY) -m pip install --quiet -e ".[test]"'
	touch $@

install: $(VENV)/installed

layouts: $(VENV)/installed
	$(STAGE) $(PY) -m lean_clock build

extract: layouts
	$(STAGE) signoff extract signoff/lean_clock.toml

characterise: extract
	$(STAGE) $(PY) -m lean_clock.characterise

views: characterise
	$(STAGE) sh -c '$(PY) -m lean_clock.liberty && $(PY) -m lean_clock.verilog'

library: views

signoff: library
	$(STAGE) signoff run signoff/lean_clock.toml

# one page a cell from the Liberty, the LEF and the bench figures of the last signoff run
datasheets: $(VENV)/installed
	$(PY) -m lean_clock.datasheet

# the kit's sg13g2_dfrbpq_1 and sg13g2_dfrbp_1 characterised as the library cells are, against the kit's Liberty
kit-reference: $(VENV)/installed
	$(STAGE) $(PY) -m lean_clock.kit_reference

# lc_dfxtp_ms_1 against the kit flops, from reports/kit_reference.csv and the LEF
ms-vs-kit: $(VENV)/installed
	$(PY) -m lean_clock.ms_vs_kit

pytest: $(VENV)/installed
	$(STAGE) $(PY) -m pytest tests

test: signoff pytest
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
