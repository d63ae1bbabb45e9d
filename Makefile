XSCHEM_CELLS := rf_term mixer_unit mixer_quad bus_load bias trim_dac offset_sink
XSCHEM_OUT := build/xschem
XSCHEM := PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'
NETLISTS := $(XSCHEM_CELLS:%=$(XSCHEM_OUT)/%.spice)
SLICES := $(foreach k,0 1 2 3,build/slices/slice$(k).spice build/slices/model_slice$(k).spice) build/slices/frozen_lo.spice build/slices/reach_forcing.spice build/slices/weight_forcing.spice
PYTHON ?= python3
LAYOUT := build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(LAYOUT)/mixer_core.gds $(LAYOUT)/mixer_unit.spice $(LAYOUT)/mixer_quad.spice

# view of mixer_core that the benches force and probe inside: make slices VIEW=schematic before a --schematic run
VIEW ?= extracted
CROSSED := slow_cold_high,fast_hot_low,slow_fast_passives,fast_slow_passives

.PHONY: all model netlists slices layout extracted picture deps test array signoff sweeps clean records beams crossed step-study trim-nominal trim-slope trim-skew trim-sweep model-beams desens check-codemap source-study search-compare beams-op
.DELETE_ON_ERROR:

all: netlists slices layout extracted model

# the mixer's Verilog-A model, loaded through [spice] osdi
model: build/model/mixer.osdi

build/model/mixer.osdi: model/mixer.va
	@mkdir -p build/model
	openvaf $< -o $@

netlists: $(NETLISTS)

# one xschem at a time, even under make -j
.NOTPARALLEL: netlists

$(XSCHEM_OUT)/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(XSCHEM_OUT) $(HOME)/.xschem
	rm -f $@
	$(XSCHEM) -o $(XSCHEM_OUT) $<
	grep -q '^\.subckt $* ' $@

slices: $(SLICES)

$(SLICES) &: beammixer/taps.py beammixer/nets.py spice/slice_template.spice spice/model_slice_template.spice build/slices/view.$(VIEW)
	$(PYTHON) -m beammixer.taps write build/slices --view $(VIEW)

build/slices/view.$(VIEW):
	@mkdir -p build/slices
	rm -f build/slices/view.*
	touch $@

layout: $(DRAWN)

$(LAYOUT)/pcells.gds $(LAYOUT)/sizes.tcl &: layout/pcells.py $(XSCHEM_OUT)/mixer_unit.spice $(XSCHEM_OUT)/mixer_quad.spice spice/mixer_core.spice
	@mkdir -p $(LAYOUT)
	klayout -zz -r layout/pcells.py -rd netlists=$(XSCHEM_OUT) -rd core=spice/mixer_core.spice -rd out=$(LAYOUT)

$(LAYOUT)/mixer_core.gds: layout/mixer_core.tcl $(LAYOUT)/pcells.gds $(LAYOUT)/sizes.tcl
	rm -f $@
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/mixer_core.tcl > magic.log 2>&1
	@grep '^mixer_core:' $(LAYOUT)/magic.log
	@grep -q '^LAYOUT WRITTEN' $(LAYOUT)/magic.log || { echo "layout: magic stopped early, see $(LAYOUT)/magic.log" >&2; exit 1; }

# the drawn leaf cells: the wires are drawn, so the schematic's estimated wire loads go
$(LAYOUT)/%.spice: $(XSCHEM_OUT)/%.spice
	@mkdir -p $(LAYOUT)
	grep -v -i '^x[^ ]* .* cparasitic ' $< > $@

# sign-off runs on a copy of signoff's extraction with selft=0 on every npn13G2
extracted: $(LAYOUT)/mixer_core.extracted.spice

build/extracted/mixer_core.spice: $(DRAWN) spice/mixer_core.spice signoff/mixer_core.toml
	signoff extract -D extracted= signoff/mixer_core.toml mixer_core

$(LAYOUT)/mixer_core.extracted.spice: build/extracted/mixer_core.spice beammixer/extracted.py
	$(PYTHON) -m beammixer.extracted $< $@

# doc/img/mixer_core.png, committed
picture: $(LAYOUT)/mixer_core.gds
	klayout -zz -r layout/picture.py -rd gds=$< -rd out=doc/img/mixer_core.png

deps:
	@$(PYTHON) -c 'import numpy, scipy, pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt

test: deps all
	$(PYTHON) -m pytest -q tests

# the main job: beam 1 on four slices at typical, main lobe and null, side by side
array: deps all
	signoff sim signoff/beam_mixer.toml array --corner tt

signoff: deps all
	signoff run signoff/beam_mixer.toml

# the model's code map alone (the model bench's first step), at typical without mismatch
CODEMAP ?= build/checks/codemap
check-codemap: deps all
	signoff sim signoff/beam_mixer.toml model_codemap --corner tt --samples 0 --out $(CODEMAP)

clean:
	rm -rf build

# records for the datasheet: supply sweeps of the bias and the reach of the outer DACs
sweeps: deps all
	signoff sim signoff/beam_mixer.toml bias_sweep --corner tt,slow_cold,fast_hot --out build/signoff/sweeps
	signoff sim signoff/beam_mixer.toml dac_reach --corner tt,slow_cold,fast_hot --out build/signoff/reach

# records for doc/results.rst, outside CI
records: beams beams-op crossed step-study trim-nominal trim-slope trim-skew trim-sweep model-beams desens source-study

# the four beams with two mismatch draws at typical, and their cross-talk matrix
beams: deps all
	signoff sim records/records.toml array_beams --corner tt --samples 2 --at beam=1,2,3,4 -j $(JOBS) --out build/records/beams
	$(PYTHON) -m beammixer.post beams build/records/beams/spec/array_beams

# the operating point of every draw and direction of make beams, from 20 ps of its transient
beams-op: deps all build/study/array_beams_op.sp
	signoff sim records/records.toml array_beams_op --corner tt --samples 2 --at beam=1,2,3,4 -j $(JOBS) --out build/records/beams-op

build/study/array_beams_op.sp: benches/array_beams.sp
	@mkdir -p build/study
	sed -e 's#^tran 5p 30n 0 5p$$#tran 5p 20p 0 5p#' -e '/^wrdata /d' -e 's#^\.save v(b1p)#.save v(xarray.xs0.vbt) v(b1p)#' \
	    -e 's#^\.endc$$#let vbt0_v = v(xarray.xs0.vbt)[0]\nprint vbt0_v\n.endc#' \
	    -e 's#\.\./spice/#../../spice/#; s#^\.include fixtures/#.include ../../benches/fixtures/#' $< > $@
	grep -q '^tran 5p 20p 0 5p$$' $@
	grep -q '^print vbt0_v$$' $@

# each block's shortest bench where the specification's ranges cross
crossed: deps all
	signoff sim records/records.toml bias_loop dac_reach idle core --corner $(CROSSED) --samples 0 -j 4 --out build/records/crossed

# the benches' 5 ps step ceiling against a 10 ps one
STUDY := array p1db
step-study: deps all build/study/p1db.sp
	signoff sim records/records.toml $(STUDY) $(STUDY:%=%_coarse) --corner tt --samples 0 -j 4 --out build/records/step
	for bench in $(STUDY); do \
	  $(PYTHON) -m beammixer.step_study $$bench build/records/step/spec/$$bench/tt build/records/step/spec/$${bench}_coarse/tt; \
	done

build/study/%.sp: benches/%.sp
	@mkdir -p build/study
	sed -e 's#tran 5p 30n 0 5p#tran 10p 30n 0 10p#' \
	    -e 's#\.\./spice/#../../spice/#; s#\.\./build/#../../build/#; s#^\.include fixtures/#.include ../../benches/fixtures/#' $< > $@
	grep -Eq '^ *tran 10p 30n 0 10p$$' $@

# the tree as make found it, before a record copies its outputs into it (a describe taken after the copy
# reads dirty); the records' labels name it and the record's run folder
COMMIT := $(shell git describe --always --dirty 2>/dev/null)
SOURCE := $(if $(COMMIT),commit $(COMMIT),a tree outside git)

# record: mid-code HR3 and HR5 and the HR3 null codes of the four mixers with no mismatch drawn, every corner
JOBS ?= 3
TRIM_NOMINAL ?= build/records/trim-nominal
trim-nominal: deps all
	signoff sim signoff/beam_mixer.toml trim --corner tt,slow_cold,fast_hot --samples 0 -j $(JOBS) --out $(TRIM_NOMINAL)

# record: the trim with one LO line 1 ps late, both seeds at typical
TRIM_SKEW ?= build/records/trim-skew
trim-skew: deps all
	signoff sim records/records.toml trim_skew --corner tt --samples 2 -j $(JOBS) --out $(TRIM_SKEW)

# record: HR3 and HR5 of the model against each outer code, no mismatch at typical; the curves go to
# records/trim_sweep.csv for the datasheet
TRIM_SWEEP ?= build/records/trim-sweep
trim-sweep: deps all
	signoff sim records/records.toml trim_sweep --corner tt --samples 0 --out $(TRIM_SWEEP)
	cp $(TRIM_SWEEP)/spec/trim_sweep/tt/trim_sweep.csv records/trim_sweep.csv
	$(PYTHON) doc/plots.py trim-sweep records/trim_sweep.csv "make trim-sweep on $(SOURCE), run $(notdir $(TRIM_SWEEP))" \
	  $(TRIM_SWEEP)/spec/trim_sweep/tt/command.log

# record: HR3 steps per code in switching operation, every corner, into the table that the trim bench reads
TRIM_SLOPE ?= build/records/trim-slope
COMMA := ,
SLOPE_CORNERS ?= tt,slow_cold,fast_hot,slow_cold_27,fast_hot_27
trim-slope: deps all
	signoff sim records/records.toml trim_slope --corner $(SLOPE_CORNERS) --samples 0 -j $(JOBS) --out $(TRIM_SLOPE)
	$(PYTHON) -m beammixer.trim table records/trim_steps.csv $(foreach corner,$(subst $(COMMA), ,$(SLOPE_CORNERS)),$(TRIM_SLOPE)/spec/trim_slope/$(corner))

# record: the model array's beam patterns, every corner and both seeds, and the tt patterns for the datasheet's plot
MODEL_BEAMS ?= build/records/model-beams
model-beams: deps all
	signoff sim records/records.toml model_beams --corner tt,slow_cold,fast_hot --samples 2 -j 1 --out $(MODEL_BEAMS)
	$(PYTHON) -m beammixer.patterns collect records/model_beams.csv $(MODEL_BEAMS)/spec/model_beams \
	  "make model-beams on $(SOURCE), run $(notdir $(MODEL_BEAMS))"
	$(PYTHON) doc/beam_patterns.py

# record: desensitisation of beam 1 by an interferer in its null, tt; signoff sim runs two seeds at least,
# side by side, since a run's time-out counts from the start of the command and a second seed queued behind
# the first ran out of time (run desens)
DESENS ?= build/records/desens
desens: deps all
	signoff sim records/records.toml model_desens --corner tt --samples 2 -j 2 --out $(DESENS)
	$(PYTHON) doc/plots.py desens $(DESENS)/spec/model_desens "make desens on $(SOURCE), run $(notdir $(DESENS)), model"

# record: every sign-off bench at typical without mismatch on the tanh-limited LO driver and on the trapezoid
# driver it replaced, in a copy of the tree that differs in the driver alone; the trapezoid's trim reads the
# step table that make trim-slope wrote for it (commit c711e5c)
SOURCE_STUDY ?= build/records/source-study
STUDY_BENCHES := array p1db trim model idle stress bias_loop noise
source-study: deps all
	rm -rf $(SOURCE_STUDY)/trapezoid-tree
	mkdir -p $(SOURCE_STUDY)/trapezoid-tree
	git ls-files | grep -v '^build/' | rsync -a --files-from=- . $(SOURCE_STUDY)/trapezoid-tree/
	ln -s $(CURDIR)/build $(SOURCE_STUDY)/trapezoid-tree/build
	cp benches/fixtures/lo_driver_pulse.spice $(SOURCE_STUDY)/trapezoid-tree/benches/fixtures/lo_driver.spice
	sed -n '/^\* trim pins/,$$p' benches/fixtures/lo_driver.spice >> $(SOURCE_STUDY)/trapezoid-tree/benches/fixtures/lo_driver.spice
	cp records/trim_steps_trapezoid.csv $(SOURCE_STUDY)/trapezoid-tree/records/trim_steps.csv
	signoff sim signoff/beam_mixer.toml $(STUDY_BENCHES) --corner tt --samples 0 -j $(JOBS) --out $(SOURCE_STUDY)/tanh
	cd $(SOURCE_STUDY)/trapezoid-tree && signoff sim signoff/beam_mixer.toml $(STUDY_BENCHES) --corner tt --samples 0 -j $(JOBS) \
	  --out $(CURDIR)/$(SOURCE_STUDY)/trapezoid

# record: the neighbour-grid search on the search set of every trim folder of a sign-off run, against the codes
# that the plane search held there; differing codes are run on transistors, with the run's start-up file
SEARCH_RUN ?= build/signoff/beam_mixer
search-compare: deps all
	SPICE_USERINIT_DIR=$(abspath $(SEARCH_RUN))/spice $(PYTHON) -m beammixer.trim compare $(wildcard $(SEARCH_RUN)/spec/trim/*/)
