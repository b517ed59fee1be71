# ============================================================================
# Makefile             adasize flow and tests
# ============================================================================

SPEC    ?= specs/miller_ota.tcl
START   ?= schematic
BLOCK   := $(basename $(notdir $(SPEC)))
ADASIZE := tclsh bin/adasize
SIGNED  := miller_ota cmult_ota
LAID    := miller_ota cmult_ota
SHEETS  := miller_ota
STUDIED := miller_ota
COMPARED := cmult_ota
BUILD   := build
PYTHON  ?= $(PYTHON_EXE)

# Cells drawn for each block; cmult_ota also draws cap_multiplier, whose
# benches instantiate it alone.
CELLS_miller_ota := miller_ota
CELLS_cmult_ota  := cmult_ota cap_multiplier

.PHONY: all tables size layout converge search benches install views datasheet study plot build unit rings areas slew signoff compare datasheets test clean

# ----------------------------------------------------------------------------
# Flow on one spec, committed views updated
# ----------------------------------------------------------------------------

all: datasheet

tables:
	$(ADASIZE) tables

size:
	$(ADASIZE) size $(SPEC) -out $(BUILD)

benches:
	$(ADASIZE) benches $(SPEC) -out $(BUILD)

layout: size
	if echo " $(LAID) " | grep -q " $(BLOCK) "; then $(ADASIZE) layout $(SPEC) -out $(BUILD); fi

# The sizing writes the netlist of every cell of the block (cmult_ota also
# writes cap_multiplier), and each of them is installed.
install: size benches layout views

# Copies the built views of one block over the committed ones
views:
	mkdir -p benches/$(BLOCK)
	cp $(BUILD)/netlists/*.spice netlists/
	cp $(BUILD)/benches/$(BLOCK)/*.sp benches/$(BLOCK)/
	if echo " $(LAID) " | grep -q " $(BLOCK) "; then \
	    for cell in $(CELLS_$(BLOCK)); do \
	        cp $(BUILD)/layout/$$cell.tcl layout/$$cell.tcl && \
	        cp $(BUILD)/layout/$$cell.parasitics layout/$$cell.parasitics && \
	        cp $(BUILD)/lef/$$cell.lef lef/$$cell.lef || exit 1; \
	    done; \
	fi

# Outside CI: the block sized and drawn until its sizes and its
# parasitics reports stop changing, and its views kept. START=drawing
# begins from the committed reports and floorplan instead of the schematic.
converge:
	$(ADASIZE) converge $(SPEC) -out $(BUILD) -start $(START)
	$(ADASIZE) benches $(SPEC) -out $(BUILD)
	$(MAKE) views SPEC=$(SPEC)

# Outside CI: the settling search of the central block on its committed
# parasitics reports, from a fresh sizing. The chosen point, which the
# sizing reads, and the search's report are kept.
search:
	$(ADASIZE) size specs/cmult_ota.tcl -out $(BUILD)
	$(ADASIZE) search specs/cmult_ota.tcl -out $(BUILD)
	cp $(BUILD)/search/cmult_ota.point specs/cmult_ota.point
	cp $(BUILD)/search/cmult_ota.rst doc/settling_search.rst

# The datasheet reads the worst case after extraction from the sign-off
# report, so the block is signed off on the installed views first.
datasheet: install
	signoff run signoff/$(BLOCK).toml
	if echo " $(SHEETS) " | grep -q " $(BLOCK) "; then $(ADASIZE) datasheet $(SPEC) -out $(BUILD) -doc doc; fi

# Slew-model study over I_2 and C_c at every point of both blocks. The data
# files are kept and the report written even where the check fails.
study: build
	status=0; \
	for block in $(SIGNED); do \
	    $(ADASIZE) study slew specs/$$block.tcl -points full -out $(BUILD) || status=1; \
	    mkdir -p doc/slew_study && cp $(BUILD)/study/slew/$$block.csv doc/slew_study/ || exit 1; \
	done; \
	$(ADASIZE) study report -data doc/slew_study -doc doc || exit 1; \
	exit $$status

# Outside CI: the 1 V step of cmult_ota after extraction at one corner, from
# the netlist that signoff run signoff/cmult_ota.toml leaves in build/
PLOT_CORNER ?= ss_m40
PLOT_ITUNE  ?= 550n

plot:
	tclsh doc/settling/step_plot.tcl $(PLOT_CORNER) $(PLOT_ITUNE) doc/settling/step_$(PLOT_CORNER).svg

# ----------------------------------------------------------------------------
# Tests: rebuild from source into build/ only, then sign off
# ----------------------------------------------------------------------------

build:
	for block in $(SIGNED); do \
	    $(ADASIZE) size specs/$$block.tcl -out $(BUILD) && \
	    $(ADASIZE) benches specs/$$block.tcl -out $(BUILD) || exit 1; \
	done
	for block in $(LAID); do \
	    $(ADASIZE) layout specs/$$block.tcl -out $(BUILD) || exit 1; \
	done

unit:
	tclsh tests/all.tcl

# Every drawn cell: each device group inside a closed tap ring of its type
rings:
	for cell in $(foreach block,$(LAID),$(CELLS_$(block))); do \
	    $(PYTHON) lib/adasize/guard_rings.py $(BUILD)/gds/$$cell.gds $$cell || exit 1; \
	done

# Compensation areas of the drawn blocks, side by side
areas:
	$(ADASIZE) areas -out $(BUILD)

# Six points of the reference that straddle the validity condition, and
# the study's report rebuilt from its committed data
slew:
	if $(ADASIZE) study slew specs/$(STUDIED).tcl -points ci -out $(BUILD) && \
	   $(ADASIZE) study report -data doc/slew_study -doc $(BUILD)/doc && \
	   diff -u doc/slew_study.rst $(BUILD)/doc/slew_study.rst && \
	   diff -u doc/slew_study/rise.svg $(BUILD)/doc/slew_study/rise.svg && \
	   diff -u doc/slew_study/fall.svg $(BUILD)/doc/slew_study/fall.svg; then \
	    echo "slew study: PASS"; \
	else \
	    echo "slew study: FAIL"; exit 1; \
	fi

signoff:
	for block in $(SIGNED); do \
	    signoff run signoff/$$block.toml || exit 1; \
	done

# Each datasheet is rebuilt into build/doc, its misses checked against
# signoff/pending, and compared with the committed one.
datasheets:
	for block in $(SHEETS); do \
	    if $(ADASIZE) datasheet specs/$$block.tcl -out $(BUILD) -doc $(BUILD)/doc && \
	       diff -u doc/$${block}_datasheet.rst $(BUILD)/doc/$${block}_datasheet.rst; then \
	        echo "datasheet $$block: PASS"; \
	    else \
	        echo "datasheet $$block: FAIL"; exit 1; \
	    fi; \
	done

# The sizing's figures of each block sized on its drawing's parasitics,
# beside the signed-off figures at the worst corner of each row
compare:
	for block in $(COMPARED); do \
	    $(ADASIZE) compare specs/$$block.tcl -out $(BUILD) || exit 1; \
	done

test: unit build rings areas slew signoff compare datasheets

clean:
	rm -rf $(BUILD)
