# ============================================================================
# Makefile                       Thesk netlists, co-simulation and checks
# ============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := build

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,$(BUILD)/netlist/%.spice,$(CELLS))
DECKS    := offset cmfb gmcell
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists decks check test crossings datasheet clean

all: netlists decks

netlists: $(NETLISTS)

# ----------------------------------------------------------------------------
# Testbench decks
# ----------------------------------------------------------------------------
# The committed decks in benches/ are compared with these by signoff.
decks: $(patsubst %,$(BUILD)/decks/%.sp,$(DECKS))

$(BUILD)/decks/%.sp: benches/make_decks.tcl benches/testbench.tcl
	@mkdir -p $(BUILD)/decks
	tclsh benches/make_decks.tcl $(BUILD)/decks

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
check: all
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	mkdir -p $(BUILD)/doc; \
	tclsh tools/datasheet.tcl -run "this check's signoff run" build/signoff/thesk \
	  doc/crossings.rst $(BUILD)/doc/datasheet.md || status=1; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

test:
	tclsh tests/all.tcl

# ----------------------------------------------------------------------------
# Leaf cells from xschem
# ----------------------------------------------------------------------------
# xschem writes the top level as a commented subcircuit, and its batch exit
# code is not reliable, so the netlist is judged by its content.
$(BUILD)/netlist/%.spice: cells/%.sch
	@mkdir -p $(BUILD)/netlist/raw $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' \
	  -o $(BUILD)/netlist/raw $< > $(BUILD)/netlist/raw/$*.log 2>&1 || true
	@grep -q '^\*\*\.subckt $* ' $(BUILD)/netlist/raw/$*.spice || \
	  { echo "xschem wrote no subcircuit for $*"; cat $(BUILD)/netlist/raw/$*.log; exit 1; }
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  $(BUILD)/netlist/raw/$*.spice > $@

# ----------------------------------------------------------------------------
# Redrawn schematics against an older revision
# ----------------------------------------------------------------------------
# BEFORE names the revision (BEFORE=8b81316). The old drawing is written under
# its own file name, because xschem names the subcircuit after the file.
# Internal nets that a drawing renamed are listed in tests/cases/redraw.
REDRAWN := thesk_capbank thesk_reset thesk_cmfb thesk_gm thesk_gm_q
COMPARE := $(BUILD)/compare
XSCHEM  := xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory'

.PHONY: schematic-compare
schematic-compare:
	@test -n "$(BEFORE)" || { echo "set BEFORE to a revision"; exit 1; }
	@rm -rf $(COMPARE)
	@mkdir -p $(COMPARE)/old $(COMPARE)/before $(COMPARE)/after $(HOME)/.xschem
	@status=0; \
	for cell in $(REDRAWN); do \
	  git show $(BEFORE):cells/$$cell.sch > $(COMPARE)/old/$$cell.sch || exit 1; \
	  $(XSCHEM) -o $(COMPARE)/before $(COMPARE)/old/$$cell.sch \
	    > $(COMPARE)/before/$$cell.log 2>&1; \
	  $(XSCHEM) -o $(COMPARE)/after cells/$$cell.sch > $(COMPARE)/after/$$cell.log 2>&1; \
	  for side in before after; do \
	    grep -qs "^\*\*\.subckt $$cell " $(COMPARE)/$$side/$$cell.spice || \
	      { echo "xschem wrote no subcircuit for $$cell ($$side)"; exit 1; }; \
	  done; \
	  echo "---- $$cell"; \
	  tclsh tools/netcompare.tcl -map tests/cases/redraw/$$cell.map \
	    $(COMPARE)/before/$$cell.spice $(COMPARE)/after/$$cell.spice || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# Picture of the transconductor for the datasheet
# ----------------------------------------------------------------------------
# xschem's batch plot fits its view to the devices and wires, so free texts
# outside them are left out. A 16-colour palette keeps the PNG small.
SCHEMATIC_PICTURE := doc/thesk_gm_schematic.png
PICTURE_BUILD     := $(BUILD)/picture

.PHONY: schematic-picture
schematic-picture: $(SCHEMATIC_PICTURE)

$(SCHEMATIC_PICTURE): cells/thesk_gm.sch
	@mkdir -p $(PICTURE_BUILD) $(HOME)/.xschem
	rm -f $(PICTURE_BUILD)/thesk_gm.svg
	xschem --rcfile $(XSCHEMRC) -x -q --tcl 'set dark_colorscheme 0' --svg \
	  --plotfile $(PICTURE_BUILD)/thesk_gm.svg $< > $(PICTURE_BUILD)/xschem.log 2>&1 || true
	@test -s $(PICTURE_BUILD)/thesk_gm.svg || \
	  { echo "xschem wrote no picture"; cat $(PICTURE_BUILD)/xschem.log; exit 1; }
	rsvg-convert -b white -w 2600 -o $(PICTURE_BUILD)/thesk_gm.png $(PICTURE_BUILD)/thesk_gm.svg
	convert $(PICTURE_BUILD)/thesk_gm.png -trim +repage -bordercolor white -border 16 \
	  -colors 16 -strip -define png:compression-level=9 PNG8:$@

# ----------------------------------------------------------------------------
# Crossings and mismatch, outside CI
# ----------------------------------------------------------------------------
# The run misses rows whose benches are not part of it, so its verdict is
# kept in its log and the report is written from its figures.
CROSSINGS := build/crossings

crossings: netlists decks cosim layout
	@mkdir -p $(CROSSINGS)
	tclsh crossings/make_config.tcl $(CROSSINGS)/thesk_crossings.toml
	signoff run $(CROSSINGS)/thesk_crossings.toml > $(CROSSINGS)/run.log 2>&1 || true
	tail -n 1 $(CROSSINGS)/run.log
	for corner in ss_cold ff_hot; do \
	  signoff sim $(CROSSINGS)/thesk_crossings.toml margins --corner $$corner \
	    > $(CROSSINGS)/margins_sim_$$corner.log 2>&1 || exit 1; \
	  cp build/signoff/thesk_crossings.sim.margins/spec/margins/$$corner/command.log \
	    build/signoff/thesk_crossings/margins_$$corner.log || exit 1; \
	done
	tclsh crossings/report.tcl build/signoff/thesk_crossings \
	  $(CROSSINGS)/thesk_crossings.toml doc/crossings.rst

# ----------------------------------------------------------------------------
# Datasheet and its plots, from a whole signoff run of signoff/thesk.toml
# ----------------------------------------------------------------------------
# RUN_NAME names the run in the datasheet and under every plot, for example
# 'signoff run signoff/thesk.toml, commit abc1234, 2026-12-25'.
RUN_FOLDER ?= build/signoff/thesk
RUN_NAME   ?=

datasheet:
	@test -n "$(RUN_NAME)" || { echo "set RUN_NAME to name the run"; exit 1; }
	tclsh tools/datasheet.tcl -run "$(RUN_NAME)" $(RUN_FOLDER) doc/crossings.rst doc/datasheet.md

.PHONY: plots
plots:
	tclsh tools/plots.tcl -run '$(RUN_NAME)' $(RUN_FOLDER)/spec

clean:
	rm -rf $(BUILD)

-include rtl/rules.mk
-include layout/rules.mk
-include model/rules.mk
-include flow/rules.mk
