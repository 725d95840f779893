CELLS := bias input_pair output_stage adaptation_pair preset_switch cap_array
XSCHEMRC := cells/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/cosim/sequencer_cosim.so

CONFIG := signoff/punlow.toml
PYTHON ?= python3

.PHONY: all netlists cosim test measure-tests signoff top headroom
all: netlists cosim

netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

cosim: $(COSIM)

# vlnggen names the library after the first .v argument and writes it to the working folder
$(COSIM): rtl/sequencer_cosim.v rtl/sequencer.sv
	@mkdir -p build/cosim
	rm -rf $@ build/cosim/sequencer_cosim_obj_dir
	cd build/cosim && ngspice -- vlnggen -sv --top-module sequencer_cosim --build-jobs 1 ../../rtl/sequencer_cosim.v ../../rtl/sequencer.sv
	@test -s $@ || { echo "vlnggen built no $@"; exit 1; }

measure-tests:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

test: measure-tests signoff

top: all
	signoff sim $(CONFIG) top --corner tt

headroom: all
	signoff sim $(CONFIG) headroom --corner ss_cold
