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

# the pfd bench at 0.2 ns and at 0.5 ns, run by hand, and the change of its pulses between the steps;
# signoff sim fails at ss_cold on pfd_offset, which binds at tt only, so pfdbench judges the logs instead
PFD_STEPS := build/pfd_steps

.PHONY: pfd-steps
pfd-steps: all
	-signoff sim signoff/bbgen.toml pfd --corner tt,ss_cold --out $(PFD_STEPS)/fine -j 2
	-signoff sim signoff/bbgen.toml pfd --corner tt,ss_cold --at max_step=0.5 --out $(PFD_STEPS)/coarse -j 2
	for corner in tt ss_cold; do \
	    fine=$(PFD_STEPS)/fine/spec/pfd/$$corner/run.log; coarse=$(PFD_STEPS)/coarse/spec/pfd/$${corner}_max_step_0.5/run.log; \
	    $(PY) -m hilowell.pfdbench $$fine > $(PFD_STEPS)/$$corner.fine.txt || exit 1; \
	    $(PY) -m hilowell.pfdbench $$coarse > $(PFD_STEPS)/$$corner.coarse.txt || exit 1; \
	    grep -qx 'max_step_ns = 0.5' $(PFD_STEPS)/$$corner.coarse.txt || { echo "$$coarse is not at 0.5 ns" >&2; exit 1; }; \
	    $(PY) -m hilowell.pfdbench --compare $$fine $$coarse > $(PFD_STEPS)/$$corner.change.txt || exit 1; \
	    grep ' = ' $(PFD_STEPS)/$$corner.fine.txt | sed "s/^/$$corner 0.2 ns: /"; \
	    grep ' = ' $(PFD_STEPS)/$$corner.coarse.txt | sed "s/^/$$corner 0.5 ns: /"; \
	    sed "s/^/$$corner change: /" $(PFD_STEPS)/$$corner.change.txt; \
	done

# the comparator's dead band at first edges of 6, 18 and 47 ns at every corner, and its cases at the
# corners outside the loop's, run by hand for the datasheet; the rows bind at tt and 18 ns only, so
# signoff sim's verdict is not used here and the table fails on a missing or unfinished search
THCOMP_DEAD_BAND := build/thcomp_dead_band
THCOMP_CORNERS := tt sf fs ss ff ss_cold ff_hot
THCOMP_DELAYS := 6 18 47
comma := ,
space := $(subst ,, )

.PHONY: thcomp-dead-band
thcomp-dead-band: all
	rm -rf $(THCOMP_DEAD_BAND)
	-signoff sim signoff/bbgen.toml thcomp_search --corner $(subst $(space),$(comma),$(THCOMP_CORNERS)) \
	    --at delay=$(subst $(space),$(comma),$(THCOMP_DELAYS)) --out $(THCOMP_DEAD_BAND)/search -j 8
	-signoff sim signoff/bbgen.toml thcomp --corner ss_cold,ff_hot --out $(THCOMP_DEAD_BAND)/cases -j 2
	-signoff sim signoff/bbgen.toml thcomp_sensors --corner ss_cold,ff_hot --out $(THCOMP_DEAD_BAND)/sensors -j 2
	$(PY) -m hilowell.thcompbench table doc/thcomp_dead_band.rst \
	    $(foreach corner,$(THCOMP_CORNERS),$(foreach delay,$(THCOMP_DELAYS),\
	        $(corner)=$(THCOMP_DEAD_BAND)/search/spec/thcomp_search/$(corner)_delay_$(delay).0/run.log))
	for corner in ss_cold ff_hot; do \
	    $(PY) -m hilowell.thcompbench cases $(THCOMP_DEAD_BAND)/cases/spec/thcomp/$$corner/run.log \
	        > $(THCOMP_DEAD_BAND)/$$corner.txt || exit 1; \
	    $(PY) -m hilowell.thcompbench sensors $(THCOMP_DEAD_BAND)/sensors/spec/thcomp_sensors/$$corner/run.log \
	        >> $(THCOMP_DEAD_BAND)/$$corner.txt || exit 1; \
	    sed "s/^/$$corner: /" $(THCOMP_DEAD_BAND)/$$corner.txt; \
	done

# the loop model's data, run by hand: the sensor bench and the replica grid bench over the grid of both
# wells at the five loop corners and VDD 1.14, 1.2 and 1.26 V, and the pfd bench at the five corners;
# the pfd rows bind at tt and ss_cold only, so signoff sim's verdict is not used and the tables fail on
# a missing or unfinished run
LOOP_DATA := build/loop_data
LOOP_CORNERS := tt,sf,fs,ss,ff

.PHONY: loop-data
loop-data: all
	rm -rf $(LOOP_DATA)
	-signoff sim signoff/bbgen.toml sensors --corner $(LOOP_CORNERS) --at vdd=1.14,1.2,1.26 \
	    --out $(LOOP_DATA)/sensors -j 4 > $(LOOP_DATA).sensors.txt 2>&1 & \
	signoff sim signoff/bbgen.toml replica_grid --corner $(LOOP_CORNERS) --at vdd=1.14,1.2,1.26 \
	    --out $(LOOP_DATA)/replica -j 3 > $(LOOP_DATA).replica.txt 2>&1 & \
	signoff sim signoff/bbgen.toml pfd --corner $(LOOP_CORNERS) --out $(LOOP_DATA)/pfd -j 2 \
	    > $(LOOP_DATA).pfd.txt 2>&1; \
	wait
	$(PY) -m hilowell.loopdata tables $(LOOP_DATA) doc/loop_data

# the loop model's sizing and datasheet from the committed tables, run by hand; the replica grid bench is
# run at the wells after one of the model's pair moves, and the datasheet fails if the two delays disagree
LOOP_CHECK := build/loop_check

.PHONY: loop-model
loop-model: all
	$(VENV)/bin/pip install -q -e ".[doc]"
	rm -rf $(LOOP_CHECK)
	point=$$($(PY) -m hilowell.loopdoc point) || exit 1; \
	signoff sim signoff/bbgen.toml replica_grid --corner fs --at grid=0 \
	    $$(for item in $$point; do printf -- '--at %s ' $$item; done) --out $(LOOP_CHECK) > $(LOOP_CHECK).txt 2>&1 \
	    || { cat $(LOOP_CHECK).txt; exit 1; }
	$(PY) -m hilowell.loopdoc write doc $$(find $(LOOP_CHECK)/spec/replica_grid -name run.log)
