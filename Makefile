XSCHEM_CELLS := rf_term mixer_unit mixer_quad bus_load bias trim_dac offset_sink
XSCHEM_OUT := build/xschem
XSCHEM := PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'
NETLISTS := $(XSCHEM_CELLS:%=$(XSCHEM_OUT)/%.spice)
SLICES := $(foreach k,0 1 2 3,build/slices/slice$(k).spice) build/slices/frozen_lo.spice
PYTHON ?= python3

# view of mixer_core that the benches force and probe inside
VIEW ?= schematic
CROSSED := slow_cold_high,fast_hot_low,slow_fast_passives,fast_slow_passives

.PHONY: all netlists slices deps test array signoff sweeps clean records beams crossed step-study
.DELETE_ON_ERROR:

all: netlists slices

netlists: $(NETLISTS)

# one xschem at a time, even under make -j
.NOTPARALLEL: netlists

$(XSCHEM_OUT)/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(XSCHEM_OUT) $(HOME)/.xschem
	rm -f $@
	$(XSCHEM) -o $(XSCHEM_OUT) $<
	grep -q '^\.subckt $* ' $@

slices: $(SLICES)

$(SLICES) &: beammixer/taps.py beammixer/nets.py spice/slice_template.spice build/slices/view.$(VIEW)
	$(PYTHON) -m beammixer.taps write build/slices --view $(VIEW)

build/slices/view.$(VIEW):
	@mkdir -p build/slices
	rm -f build/slices/view.*
	touch $@

deps:
	@$(PYTHON) -c 'import numpy, scipy, pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt

test: deps all
	$(PYTHON) -m pytest -q tests

# the main job: beam 1 on four slices at typical, main lobe and null
array: deps all
	signoff sim signoff/beam_mixer.toml array --corner tt

signoff: deps all
	signoff run signoff/beam_mixer.toml

clean:
	rm -rf build

# records for the datasheet: supply sweeps of the bias and the reach of the outer DACs
sweeps: deps all
	signoff sim signoff/beam_mixer.toml bias_sweep --corner tt,slow_cold,fast_hot --out build/signoff/sweeps
	signoff sim signoff/beam_mixer.toml dac_reach --corner tt,slow_cold,fast_hot --out build/signoff/reach

# records for doc/results.rst, outside CI
records: beams crossed step-study

# the four beams with two mismatch draws at typical
beams: deps all
	signoff sim records/records.toml array_beams --corner tt --samples 2 -j 2 --out build/records/beams

# each block's shortest bench where the specification's ranges cross
crossed: deps all
	signoff sim records/records.toml bias_loop dac_reach idle --corner $(CROSSED) --samples 0 -j 4 --out build/records/crossed

# the chosen time-step ceiling against the first cut's 5 ps
STUDY := array p1db
step-study: deps all $(STUDY:%=build/study/%.sp)
	signoff sim records/records.toml $(STUDY) $(STUDY:%=%_fine) --corner tt --samples 0 -j 6 --out build/records/step
	for bench in $(STUDY); do \
	  $(PYTHON) -m beammixer.step_study $$bench build/records/step/spec/$${bench}_fine/tt build/records/step/spec/$$bench/tt || exit 1; \
	done

build/study/%.sp: benches/%.sp
	@mkdir -p build/study
	sed -e 's#tran 10p 30n 0 10p#tran 5p 30n 0 5p#' \
	    -e 's#\.\./spice/#../../spice/#; s#\.\./build/#../../build/#; s#^\.include fixtures/#.include ../../benches/fixtures/#' $< > $@
	grep -Eq '^ *tran 5p 30n 0 5p$$' $@
