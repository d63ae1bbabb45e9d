XSCHEM_CELLS := rf_term mixer_unit mixer_quad bus_load bias trim_dac offset_sink
XSCHEM_OUT := build/xschem
XSCHEM := PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'
NETLISTS := $(XSCHEM_CELLS:%=$(XSCHEM_OUT)/%.spice)
SLICES := $(foreach k,0 1 2 3,build/slices/slice$(k).spice) build/slices/frozen_lo.spice
PYTHON ?= python3

.PHONY: all netlists slices deps test array signoff sweeps trim-nominal clean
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

$(SLICES) &: beammixer/taps.py spice/slice_template.spice
	$(PYTHON) -m beammixer.taps write build/slices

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

# record: mid-code HR3 and HR5 of the four mixers with no mismatch drawn, every corner
JOBS ?= 3
TRIM_NOMINAL := build/signoff/trim-nominal
trim-nominal: deps all
	signoff sim signoff/beam_mixer.toml trim --corner tt,slow_cold,fast_hot --samples 0 -j $(JOBS) --out $(TRIM_NOMINAL)
