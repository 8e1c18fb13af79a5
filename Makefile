# ----------------------------------------------------------------------
# Makefile    Build layouts, netlists and sign-off runs
# ----------------------------------------------------------------------

PYTHON  ?= python3
KITS    ?= sky130
CELLS   := follower
KIT_FILES    := $(wildcard huetap/kits/*.py huetap/kits/*.json)
LAYOUT_FILES := huetap/layout.py huetap/command.py $(wildcard huetap/blocks/*.py huetap/primitives/*.py)

RECORDS   := $(foreach kit,$(KITS),build/$(kit)/record.json)
NETLISTS  := $(foreach kit,$(KITS),$(foreach cell,$(CELLS),build/$(kit)/netlists/$(cell).spice))
LAYOUTS   := $(foreach kit,$(KITS),$(foreach cell,$(CELLS),build/$(kit)/gds/$(cell).gds))
BENCHES   := $(foreach kit,$(KITS),build/$(kit)/bench.spice)

.PHONY: all test unit rings signoff views clean
.SECONDARY:

all: $(RECORDS) $(NETLISTS) $(LAYOUTS) $(BENCHES)

# ----------------------------------------------------------------------
# Design record, netlists and layouts
# ----------------------------------------------------------------------

build/%/record.json: huetap/sizing.py $(KIT_FILES)
	$(PYTHON) -m huetap.sizing --kit $* --out $@

build/%/bench.spice: build/%/record.json huetap/netlist.py huetap/command.py
	$(PYTHON) -m huetap.netlist --kit $* --record $< --cell parameters --out $@

.SECONDEXPANSION:
build/%.spice: build/$$(firstword $$(subst /, ,$$*))/record.json huetap/netlist.py huetap/command.py
	$(PYTHON) -m huetap.netlist --kit $(firstword $(subst /, ,$*)) --record $< \
	    --cell $(notdir $*) --out $@

build/%.gds: build/$$(firstword $$(subst /, ,$$*))/record.json $(LAYOUT_FILES)
	$(PYTHON) -m huetap.layout --kit $(firstword $(subst /, ,$*)) --record $< \
	    --cell $(notdir $*) --out $@

# Copy rebuilt netlists over the committed ones after a deliberate change.
views: $(NETLISTS)
	for kit in $(KITS); do mkdir -p netlists/$$kit && cp build/$$kit/netlists/*.spice netlists/$$kit/; done

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

test: unit rings signoff

unit: all
	$(PYTHON) -m pytest -q

rings: $(LAYOUTS)
	for gds in $(LAYOUTS); do \
	    kit=$$(echo $$gds | cut -d/ -f2); \
	    $(PYTHON) -m huetap.checks.rings --kit $$kit $$gds || exit 1; \
	done

signoff: all
	for kit in $(KITS); do signoff run signoff/sampler_$$kit.toml || exit 1; done

clean:
	rm -rf build
