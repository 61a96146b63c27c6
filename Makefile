PYTHON_VENV := .venv
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all main test pytest venv signoff mismatch300 clean

all: venv netlists

include mk/netlists.mk
include mk/layout.mk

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

# 300 mismatch samples of the bias point, too long for ci
mismatch300: all
	$(SIGNOFF) sim signoff/biora.toml bias --corner tt --samples 300

clean: clean-netlists
	rm -rf build
