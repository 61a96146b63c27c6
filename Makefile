PYTHON_VENV := .venv
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all main test pytest venv signoff datasheet linearity mismatch300 crossings perfinger fingers costs clean

all: venv netlists layout extracted model

include mk/netlists.mk
include mk/layout.mk
include mk/model.mk

# measurement environment
venv: $(PYTHON_VENV)/.installed

$(PYTHON_VENV)/.installed: pyproject.toml
	python3 -m venv $(PYTHON_VENV)
	$(PYTHON_VENV)/bin/pip install --no-cache-dir --quiet pytest
	$(PYTHON_VENV)/bin/pip install --no-cache-dir --quiet -e .
	touch $@

# main job: s-parameters and noise at the typical corner
main: all
	$(SIGNOFF) sim signoff/biora.toml sparam --corner tt
	$(SIGNOFF) sim signoff/biora.toml noise --corner tt

pytest: all
	$(PYTHON_VENV)/bin/python -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; cat signoff/pending; exit $$status

test: pytest signoff

# table, plots and touchstone files of the last sign-off run, which this
# target does not start
datasheet: venv
	$(PYTHON_VENV)/bin/python doc/datasheet.py build/signoff/biora

# p1db and iip3 of the model fitted in the last sign-off run, at 3.1, 6.85
# and 10.6 ghz and every corner, too long for ci
linearity: all
	$(PYTHON_VENV)/bin/python benches/linearity.py build/signoff/biora > build/linearity.txt
	cat build/linearity.txt

# 300 mismatch samples of the bias point, too long for ci
mismatch300: all
	$(SIGNOFF) sim signoff/biora.toml bias --corner tt --samples 300

# each bench once at the crossings of the ranges, too long for ci; slow_cold
# is a corner of the configuration too
crossing_corners := slow_cold fast_hot_lowv slow_bcs_cold slow_bcs_hot fast_wcs_cold fast_wcs_hot
crossing_benches := sparam noise bias startup enable

crossings: all
	@mkdir -p build; rm -f build/crossings.log
	@status=0; for corner in $(crossing_corners); do \
		for bench in $(crossing_benches); do \
			$(SIGNOFF) sim runs/crossings.toml $$bench --corner $$corner --samples 0 \
				>> build/crossings.log 2>&1 || status=1; \
		done; \
	done; cat build/crossings.log; exit $$status

# s-parameters and noise with signoff's own netlist of the core (one device
# per finger, no well junction) in place of the project's, the second bound
# of the extracted core, too long for ci
perfinger_corners := tt slow_cold slow_hot fast_cold fast_hot

perfinger: all
	@mkdir -p build; rm -f build/perfinger.log
	@status=0; for corner in $(perfinger_corners); do \
		for bench in sparam noise; do \
			$(SIGNOFF) sim runs/perfinger.toml $$bench --corner $$corner -D core_netlist= \
				>> build/perfinger.log 2>&1 || status=1; \
		done; \
	done; cat build/perfinger.log; exit $$status

# ft, fmax, input resistance and cgg of one unit of each signal device over
# its finger width at tt. The run gets a .spiceinit of its own that loads the
# kit's psp models and puts their folder on the sourcepath, because the kit's
# own .spiceinit reads PDK, which can name another kit.
FINGERS_DIR ?= build/fingers
kit_ngspice := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

fingers:
	@test -d "$(kit_ngspice)/models" || { echo "no ihp-sg13g2 models under $(kit_ngspice)" >&2; exit 1; }
	@mkdir -p $(FINGERS_DIR); rm -f $(FINGERS_DIR)/fingers.log $(FINGERS_DIR)/fingers.txt
	@{ echo 'set num_threads=1'; \
	   for model in psp103 psp103_nqs; do echo "osdi $(kit_ngspice)/osdi/$$model.osdi"; done; \
	   echo "setcs sourcepath = ( \$$sourcepath '$(kit_ngspice)/models' )"; } \
		> $(FINGERS_DIR)/.spiceinit
	@cd $(FINGERS_DIR) && ngspice -b $(CURDIR)/benches/fingers.sp > fingers.log 2>&1 \
		|| { cat fingers.log; echo "ngspice failed on benches/fingers.sp" >&2; exit 1; }
	@awk '$$1 == "device" && NF == 8 { printf "%-6s %10s %3s %9s %6s %8s %7s %6s\n", $$1, $$2, $$3, $$4, $$5, $$6, $$7, $$8 } \
		$$1 ~ /^(m1n|m1p|m2a|m2b|mf)$$/ && NF == 8 { printf "%-6s %10d %3d %9.2f %6.1f %8.1f %7.1f %6.1f\n", $$1, $$2, $$3, $$4, $$5, $$6, $$7, $$8 }' \
		$(FINGERS_DIR)/fingers.log > $(FINGERS_DIR)/fingers.txt
	@test $$(wc -l < $(FINGERS_DIR)/fingers.txt) -eq 41 \
		|| { cat $(FINGERS_DIR)/fingers.log; echo "benches/fingers.sp printed no full table" >&2; exit 1; }
	@cat $(FINGERS_DIR)/fingers.txt

clean: clean-netlists
	rm -rf build

# band figures at tt and slow_hot as the surroundings are added one at a
# time, from the schematic core on the plain card to the extracted core
costs: all
	@mkdir -p build; rm -rf build/costs
	$(PYTHON_VENV)/bin/python benches/costs.py build/costs tt slow_hot | tee build/costs.log
