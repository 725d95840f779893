CELLS := bias input_pair output_stage adaptation_pair preset_switch cap_array input_filter
XSCHEMRC := cells/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/cosim/sequencer_cosim.so
CORE_LEAVES := input_pair output_stage adaptation_pair preset_switch cap_array
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

CONFIG := signoff/punlow.toml
PYTHON ?= python3

.PHONY: all netlists cosim test measure-tests signoff top power-up-late-en headroom pair quiescent-branch pair-walk crossings ron leakage layout layout-png model-ramp model-temperature model-walk
all: netlists build/xschem/core.spice layout extracted cosim

netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# the core with its leaves as subcircuits, for LVS and the core's own benches
build/xschem/core.spice: $(CORE_LEAVES:%=build/xschem/%.spice) spice/core.spice
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(CORE_LEAVES:%=build/xschem/%.spice) spice/core.spice > $@

layout: build/layout/core.mag build/layout/bias.mag build/layout/input_filter.mag

# magic returns 0 after a Tcl error, so the script's outputs are removed first and checked after
build/layout/%.mag: layout/%.tcl layout/wiring.tcl layout/devices.tcl
	@mkdir -p build/layout
	rm -f build/layout/$*.mag build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	@test -s build/layout/$*.mag -a -s build/layout/$*.gds || { grep -i error build/layout/$*.log; echo "magic wrote no layout for $*"; exit 1; }

# The benches simulate the capacitance-only extraction of each drawn cell, as `signoff
# extract` writes it from signoff/core.toml (which signs off on Magic's own), with parallel
# transistors merged and shorted dummies dropped: the same circuit in a fifth of the time
DRAWN := core bias por supply_monitor input_filter
.PHONY: extracted
extracted: $(DRAWN:%=build/merged/%.spice)

build/extracted/%.spice: build/layout/%.mag build/xschem/%.spice
	signoff extract signoff/core.toml $*
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

build/extracted/core.spice: build/xschem/core.spice

# kept, so that make does not extract again on the next run
.SECONDARY: $(DRAWN:%=build/extracted/%.spice)

build/merged/%.spice: build/extracted/%.spice punlow/merge_parallel.py
	@mkdir -p build/merged
	$(PYTHON) -m punlow.merge_parallel $< $@

layout-png: layout
	$(PYTHON_EXE) doc/plot_layout.py build/layout/core.gds doc/core_layout.png

cosim: $(COSIM)

# vlnggen names the library after the first .v argument and writes it to the working folder
$(COSIM): rtl/sequencer_cosim.v rtl/sequencer.sv
	@mkdir -p build/cosim
	rm -rf $@ build/cosim/sequencer_cosim_obj_dir
	cd build/cosim && ngspice -- vlnggen -sv --top-module sequencer_cosim --build-jobs 1 ../../rtl/sequencer_cosim.v ../../rtl/sequencer.sv
	@test -s $@ || { echo "vlnggen built no $@"; exit 1; }

measure-tests:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the locked limits files aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: measure-tests signoff

top: all
	signoff sim $(CONFIG) top --corner tt

# EN following VDDD from 9 ms of the 10 ms ramp, after the por release: the wake must wait
# for the power-up count, about 15 minutes
power-up-late-en: all
	signoff sim $(CONFIG) power_up --corner tt --at en_from=9m --out build/power_up_late_en

DESIGN := tests/cases/design.toml

ron: all
	signoff sim $(CONFIG) ron --corner ss_cold

# benches that probe devices inside the drawn core run on its schematic
headroom: all
	signoff sim $(DESIGN) headroom --corner ss_cold --schematic

pair: all
	signoff sim $(DESIGN) pair --corner tt --schematic

quiescent-branch: all
	signoff sim $(DESIGN) quiescent_branch --corner tt --schematic

# OUT's walk at full swing under mismatch, too long for CI
pair-walk: all
	signoff sim tests/cases/pair_walk.toml thd --corner tt --samples 8

CROSSINGS := ff_cold ff_low_supply ss_high_supply ss_passives_low ff_passives_high
CROSSING_BENCHES := ac stability startup powerdown thd wake

# each block's shortest bench at the crossings of the supply, temperature and process ranges
crossings: all
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  signoff sim tests/cases/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
	    > build/crossings/$$bench.$$corner.log 2>&1 & \
	done; wait; done
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  head -1 build/crossings/$$bench.$$corner.log; grep -h "^row .*not met\|^row .*fail" build/crossings/$$bench.$$corner.log || true; \
	done; done

# a sag of VDD from 1.8 V to 1.0 V over 50 ms and back with EN high, whole circuit, outside CI:
# READY low from the monitor's trip until 128 cycles after the return, bias_en steady
SAG_CORNERS := tt ss_cold
.PHONY: sag
sag: all
	@mkdir -p build/sag
	@for corner in $(SAG_CORNERS); do \
	  signoff sim tests/cases/sag.toml sag --corner $$corner --out build/sag/$$corner > build/sag/$$corner.log 2>&1 & \
	done; wait
	@for corner in $(SAG_CORNERS); do echo "$$corner"; grep -h "^sag \|^Error" build/sag/$$corner.log || echo "no figures"; done

# 20 mV of switching ripple from just above the band to 2 MHz at codes 01 and 00, outside CI;
# the records at the high frequencies take hours on one thread; the runs go from the lowest
# frequency up, SWEEP_JOBS at a time
SWEEP_FREQUENCIES := 30e3 50e3 100e3 200e3 500e3 1e6 2e6
SWEEP_CORNERS := tt ff_hot
SWEEP_JOBS ?= 4

.PHONY: switching-sweep
switching-sweep: all
	@mkdir -p build/switching_sweep
	@for frequency in $(SWEEP_FREQUENCIES); do for corner in $(SWEEP_CORNERS); do echo "$$corner $$frequency"; done; done | \
	  xargs -P $(SWEEP_JOBS) -L 1 sh -c 'signoff sim tests/cases/switching_sweep.toml switching_ripple --corner $$0 --at ripple_hz=$$1 \
	    --out build/switching_sweep/$$0.$$1 > build/switching_sweep/$$0.$$1.log 2>&1 || echo "$$0 $$1 failed"'
	@for corner in $(SWEEP_CORNERS); do for frequency in $(SWEEP_FREQUENCIES); do \
	  echo "$$corner $$frequency Hz"; grep -h "^switching_ripple \|^row " build/switching_sweep/$$corner.$$frequency.log || echo "no figures"; \
	done; done

LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
INTERFACE_CELLS := --cell sky130_fd_sc_hd__buf_1=8 --cell sky130_fd_sc_hd__inv_1=5 --cell sky130_fd_sc_hd__and2_1=1

build/sequencer/stat.txt: rtl/sequencer.sv
	@mkdir -p build/sequencer
	TMPDIR=/tmp yosys -q -p "read_slang rtl/sequencer.sv; synth -top sequencer; \
	  dfflibmap -liberty $(LIBERTY)/sky130_fd_sc_hd__tt_025C_1v80.lib; \
	  abc -liberty $(LIBERTY)/sky130_fd_sc_hd__tt_025C_1v80.lib; opt_clean; tee -o $@ stat"

# leakage of the sequencer and interface cells on VDDD, from the kit's Liberty
leakage: build/sequencer/stat.txt
	@for corner in tt_025C_1v80 ff_100C_1v95; do echo "$$corner"; \
	  $(PYTHON) -m punlow.liberty $(LIBERTY)/sky130_fd_sc_hd__$$corner.lib --stat $< $(INTERFACE_CELLS); done

# the sequencer through the OpenROAD flow to detailed route, with its slack and route violations
.PHONY: flow
flow:
	flow/run.sh

# sequencer testbenches in Icarus, each ending on its figure
SEQUENCER_BENCHES := sequencer_tb:failures sequencer_reset_tb:reset_unknowns

.PHONY: sequencer-bench
sequencer-bench:
	@mkdir -p build/sequencer
	@for entry in $(SEQUENCER_BENCHES); do \
	  bench=$${entry%%:*}; figure=$${entry#*:}; \
	  rm -f build/sequencer/$$bench.vvp build/sequencer/$$bench.log; \
	  iverilog -g2012 -Wno-timescale -o build/sequencer/$$bench.vvp tb/$$bench.sv rtl/sequencer.sv || exit 1; \
	  vvp -n build/sequencer/$$bench.vvp > build/sequencer/$$bench.log; status=$$?; \
	  cat build/sequencer/$$bench.log; \
	  test $$status -eq 0 || { echo "$$bench exited with status $$status"; exit 1; }; \
	  tail -n 1 build/sequencer/$$bench.log | grep -Eq "^$$figure = [0-9]+$$" || { echo "$$bench printed no $$figure figure"; exit 1; }; \
	done

# long records of the model, outside CI; each prints its figures and leaves them in build/model
MODEL_TEMPERATURES := 0 10 20 35 50 60 70

model-ramp: all
	@mkdir -p build/model
	signoff sim $(CONFIG) model --corner ss_cold --out build/model/ss_cold > build/model/ss_cold.log
	$(PYTHON) -m punlow.records ramp build/model/ss_cold/spec/model/ss_cold/parameters.json --code 00 \
	  --write build/model/ramp.txt | tee build/model/ramp.log

model-temperature: all
	@mkdir -p build/model
	@for temperature in $(MODEL_TEMPERATURES); do \
	  signoff sim tests/cases/model_temperature.toml model --corner tt_$${temperature}c \
	    --out build/model/tt_$${temperature}c > build/model/tt_$${temperature}c.log 2>&1 & \
	done; wait
	$(PYTHON) -m punlow.records temperature $(foreach t,$(MODEL_TEMPERATURES),build/model/tt_$(t)c/spec/model/tt_$(t)c/parameters.json) \
	  --write build/model/lower_edge_temperature.csv | tee build/model/temperature.log

# the walk under mismatch from the model, then one transistor run of sample 1 started at its point,
# on that sample's own header and netlist
WALK_SAMPLES := 1 2 3 4 5 6 7 8

model-walk: all
	@mkdir -p build/model
	signoff sim $(CONFIG) model --corner tt --samples 8 --out build/model/walk > build/model/walk.log
	$(PYTHON) -m punlow.records walk $(foreach k,$(WALK_SAMPLES),build/model/walk/spec/model/tt_sample_$(k)/parameters.json) \
	  --start-sample 1 --transistor-check build/model/walk_start | tee build/model/walk_model.log

# power-on clear
CELLS += por
netlists: build/xschem/por.spice
layout: build/layout/por.mag
CROSSING_BENCHES += por

# supply monitor
CELLS += supply_monitor
netlists: build/xschem/supply_monitor.spice
layout: build/layout/supply_monitor.mag
