layout_goal := $(.DEFAULT_GOAL)

KLAYOUT ?= klayout
KLAYOUT_TECH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# least dc level of SRCP over the corners: 1.062 V at slow_hot and slow_cold
# (bias bench, schematic), where the well junction is largest
WELL_BIAS ?= 1.06

.PHONY: layout layout-plot extracted

# gds and picture
# The targets are phony because layout/ is also a folder, and the script
# takes only seconds.
layout:
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/core.py

layout-plot: layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/plot.py

# the project's extracted core: magic's netlist of one device per finger,
# written by signoff with the extracted key taken away, becomes one device
# per drawn pcell with m1p's well junction
extracted: layout netlists
	rm -rf build/magic
	$(SIGNOFF) extract signoff/core.toml core -D core_netlist= --to build/magic
	$(PYTHON_VENV)/bin/python layout/extracted.py build/magic/core.spice build/gds/core.gds --cell core \
		--well-bias $(WELL_BIAS) --schematic build/netlists/core.spice -o build/netlists/core.extracted.spice

# keep the including makefile's default goal
.DEFAULT_GOAL := $(layout_goal)
