# Punlow

Punlow is a hard analog macro on SKY130 for the sleep-mode path of a
power-management chip. It watches a regulator's rail (IN) through an on-chip
capacitor and passes droop and ripple between 100 Hz and 10 kHz with a gain
of 10 (20 dB), around a mid-supply reference (VREF). It forgets slow DC drift
on its own, drives a rail-to-rail class-AB output from about 1 uA, powers down
to leakage and wakes in a defined time. It uses the 1.8 V devices of the kit,
for a supply of 1.62 to 1.98 V and 0 to 70 C.

The amplifier is a capacitively coupled current conveyor (C4). C1 (20 units of
cap_mim_m3_1) couples IN to the adaptation node FG, C2 (2 units) closes the
loop from OUT, and a pair of subthreshold pfets across C2 sets the lower band
edge. A SystemVerilog wake sequencer, clocked at 32.768 kHz, starts the bias,
enables the output stage two cycles later, holds a preset switch across C2
for five cycles, raises the pair's current for five more (stepping it down
for the last two) so that OUT forgets the ripple held at release, and then
raises READY. A power-on clear holds the sequencer cleared while VDD ramps,
and the sequencer counts 128 cycles from every release before a preset may
end. A supply monitor fed from the bias clears the wake when VDD falls
below about 1.44 V while EN is high. A poly resistor and an 8 pF shunt
capacitor ahead of C1 keep switching ripple on IN off FG. The core, the
input filter, the bias, the power-on clear and the supply monitor are drawn
in Magic; `signoff run signoff/core.toml` gives their areas as 53,849,
5,373, 13,427, 3,579 and 2,180 um2.

```
                 C1 (20 units)         C2 (2 units)
  IN  o----------| |-------+-----------| |-----------+----------o OUT
                           |                         |
                           +--[ adaptation pair ]----+   TRIM[1:0]
                           +--[ preset switch   ]----+
                           | FG                      |
                           |   +-----------------+   |
                           +---| -  input pair   |   |
  VREF o-----------------------| +  class-AB out |---+
                               +-----------------+
                                        ^ bias currents
  EN, CLK --[ sequencer ]--bias_en-->[ bias ]
                  |  +-----preset--> preset switch
                  +--------ready---> READY
```

## Results

Every figure below is from `signoff run signoff/punlow.toml` (which
`make test` runs) on the capacitance-only extraction of the drawn core, bias
and por cell, with the kit's interface cells extracted from the kit's
layout, except the pair walk, which is from `make pair-walk` on the same
netlists. `signoff run signoff/core.toml` ends in SIGNOFF PASS: zero DRC
errors in the kit's KLayout deck and Magic's full rules, an LVS match for
the core, the bias and the por cell, and the core's own gain row (19.93,
19.92 and 19.92 dB at tt, ss_cold and ff_hot). `signoff run
signoff/punlow.toml` ends in SIGNOFF OPEN: every binding row is met, and
the open items are listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Midband gain at 1 kHz | 19.5 to 20.5 dB | 19.93 | 19.92 | 19.92 | extracted, bench ac |
| Upper -3 dB edge | at least 10 kHz | 15.8 kHz | 12.5 kHz | 20.7 kHz | extracted, bench ac |
| Lower -3 dB edge, code 01 | at most 100 Hz | 40.0 Hz | 30.7 Hz | 54.7 Hz | extracted, bench ac |
| Quiescent supply current | at most 1.2 uA | 0.966 uA | | | extracted, bench quiescent |
| Power-down current, EN low | at most 20 nA | 0.10 nA | 0.006 nA | 5.69 nA | extracted, bench powerdown |
| Wake-up time | at most 400 us | 365.7 us | 367.0 us | 365.7 us | extracted, bench wake |
| THD, VDD - 0.3 V pp at 1 kHz | at most 1% | 0.13% | 0.17% | 0.19% | extracted, bench thd |
| Input noise, 100 Hz to 10 kHz (stretch) | at most 80 uVrms | 27.3 | 27.2 | 27.9 | extracted, bench noise |
| Output offset, mean and 3 sigma of 30 samples (stretch) | within 20 mV | -2.35 to 1.44 mV | | | extracted, bench offset |
| Whole circuit, tone gain after wake | 19.5 to 20.5 dB | 19.90 | 19.89 | 19.91 | extracted, bench top |
| Phase margin, gain 10 | at least 45 deg | 88.1 | 88.4 | 87.8 | extracted, bench stability |
| Phase margin, preset closed | at least 45 deg | 55.0 | 51.2 | 54.1 | extracted, bench stability |
| Bias start-up | at most 60 us | 50.0 us | 30.6 us | 49.0 us | extracted, bench startup |
| Model against transistors, upper edge | at most 15% | 0.22% | 0.26% | 0.43% | model and extracted, bench model |
| Sequencer testbench, failed checks | 0 | 0 | | | RTL in Icarus, bench sequencer |
| Sequencer reset test, unknown outputs | 0 | 0 | | | RTL in Icarus, bench sequencer |
| Sequencer setup / hold slack, slow and fast, 5% derate | at least 0 ns | 24411 / 0.106 ns | | | routed, bench flow |
| Sequencer detailed-route violations | 0 | 0 | | | routed, bench flow |
| Preset switch R_on, largest (project row) | at most 80 kohm | 11.2 | 35.6 | 7.1 | core schematic, bench ron |
| OUT - VREF at the operating point (project row) | within 5 mV | -0.45 | -0.54 | 4.08 | extracted, bench ac |
| Sequencer in d_cosim, edges and bit order (project row) | 0 errors | 0 | | | RTL in d_cosim, bench cosim_order |
| OUT's mean at READY under 2 mV of 10 kHz ripple (project row) | within 5 mV | +1.43 | +2.32 | -4.21 | extracted, bench wake_ripple |
| EN tied high, VDD from 0 V in 10 ms: OUT at READY minus settled (project row) | within 5 mV | -0.06 | +0.03 | -4.35 | extracted, bench power_up |
| POR release (project row) | 1.0 to 1.55 V | 1.400 | 1.462 | 1.478 | extracted, bench por |
| POR hysteresis (project row) | at least 50 mV | 147 | 373 | 138 | extracted, bench por |
| POR supply current, released (project row) | at most 2 nA | 0.067 | 0.008 | 1.615 | extracted, bench por |
| POR glitches on ramps of 10 us to 10 ms (project row) | 0 | 0 | 0 | 0 | extracted, bench por |
| OUT's mean under a 10 kHz, 0.66 V ripple (project row) | within 60 mV | -12.3 | **+97.9, not met** | **-94.0, not met** | extracted, bench ripple |
| OUT's walk at full swing, mean and 3 sigma of 8 samples (project row) | within 60 mV | **-482 to +520 mV, not met** | | | extracted, make pair-walk |
| The same walk from the model, 0.6 s (record) | | -491 to +558 mV | | | model, make model-walk |

The preset switch's on-resistance is a DC figure, so it is taken from the
switch's schematic inside the core netlist, which a capacitance-only
extraction leaves unchanged. The datasheet (doc/datasheet.rst) has the
curves, the trim table, the wake conditions and the sequencer's leakage;
doc/verification.rst describes the benches, doc/layout.rst the layout, and
doc/design_notes.rst the failures met on the way.

The two large-signal rows that are still missed stand in `signoff/pending`,
with the rows that `make crossings` misses outside the locked corners: the
wake window and the operating offset at 70 C, the preset loop's phase
margin at ss, 1.62 V, 0 C with low passives, and the bias start-up at ff,
1.98 V, 70 C with high passives (doc/verification.rst).
The model's long records (supply ramp, lower edge against temperature, walk
under mismatch) are in the datasheet with the runs that made them.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, analog supply |
| VDDD | supply | supply of the sequencer's standard cells, at the level of VDD |
| IN | analog in | sensed rail, coupled through C1 |
| VREF | analog in | mid-supply reference |
| OUT | analog out | class-AB output, pulled low while EN is low |
| READY | digital out | high once OUT has settled after wake; low at once when the supply monitor reads VDD below its trip |
| TRIM0, TRIM1 | digital in | low-corner trim, code 01 nominal, f_L about doubles per code |
| EN, CLK | digital in | to the sequencer; EN low powers down and clears it at once, EN may be tied high |

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | xschem leaf cells: bias, input_pair, output_stage, adaptation_pair, preset_switch, cap_array, input_filter, por, supply_monitor |
| spice/ | hand-written levels above them (core, punlow) and the sequencer's co-simulation subcircuit |
| layout/ | Magic Tcl scripts that draw the core, the input filter, the bias, the por cell and the supply monitor |
| rtl/ | the wake sequencer and its wrapper for d_cosim |
| tb/ | the sequencer's self-checking testbench and its reset test (Icarus) |
| flow/ | the script and inputs that take the sequencer through the OpenROAD flow |
| benches/ | ngspice decks, one per figure of the specification; benches/model/ holds the model's block runs |
| punlow/ | the model (model.py, characterise.py, records.py) and the measurement code used by the benches |
| signoff/ | sign-off configurations (punlow, core), the locked limits and the pending list |
| tests/ | tests of the measurement code, test inputs, design configurations and planted faults |
| doc/ | datasheet, verification, layout, design review and design notes |

## Use

`signoff` is a tool the project needs: it runs the benches at every corner of
the locked limits and judges each figure. Only a run whose last line is
SIGNOFF PASS is signed off. The SKY130 kit must be under `PDK_ROOT`, with
ngspice, xschem, Verilator, Icarus, Yosys, OpenROAD, Magic, Netgen and
KLayout on the path and the OpenROAD flow under `FLOW_HOME`.

The whole circuit at the typical corner, from power-down through wake to a
1 kHz tone:

    make top

The tests (measurement code, then `signoff run` on every configuration in
signoff/, which builds the netlists, the layouts and the co-simulation
library first):

    make test

`make layout` draws the core, the input filter, the bias, the por cell and the supply monitor (build/layout/), and
`make layout-png` redraws doc/core_layout.png. `make sequencer-bench` runs
the sequencer's testbench and reset test, and `make flow` its OpenROAD flow.
The model's long records are `make model-ramp` (supply ramp and droop steps
at ss_cold, code 00), `make model-temperature` (lower edge from 0 to 70 C at
every code) and `make model-walk` (OUT's walk under mismatch, with one
transistor run from the model's point). Longer or schematic-only runs are
make targets outside CI: `make pair-walk` runs OUT's walk at full swing on 8
mismatch samples (about 12 minutes a sample), `make headroom` prints
V_DS - V_DSsat of every stacked branch at ss_cold, `make pair` the
adaptation pair's saturation currents and `make quiescent-branch` the
output stage's current (these three on the core's schematic), `make ron` the
preset switch's on-resistance, `make power-up-late-en` the whole circuit
with EN following VDDD from 9 ms of a 10 ms supply ramp, `make sag` the whole circuit through a sag of
VDD from 1.8 V to 1.0 V over 50 ms and back at tt and ss_cold, `make switching-sweep` the
switching-ripple bench from 30 kHz to 2 MHz at tt and ff_hot, `make crossings` runs the block benches at
six crossings of the ranges, and `make leakage` sums the sequencer's
leakage from the kit's Liberty.

Python packages come from requirements.txt (numpy, scipy, matplotlib, pytest).
