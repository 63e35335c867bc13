PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test signoff sizing study sensors clean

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

# plan studies, run by hand: the kit's library path is filled in here
KIT_LIBRARY := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
STUDIES := buffer_headroom replica_sag

study: all
	signoff extract signoff/bbgen.toml replica
	mkdir -p build/study
	printf 'set ngbehavior=hsa\nset skywaterpdk\noption noinit\n' > build/study/.spiceinit
	for deck in $(STUDIES); do \
	    sed -e 's|KIT_LIBRARY|$(KIT_LIBRARY)|' -e 's|EXTRACTED_REPLICA|$(CURDIR)/build/extracted/replica.spice|' \
	        benches/$$deck.sp > build/study/$$deck.sp; \
	    (cd build/study && ngspice -b $$deck.sp > $$deck.log 2>&1) || exit 1; \
	done
	grep -ohE '^[a-z0-9_]+_(v|a|ns) *= *[-+.e0-9]+' $(STUDIES:%=build/study/%.log) | tee build/study/figures.txt
	test $$(wc -l < build/study/figures.txt) -eq 7

# the sensor datasheet's tables and plots, run by hand: every corner, tt at VDD +-5%, and the fs lock point
SENSOR_RUNS := tt:tt sf:sf fs:fs ss:ss ff:ff ss_cold:ss_cold ff_hot:ff_hot tt_lo:tt@vdd=1.14 tt_hi:tt@vdd=1.26

sensors: all
	$(VENV)/bin/pip install -q -e ".[doc]"
	rm -rf build/sensors
	for run in $(SENSOR_RUNS); do \
	    name=$${run%%:*}; spec=$${run#*:}; corner=$${spec%%@*}; at=$${spec#$$corner}; \
	    signoff sim signoff/bbgen.toml sensors --corner $$corner $${at:+--at $${at#@}} --out build/sensors/$$name \
	        > build/sensors.$$name.txt 2>&1 & \
	done; \
	signoff sim signoff/bbgen.toml lockpoint --corner fs --out build/sensors/fs_lock > build/sensors.fs_lock.txt 2>&1; \
	wait
	$(PY) -m hilowell.sensordoc build/sensors doc

clean:
	rm -rf build
