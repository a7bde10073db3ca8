# lean-clock

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
STAGE = /usr/bin/time -f "budget: stage $@: wall %e s, CPU %U s user + %S s system"

.PHONY: all library signoff pytest test clean

all: library

$(VENV)/installed: pyproject.toml
	$(STAGE) sh -c '$(PYTHON) -m venv $(VENV) && $(PY) -m pip install --quiet -e ".[test]"'
	touch $@

install: $(VENV)/installed

library: $(VENV)/installed
	$(STAGE) $(PY) -m lean_clock build

signoff: library
	$(STAGE) signoff run signoff/lean_clock.toml

pytest: $(VENV)/installed
	$(STAGE) $(PY) -m pytest tests

test: signoff pytest
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
