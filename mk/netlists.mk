CELLS ?= cells
NETLISTS ?= build/netlists
XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM ?= xschem

netlist_cells := input_stage stage2 buffer bias core
cell_drawings := $(wildcard $(CELLS)/*.sch $(CELLS)/*.sym)
cell_netlists := $(foreach cell,$(netlist_cells),$(NETLISTS)/$(cell).spice $(NETLISTS)/$(cell).top.spice)

# xschem can exit without a netlist when HOME has no .xschem folder, and CI
# runs with an empty HOME, so such runs get a home of their own under build
ifneq ($(and $(HOME),$(wildcard $(HOME)/.xschem)),)
xschem_home := $(HOME)
else
xschem_home := $(abspath build/xschem-home)
endif

xschem_library := $(abspath $(CELLS))$(if $(XSCHEM_USER_LIBRARY_PATH),:$(XSCHEM_USER_LIBRARY_PATH))

.PHONY: netlists clean-netlists

netlists: $(cell_netlists)

# a cell's .spice holds it and every cell below it, its .top.spice only its
# own .subckt; both are remade when any schematic or symbol changes
$(NETLISTS)/%.spice $(NETLISTS)/%.top.spice: $(CELLS)/%.sch $(cell_drawings) $(lastword $(MAKEFILE_LIST)) | $(xschem_home)/.xschem
	@mkdir -p $(NETLISTS)
	@rm -f $(NETLISTS)/$*.spice $(NETLISTS)/$*.top.spice $(NETLISTS)/$*.log
	@test -f "$(XSCHEMRC)" || { echo "no xschemrc at $(XSCHEMRC)" >&2; exit 1; }
	HOME=$(xschem_home) XSCHEM_USER_LIBRARY_PATH=$(xschem_library) \
	$(XSCHEM) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
		--rcfile $(XSCHEMRC) -o $(abspath $(NETLISTS)) -N $*.tmp \
		$(abspath $<) < /dev/null > $(NETLISTS)/$*.log 2>&1 \
		|| { cat $(NETLISTS)/$*.log; echo "xschem failed on $<" >&2; rm -f $(NETLISTS)/$*.tmp; exit 1; }
	@if grep -iE 'error|missing|not found|cannot|unable' $(NETLISTS)/$*.log \
		|| grep -F 'IS MISSING' $(NETLISTS)/$*.tmp; then \
		echo "xschem reported trouble on $<" >&2; rm -f $(NETLISTS)/$*.tmp; exit 1; fi
	@grep -q '^\.subckt $* ' $(NETLISTS)/$*.tmp \
		|| { echo "xschem wrote no netlist of $* from $<" >&2; rm -f $(NETLISTS)/$*.tmp; exit 1; }
	@awk '$$1 == ".subckt" && $$2 == "$*" { inside = 1 } inside { print } inside && $$1 == ".ends" { exit }' \
		$(NETLISTS)/$*.tmp > $(NETLISTS)/$*.top.tmp
	@tail -n 1 $(NETLISTS)/$*.top.tmp | grep -q '^\.ends' \
		|| { echo "no complete .subckt $* in the netlist of $<" >&2; rm -f $(NETLISTS)/$*.tmp $(NETLISTS)/$*.top.tmp; exit 1; }
	@mv $(NETLISTS)/$*.top.tmp $(NETLISTS)/$*.top.spice
	@mv $(NETLISTS)/$*.tmp $(NETLISTS)/$*.spice
	@rm -f $(NETLISTS)/$*.log

$(xschem_home)/.xschem:
	mkdir -p $@

clean-netlists:
	rm -rf $(NETLISTS)
