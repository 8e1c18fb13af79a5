# ----------------------------------------------------------------------
# Makefile    Build layouts, netlists and sign-off runs
# ----------------------------------------------------------------------

SYSTEM_PYTHON ?= python3
VENV          := build/venv
PYTHON        ?= $(VENV)/bin/python
ENVIRONMENT   := $(VENV)/installed
KITS          ?= sky130 sg13g2
CELLS         := follower
KIT_FILES    := $(wildcard huetap/kits/*.py huetap/kits/*.json)
LAYOUT_FILES := huetap/layout.py huetap/command.py $(wildcard huetap/blocks/*.py huetap/primitives/*.py)

RECORDS   := $(foreach kit,$(KITS),build/$(kit)/record.json)
NETLISTS  := $(foreach kit,$(KITS),$(foreach cell,$(CELLS),build/$(kit)/netlists/$(cell).spice))
LAYOUTS   := $(foreach kit,$(KITS),$(foreach cell,$(CELLS),build/$(kit)/gds/$(cell).gds))
BENCHES   := $(foreach kit,$(KITS),build/$(kit)/bench.spice)

.PHONY: all test unit rings signoff $(addprefix signoff-,$(KITS)) views lock clean
.SECONDARY:

all: $(ENVIRONMENT) $(RECORDS) $(NETLISTS) $(LAYOUTS) $(BENCHES)

# ----------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------

# The project's own environment, so that a fresh clone needs no packages
# installed by hand and no HOME.
$(ENVIRONMENT): pyproject.toml
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --disable-pip-version-check -q -e '.[test]'
	touch $@

# ----------------------------------------------------------------------
# Design record, netlists and layouts
# ----------------------------------------------------------------------

build/%/record.json: huetap/sizing.py $(KIT_FILES) | $(ENVIRONMENT)
	$(PYTHON) -m huetap.sizing --kit $* --out $@

build/%/bench.spice: build/%/record.json huetap/netlist.py huetap/command.py | $(ENVIRONMENT)
	$(PYTHON) -m huetap.netlist --kit $* --record $< --cell parameters --out $@

.SECONDEXPANSION:
build/%.spice: build/$$(firstword $$(subst /, ,$$*))/record.json huetap/netlist.py huetap/command.py | $(ENVIRONMENT)
	$(PYTHON) -m huetap.netlist --kit $(firstword $(subst /, ,$*)) --record $< \
	    --cell $(notdir $*) --out $@

build/%.gds: build/$$(firstword $$(subst /, ,$$*))/record.json $(LAYOUT_FILES) | $(ENVIRONMENT)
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

# Both kits' runs go side by side, each in its own folder under
# build/signoff, and the output of each is kept whole.
signoff: all
	$(MAKE) --no-print-directory -k -j$(words $(KITS)) --output-sync=target $(addprefix signoff-,$(KITS))

$(addprefix signoff-,$(KITS)): signoff-%:
	signoff run signoff/sampler_$*.toml

# ----------------------------------------------------------------------
# Locked specification
# ----------------------------------------------------------------------

# When the specification changes, copy its lock folder over the committed
# limits with `make lock LOCK=folder`, then commit the copy. `signoff lock`
# compares the two wherever the lock folder is present.
lock:
	test -n "$(LOCK)" || { echo "make lock: give LOCK=folder of the locked specification"; exit 1; }
	rsync -rl --exclude pending $(LOCK)/ .

clean:
	rm -rf build
