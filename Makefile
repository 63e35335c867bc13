PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test signoff sizing clean

all: | $(VENV)/installed
	$(PY) -m hilowell.build build

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

test: all
	$(PY) -m pytest -q

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

sizing: all
	$(PY) -m hilowell.sizing

clean:
	rm -rf build
