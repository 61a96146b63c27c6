layout_goal := $(.DEFAULT_GOAL)

KLAYOUT ?= klayout
KLAYOUT_TECH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-plot

# gds and picture
# The targets are phony because layout/ is also a folder, and the script
# takes only seconds.
layout:
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/core.py

layout-plot: layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/plot.py

# keep the including makefile's default goal
.DEFAULT_GOAL := $(layout_goal)
