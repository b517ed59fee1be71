# ============================================================================
# Makefile             adasize flow and tests
# ============================================================================

SPEC    ?= specs/miller_ota.tcl
BLOCK   := $(basename $(notdir $(SPEC)))
ADASIZE := tclsh bin/adasize
SIGNED  := miller_ota
BUILD   := build

.PHONY: all tables size layout benches install datasheet build unit signoff datasheets test clean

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
	$(ADASIZE) layout $(SPEC) -out $(BUILD)

install: size benches layout
	mkdir -p benches/$(BLOCK)
	cp $(BUILD)/netlists/$(BLOCK).spice netlists/$(BLOCK).spice
	cp $(BUILD)/benches/$(BLOCK)/*.sp benches/$(BLOCK)/
	cp $(BUILD)/layout/$(BLOCK).tcl layout/$(BLOCK).tcl
	cp $(BUILD)/lef/$(BLOCK).lef lef/$(BLOCK).lef

# The datasheet reads the worst case after extraction from the sign-off
# report, so the block is signed off on the installed views first.
datasheet: install
	signoff run signoff/$(BLOCK).toml
	$(ADASIZE) datasheet $(SPEC) -out $(BUILD) -doc doc

# ----------------------------------------------------------------------------
# Tests: rebuild from source into build/ only, then sign off
# ----------------------------------------------------------------------------

build:
	for spec in $(foreach block,$(SIGNED),specs/$(block).tcl); do \
	    $(ADASIZE) size $$spec -out $(BUILD) && \
	    $(ADASIZE) benches $$spec -out $(BUILD) && \
	    $(ADASIZE) layout $$spec -out $(BUILD) || exit 1; \
	done

unit:
	tclsh tests/all.tcl

signoff:
	for block in $(SIGNED); do \
	    signoff run signoff/$$block.toml || exit 1; \
	done

# Each datasheet is rebuilt into build/doc, its misses checked against
# signoff/pending, and compared with the committed one.
datasheets:
	for block in $(SIGNED); do \
	    if $(ADASIZE) datasheet specs/$$block.tcl -out $(BUILD) -doc $(BUILD)/doc && \
	       diff -u doc/$${block}_datasheet.rst $(BUILD)/doc/$${block}_datasheet.rst; then \
	        echo "datasheet $$block: PASS"; \
	    else \
	        echo "datasheet $$block: FAIL"; exit 1; \
	    fi; \
	done

test: unit build signoff datasheets

clean:
	rm -rf $(BUILD)
