# ------------------------------------------------------------------------------------------
# Makefile    Build, convert and check the Hutsar converter
# ------------------------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
VLNGGEN   := $(firstword $(wildcard /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))
BUILD     := build

CELLS     := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS  := $(CELLS:%=$(BUILD)/%.spice)
SEQ_LIB   := $(BUILD)/hutsar_seq.so
RTL       := rtl/hutsar_seq.sv rtl/hutsar_seq_cosim.sv
# The locked limits file is included by a configuration and is not run on its own.
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists seq convert check clean

all: netlists seq

netlists: $(NETLISTS)

seq: $(SEQ_LIB)

# ---- Leaf schematics -------------------------------------------------------------------------

# xschem exits without a netlist when HOME has no .xschem folder.
$(BUILD)/%.spice: cells/%.sch | $(BUILD)
	mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(BUILD)) -N $*.spice $<
	grep -q '^\.subckt $*' $@

# ---- Sequencer for d_cosim -------------------------------------------------------------------

# vlnggen writes a hidden .so and its object folder into the working folder.
$(SEQ_LIB): $(RTL) | $(BUILD)
	test -n "$(VLNGGEN)"
	rm -rf $(BUILD)/vlnggen && mkdir -p $(BUILD)/vlnggen
	cd $(BUILD)/vlnggen && ngspice $(VLNGGEN) $(abspath $(RTL)) > vlnggen.log 2>&1
	test "$$(grep -o 'out_[a-z]*' $(BUILD)/vlnggen/_obj_dir/outputs.h | xargs)" = "out_word out_array"
	mv $(BUILD)/vlnggen/.so $@

$(BUILD):
	mkdir -p $@

# ---- Use -------------------------------------------------------------------------------------

convert: all
	signoff sim signoff/hutsar.toml convert --corner tt

check: all
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== core time of each bench"; python3 tools/bench_times.py || status=1; \
	echo "== pending (signoff/pending)"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
