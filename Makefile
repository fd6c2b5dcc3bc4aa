# huncasc build
PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
TABLES ?= tables

# every bench of signoff/huncasc.toml: make BENCH CORNER=NAME runs one at one corner
BENCHES = peak system amam buffer model pa drv codesweep dac ripple powerup det cmp settle em

.PHONY: all rtl stim tables test $(BENCHES) logic layout extracted picture plots crossing split flow peak-rc pydeps clean

all: pydeps rtl stim

# the Python packages of requirements.txt, installed where missing
pydeps: build/.pydeps

build/.pydeps: requirements.txt
	mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

rtl: build/rtl/huncasc_ctrl.vvp

build/rtl/huncasc_ctrl.vvp: rtl/huncasc_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

stim: build/stim/.done

build/stim/.done: benches/stimulus.py | build/.pydeps
	mkdir -p $(@D)
	$(PYTHON) benches/stimulus.py build/stim
	touch $@

layout: build/gds/huncasc_core.gds

build/gds/huncasc_core.gds: layout/huncasc_core.py | build/.pydeps
	$(PYTHON) layout/huncasc_core.py --out $@

# the datasheet's figures from the last sign-off run: make plots LABEL="CI run, commit abc1234"
LABEL ?=
RUN ?= build/signoff/huncasc
PLOTS ?= doc/plots
plots: pydeps stim
	$(PYTHON) doc/plots.py --run $(RUN) --label "$(LABEL)" --out $(PLOTS)

# the layout picture of the datasheet, committed with this generator
picture: build/gds/huncasc_core.gds
	$(PYTHON) layout/picture.py --gds $< --out doc/huncasc_core_layout.png

# Magic lists every finger as a device; the merged netlist keeps its capacitors, and the reduced
# one adds each terminal group's resistance from the resistance extraction
extracted: build/extracted/huncasc_core_reduced.spice

build/extracted/huncasc_core_merged.spice: build/gds/huncasc_core.gds layout/merge_fingers.py
	$(SIGNOFF) extract signoff/core.toml huncasc_core -D par=c
	$(PYTHON) layout/merge_fingers.py build/extracted/huncasc_core.spice $@

# after the merged netlist, since both extractions write build/extracted/huncasc_core.spice first
build/extracted/huncasc_core_rc.spice: build/gds/huncasc_core.gds | build/extracted/huncasc_core_merged.spice
	$(SIGNOFF) extract signoff/core.toml huncasc_core -D par=rc
	mv build/extracted/huncasc_core.spice $@

build/extracted/huncasc_core_reduced.spice: build/extracted/huncasc_core_rc.spice \
		build/extracted/huncasc_core_merged.spice layout/reduce_rc.py
	$(PYTHON) layout/reduce_rc.py build/extracted/huncasc_core_rc.spice build/extracted/huncasc_core_merged.spice $@

# the peak bench on the core's whole resistance extraction, outside CI (about 7 minutes a run)
PEAK_RC_CORNERS ?= tt,ss_cold,ss_hot,ff_hot
peak-rc: all build/extracted/huncasc_core_rc.spice
	$(SIGNOFF) sim signoff/huncasc.toml peak --corner $(PEAK_RC_CORNERS) --samples 0 -j 4 \
		-D core=build/extracted/huncasc_core_rc.spice --out build/signoff/peak_rc

# gm/ID and inverter delay tables, committed with this generator
tables: pydeps
	$(PYTHON) tables/generate.py $(TABLES)

test: pydeps
	$(PYTHON) -m pytest -q tests

# make system is the main job: the whole circuit calibrating and amplifying at one corner
$(BENCHES): all extracted
	$(SIGNOFF) sim signoff/huncasc.toml $@ --corner $(CORNER) --samples 0

# the logic's own testbench and reset test, which no corner bears on
logic: all
	$(SIGNOFF) sim signoff/huncasc.toml logic

# the logic through the stock OpenROAD flow, into build/flow
flow:
	$(PYTHON) flow/flow.py

# block decks at the crossings of the operating range, outside CI
CROSSING_BENCHES ?= drv pa dac buffer det cmp
crossing: all extracted
	$(SIGNOFF) sim benches/crossing/huncasc_crossing.toml $(CROSSING_BENCHES) --corner ff_hot_low,ss_rc_low,ff_rc_high --samples 0

# the peak bench into 25 ohm from each output to ground, outside CI
SPLIT_CORNERS ?= ff_hot,tt
split: all extracted
	$(SIGNOFF) sim benches/split/huncasc_split.toml peak_split --corner $(SPLIT_CORNERS) --samples 0

clean:
	rm -rf build
