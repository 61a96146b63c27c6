netlists_makefile := $(lastword $(MAKEFILE_LIST))
netlists_goal := $(.DEFAULT_GOAL)
netlists_tools := $(patsubst %/,%,$(dir $(netlists_makefile)))/../tools

PYTHON ?= python3
CELLS ?= cells
NETLISTS ?= build/netlists
XSCHEMRC ?=

schematic_tool := $(netlists_tools)/schematic.py
netlist_tool := $(netlists_tools)/netlist.py

cell_sources := $(filter-out $(CELLS)/coil.cir,$(wildcard $(CELLS)/*.cir))
cell_names := $(basename $(notdir $(cell_sources)))
cell_schematics := $(cell_names:%=$(CELLS)/%.sch)
cell_symbols := $(cell_names:%=$(CELLS)/%.sym) $(CELLS)/coil.sym
cell_netlists := $(cell_names:%=$(NETLISTS)/%.spice) \
                 $(cell_names:%=$(NETLISTS)/%.top.spice)

.PHONY: netlists schematics check-schematics clean-netlists

netlists: $(cell_netlists)

schematics: $(cell_schematics) $(cell_symbols)

# schematics and symbols
# a parent's dependency file adds the sources of the cells it instantiates
$(CELLS)/%.sch $(CELLS)/%.sym: $(CELLS)/%.cir $(schematic_tool)
	@mkdir -p $(NETLISTS)/deps
	$(PYTHON) $(schematic_tool) $< --depfile $(NETLISTS)/deps/$*.d

$(CELLS)/coil.sym: $(schematic_tool)
	$(PYTHON) $(schematic_tool) --coil-symbol $@

# netlists
# a cell's .spice holds it and every cell below it, its .top.spice only its
# own .subckt. Every netlist is redone when any schematic changes, because
# xschem reads the schematics of the cells below.
$(NETLISTS)/%.spice $(NETLISTS)/%.top.spice: $(CELLS)/%.sch \
		$(cell_schematics) $(cell_symbols) $(netlist_tool) $(schematic_tool)
	$(PYTHON) $(netlist_tool) -o $(NETLISTS) $(if $(XSCHEMRC),--xschemrc $(XSCHEMRC) )$<

# committed schematics against the generator
check-schematics:
	$(PYTHON) $(schematic_tool) --check --coil-symbol $(CELLS)/coil.sym \
		$(cell_sources)

clean-netlists:
	rm -rf $(NETLISTS)

-include $(wildcard $(NETLISTS)/deps/*.d)

# keep the including makefile's default goal
ifneq ($(firstword $(MAKEFILE_LIST)),$(netlists_makefile))
.DEFAULT_GOAL := $(netlists_goal)
endif
