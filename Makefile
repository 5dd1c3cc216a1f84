# ------------------------------------------------------------------------------------------
# Makefile    Build, convert and check the Hutsar converter
# ------------------------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
VLNGGEN   := $(firstword $(wildcard /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))
BUILD     := build

CELLS     := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS  := $(CELLS:%=$(BUILD)/%.spice)
LAYOUT    := $(BUILD)/layout/hutsar_array.gds
SEQ_LIB   := $(BUILD)/hutsar_seq.so
RTL       := rtl/hutsar_seq.sv rtl/hutsar_seq_cosim.sv
MODEL     := $(BUILD)/model/hutsar_model
MODEL_SRC := rtl/hutsar_seq.sv model/hutsar_model.sv model/hutsar_model_tb.sv
# The locked limits file is included by a configuration and is not run on its own.
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Both configurations run at once, one process a core: a run's core time is read from its wall
# time, which every process beyond the cores stretches (failure note 19). The array's three
# levels runs share two cores and end within the converter's rows and faults. The converter's
# configuration takes the rest, and signoff divides its processes among the three planted
# faults, so that the model bench's fault gets two where there are eight cores.
CORES          := $(shell nproc)
ARRAY_JOBS     := $(shell if [ $(CORES) -ge 4 ]; then echo 2; else echo 1; fi)
CONVERTER_JOBS := $(shell n=$$(( $(CORES) - $(ARRAY_JOBS) )); [ $$n -ge 1 ] && echo $$n || echo 1)

.PHONY: all netlists layout layout-png schematic-png seq model convert test levels model-levels crossings mismatch transitions flow datasheet check clean

all: netlists layout seq model

netlists: $(NETLISTS)

layout: $(LAYOUT)

seq: $(SEQ_LIB)

model: $(MODEL)

# ---- Leaf schematics -------------------------------------------------------------------------

# xschem exits without a netlist when HOME has no .xschem folder.
$(BUILD)/%.spice: cells/%.sch | $(BUILD)
	mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(BUILD)) -N $*.spice $<
	grep -q '^\.subckt $*' $@

# ---- Array layout ----------------------------------------------------------------------------

# Magic writes a .mag for every cell into its working folder. The script takes the compensation
# sizes from the schematic's netlist.
$(LAYOUT): layout/hutsar_array.tcl $(BUILD)/hutsar_array.spice
	rm -rf $(dir $@) && mkdir -p $(dir $@)
	cd $(dir $@) && SCHEMATIC=$(abspath $(BUILD)/hutsar_array.spice) \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > magic.log 2>&1
	! grep -i 'error' $(dir $@)magic.log
	test -s $@

# The documents' picture of the layout is committed; this remakes it.
layout-png: $(LAYOUT)
	$${PYTHON_EXE:-python3} tools/layout_png.py $(LAYOUT) doc/hutsar_array_layout.png 1200

# The pictures of the leaf schematics in doc/ are committed; this remakes them. cairosvg, which
# brings Pillow, comes from PyPI where it is missing.
SCHEMATIC_CELLS := hutsar_th hutsar_preamp hutsar_latch
schematic-png:
	python3 -c 'import cairosvg, PIL' 2> /dev/null \
	    || python3 -m pip install --quiet --disable-pip-version-check cairosvg
	for cell in $(SCHEMATIC_CELLS); do \
	    python3 tools/schematic_png.py cells/$$cell.sch doc/$${cell}_schematic.png 3200 || exit 1; \
	done

# ---- Sequencer for d_cosim -------------------------------------------------------------------

# vlnggen writes a hidden .so and its object folder into the working folder.
$(SEQ_LIB): $(RTL) | $(BUILD)
	test -n "$(VLNGGEN)"
	rm -rf $(BUILD)/vlnggen && mkdir -p $(BUILD)/vlnggen
	cd $(BUILD)/vlnggen && ngspice $(VLNGGEN) $(abspath $(RTL)) > vlnggen.log 2>&1
	test "$$(grep -o 'out_[a-z]*' $(BUILD)/vlnggen/_obj_dir/outputs.h | xargs)" = "out_word out_array"
	mv $(BUILD)/vlnggen/.so $@

# ---- Model ---------------------------------------------------------------------------------

# The real-number model under the real sequencer, as one Verilator program.
$(MODEL): $(MODEL_SRC) | $(BUILD)
	rm -rf $(BUILD)/model/obj_dir && mkdir -p $(BUILD)/model
	verilator --binary --timing -O2 --unroll-count 1 -Wno-fatal --top-module hutsar_model_tb \
	    --Mdir $(BUILD)/model/obj_dir -o hutsar_model $(MODEL_SRC) > $(BUILD)/model/verilator.log 2>&1
	mv $(BUILD)/model/obj_dir/hutsar_model $@

$(BUILD):
	mkdir -p $@

# ---- Python packages -------------------------------------------------------------------------

# numpy for the measurement code and pytest for its tests, from PyPI where they are missing.
PACKAGES := $(BUILD)/python_packages
$(PACKAGES): | $(BUILD)
	python3 -c 'import numpy, pytest' 2> /dev/null \
	    || python3 -m pip install --quiet --disable-pip-version-check numpy pytest
	touch $@

# ---- Use -------------------------------------------------------------------------------------

# signoff's summary line holds some fifty figures; the table after it gives each input's code
# against the code that it should read, and the power, from the bench's transcript.
convert: all $(PACKAGES)
	signoff sim signoff/hutsar.toml convert --corner tt --out $(BUILD)/convert
	@echo "== five acceptance inputs at tt (schematic comparator and track-and-hold, extracted array)"
	@python3 tools/convert_table.py $(BUILD)/convert/spec/convert/tt/command.log

test: $(MODEL) $(PACKAGES)
	python3 -m pytest -q -p no:cacheprovider tests

# The levels bench at all four corners, outside CI. ss_hot is not a corner of the array's own
# configuration, so its run goes through the converter's.
levels: all $(PACKAGES)
	mkdir -p $(BUILD)/levels
	signoff sim signoff/hutsar_array.toml levels --corner tt,ss_cold,ff_hot -j 3 \
	    --out $(BUILD)/levels/array > $(BUILD)/levels/array.log 2>&1 & \
	signoff sim signoff/hutsar.toml levels --corner ss_hot \
	    --out $(BUILD)/levels/ss_hot > $(BUILD)/levels/ss_hot.log 2>&1; \
	status=$$?; wait $$! || status=1; \
	cat $(BUILD)/levels/array.log $(BUILD)/levels/ss_hot.log; exit $$status

# ---- Runs outside CI -------------------------------------------------------------------------

# The model's 63 levels against the transistor levels bench, at every corner.
model-levels: all $(PACKAGES)
	signoff sim signoff/hutsar.toml model_levels --corner tt,ss_cold,ss_hot,ff_hot -j 4 \
	    --out $(BUILD)/model_levels

# Each block's shortest bench at the six crossings of benches/crossings.toml, then the levels
# bench and one whole-converter run, with the model beside it, at the two crossings with the
# least margin in the first stage (WORST_CROSSINGS, chosen from its recorded run in the README).
CROSSINGS       := ss_cold_hv,ff_hot_lv,tt_cold,tt_hot,ss_cold_bcs,ff_hot_wcs
WORST_CROSSINGS := ff_hot_lv,ss_cold_bcs
crossings: all $(PACKAGES)
	mkdir -p $(BUILD)/crossings
	signoff sim benches/crossings.toml array drift track decision offset --corner $(CROSSINGS) \
	    -j $(CORES) --out $(BUILD)/crossings/blocks > $(BUILD)/crossings/blocks.log 2>&1; \
	status=$$?; cat $(BUILD)/crossings/blocks.log; \
	signoff sim benches/crossings.toml levels convert --corner $(WORST_CROSSINGS) -j 4 \
	    --out $(BUILD)/crossings/worst > $(BUILD)/crossings/worst.log 2>&1 || status=1; \
	cat $(BUILD)/crossings/worst.log; exit $$status

# Fixed-seed mismatch at tt: the levels bench under seeds 1 to 4, and the whole converter and
# the model from the same sample's block runs at the five acceptance inputs under seeds 1 and
# 2, each with its nominal run beside it.
mismatch: all $(PACKAGES)
	mkdir -p $(BUILD)/mismatch
	signoff sim signoff/hutsar_array.toml levels --corner tt --samples 4 -j 5 \
	    --out $(BUILD)/mismatch/levels > $(BUILD)/mismatch/levels.log 2>&1 & \
	signoff sim signoff/hutsar.toml convert --corner tt --samples 2 -j 3 \
	    --out $(BUILD)/mismatch/convert > $(BUILD)/mismatch/convert.log 2>&1; \
	status=$$?; wait $$! || status=1; \
	cat $(BUILD)/mismatch/levels.log $(BUILD)/mismatch/convert.log; exit $$status

# The whole converter at tt on the centres of the codes beside the array's three worst
# transitions (benches/transitions.sp).
transitions: all $(PACKAGES)
	signoff sim signoff/hutsar.toml transitions --corner tt --out $(BUILD)/transitions

# The sequencer through ORFS to detailed routing, then timed at the slow and fast corners.
flow:
	python3 tools/flow.py $(BUILD)/flow

# The datasheet's generated tables and curves from the run folders of the last `make check`
# (RUN names that run; LEVELS_EXTRA=ss_hot=LOG adds a levels run of a corner that the array's
# configuration lacks). matplotlib comes from PyPI where it is missing.
RUN ?= make check
datasheet:
	python3 -c 'import matplotlib' 2> /dev/null \
	    || python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 tools/datasheet_tables.py doc/datasheet.rst $(BUILD)/signoff/hutsar \
	    $(BUILD)/signoff/hutsar_array "$(RUN)" $(LEVELS_EXTRA)
	python3 tools/datasheet_plots.py $(BUILD)/signoff/hutsar $(BUILD)/signoff/hutsar_array doc "$(RUN)"

# Both configurations run at once, so that the levels runs do not wait for the converter's.
check: all test
	@status=0; pids=; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    jobs=$(CONVERTER_JOBS); [ $$name = hutsar_array ] && jobs=$(ARRAY_JOBS); \
	    signoff run $$config -j $$jobs > $(BUILD)/check_$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; cat $(BUILD)/check_$$name.log; \
	    tail -n 1 $(BUILD)/check_$$name.log | grep -qE '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "== core time of each bench"; \
	for config in $(CONFIGS); do \
	    python3 tools/bench_times.py build/signoff/$$(basename $$config .toml)/spec || status=1; \
	done; \
	echo "== pending (signoff/pending)"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
