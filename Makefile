# ----------------------------------------------------------------------
# Makefile    Build layouts, netlists and sign-off runs
# ----------------------------------------------------------------------

SHELL         := /bin/bash
SYSTEM_PYTHON ?= python3
VENV          := build/venv
PYTHON        ?= $(VENV)/bin/python
ENVIRONMENT   := $(VENV)/installed
KITS          ?= sky130 sg13g2
CELLS_sky130  := follower switch cap_array sampler
CELLS_sg13g2  := follower switch cap_array sampler
RINGED        := follower sampler
STRESSED      := sky130 sg13g2
KIT_FILES    := $(wildcard huetap/kits/*.py huetap/kits/*.json)
LAYOUT_FILES := huetap/layout.py huetap/command.py $(wildcard huetap/blocks/*.py huetap/primitives/*.py)

RECORDS   := $(foreach kit,$(KITS),build/$(kit)/record.json)
NETLISTS  := $(foreach kit,$(KITS),$(foreach cell,$(CELLS_$(kit)),build/$(kit)/netlists/$(cell).spice))
LAYOUTS   := $(foreach kit,$(KITS),$(foreach cell,$(CELLS_$(kit)),build/$(kit)/gds/$(cell).gds))
BENCHES   := $(foreach kit,$(KITS),build/$(kit)/bench.spice)
RINGS     := $(filter $(foreach cell,$(RINGED),%/$(cell).gds),$(LAYOUTS))

.PHONY: all test unit rings stress $(addprefix stress-,$(STRESSED)) signoff $(addprefix signoff-,$(KITS)) views lock clean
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

test: unit rings stress signoff

unit: all
	$(PYTHON) -m pytest -q

# Only blocks with a guard ring and an n-well ring of their own are checked.
rings: $(RINGS)
	for gds in $(RINGS); do \
	    kit=$$(echo $$gds | cut -d/ -f2); \
	    $(PYTHON) -m huetap.checks.rings --kit $$kit $$gds || exit 1; \
	done

# A judged stress failure passes only while signoff/pending lists it as a
# miss, and a listed miss that passes fails until its row is dropped. A
# check that could not run ends without its verdict line and always fails.
stress: $(addprefix stress-,$(STRESSED))

$(addprefix stress-,$(STRESSED)): stress-%: all
	@mkdir -p build/stress
	@if $(PYTHON) -m huetap.checks.stress --kit $* --folder build/stress/$* \
	        --netlist $(foreach cell,$(CELLS_$*),netlists/$*/$(cell).spice) | tee build/stress/$*.out; \
	    test $${PIPESTATUS[0]} -eq 0; then \
	    if grep -q '^huetap:stress:$* ' signoff/pending; then \
	        echo "stress: $* passes, so drop huetap:stress:$* from signoff/pending"; exit 1; fi; \
	elif tail -n 1 build/stress/$*.out | grep -q '^stress: failed (' \
	        && grep -q '^huetap:stress:$* ' signoff/pending; then \
	    echo "stress: $* fails as listed in signoff/pending"; \
	else exit 1; fi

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
