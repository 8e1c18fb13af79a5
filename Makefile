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

VIEWS      := $(foreach kit,$(KITS),$(foreach view,sym lef va osdi,build/$(kit)/views/sampler.$(view)))
DATASHEETS := $(foreach kit,$(KITS),build/doc/sampler_$(kit).rst)
SEQUENCER  := build/sequencer/sequencer.vvp

.PHONY: all test unit sequencer rings stress $(addprefix stress-,$(STRESSED)) signoff $(addprefix signoff-,$(KITS)) \
        figures model views lock clean
.SECONDARY:

all: $(ENVIRONMENT) $(RECORDS) $(NETLISTS) $(LAYOUTS) $(BENCHES) $(VIEWS) $(DATASHEETS) $(SEQUENCER)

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

# ----------------------------------------------------------------------
# Views and datasheets
# ----------------------------------------------------------------------

build/%/views/sampler.sym: huetap/views/symbol.py huetap/netlist.py | $(ENVIRONMENT)
	$(PYTHON) -m huetap.views.symbol --kit $* --out $@

build/%/views/sampler.lef: build/%/gds/sampler.gds huetap/views/lef.py $(KIT_FILES) | $(ENVIRONMENT)
	$(PYTHON) -m huetap.views.lef --kit $* --gds $< --out $@

# The model and the datasheet are built from the committed values file of
# one named run, never from a run folder, which a fresh clone lacks.
build/%/views/sampler.va: views/%/values.json $(wildcard huetap/views/veriloga.py huetap/views/*.template) | $(ENVIRONMENT)
	$(PYTHON) -m huetap.views.veriloga --values $< --out $@

build/%/views/sampler.osdi: build/%/views/sampler.va
	openvaf $< -o $@

build/doc/sampler_%.rst build/doc/figures/sampler_%_track.svg build/doc/figures/sampler_%_held.svg: \
        views/%/values.json huetap/kits/%_characterised.json huetap/views/datasheet.py $(KIT_FILES) | $(ENVIRONMENT)
	mkdir -p build/doc
	$(PYTHON) -m huetap.views.datasheet --kit $* --values $< \
	    --characterised huetap/kits/$*_characterised.json --out build/doc/sampler_$*.rst

# Copy rebuilt netlists and views over the committed ones after a
# deliberate change.
views: $(NETLISTS) $(VIEWS) $(DATASHEETS)
	for kit in $(KITS); do \
	    mkdir -p netlists/$$kit views/$$kit doc/figures; \
	    cp build/$$kit/netlists/*.spice netlists/$$kit/; \
	    cp build/$$kit/views/sampler.sym build/$$kit/views/sampler.lef build/$$kit/views/sampler.va views/$$kit/; \
	    cp build/doc/sampler_$$kit.rst doc/; \
	    cp build/doc/figures/sampler_$$kit\_*.svg doc/figures/; \
	done

# ----------------------------------------------------------------------
# Strobe sequencer
# ----------------------------------------------------------------------

$(SEQUENCER): benches/sequencer.v benches/sequencer_tb.v
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# The XSPICE benches against the Icarus copy on the same stimulus, and
# the step linearity of the one-trial run
sequencer: $(SEQUENCER) | $(ENVIRONMENT)
	$(PYTHON) -m huetap.checks.sequencer --vvp $< --folder build/sequencer

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

test: unit sequencer rings stress signoff figures model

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

# The committed datasheet figures against each kit's sign-off report
figures:
	for kit in $(KITS); do \
	    $(PYTHON) -m huetap.checks.figures --values views/$$kit/values.json \
	        --report build/signoff/sampler_$$kit/report.json || exit 1; \
	done

# The Verilog-A model against the extracted sampler of the sign-off run,
# with the typical pedestal from a run of its own bench at tt
model: all
	for kit in $(KITS); do \
	    signoff sim signoff/sampler_$$kit.toml pedestal --corner tt --samples 0 || exit 1; \
	    $(PYTHON) -m huetap.checks.model --kit $$kit --values views/$$kit/values.json \
	        --osdi build/$$kit/views/sampler.osdi --run build/signoff/sampler_$$kit \
	        --pedestal build/signoff/sampler_$$kit.sim.pedestal --folder build/model/$$kit || exit 1; \
	done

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
