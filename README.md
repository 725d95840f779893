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
below about 1.43 V (1.36 to 1.48 V over the corners) while EN is high. Two RC sections of poly resistor and
MIM shunt (11 pF, then 5 pF beside C1) ahead of C1 keep switching ripple on
IN off FG. The core, the input filter, the bias, the power-on clear and the
supply monitor are drawn in Magic; `signoff run signoff/core.toml` gives
their areas as 53,849, 11,118, 13,427, 3,579 and 2,180 um2.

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

Every figure below is from the CI run of `signoff run signoff/punlow.toml`
(which `make test` runs) on a clean clone of commit 623cf24, on the
capacitance-only extraction of the drawn core, input filter, bias, por cell
and supply monitor with parallel transistors merged (doc/verification.rst),
with the kit's interface cells extracted from the kit's layout, at the four
locked corners (tt; ss, 1.62 V, 0 C; ss, 1.62 V, 70 C; ff, 1.98 V, 70 C).
The whole `.ci/run` took 32 minutes on 8 cores with two other simulations
running beside it; repeated on a clean clone of 9bc67ca, whose changes are
in the documents and the pending list only, it gave the same figures in 28
minutes, and so did the run on 2223164. `signoff/pending` lists every
row still open. `signoff run signoff/core.toml` ends in SIGNOFF PASS: zero
DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match
for every drawn cell, and the core's own gain row.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| Midband gain at 1 kHz | 19.5 to 20.5 dB | 19.93 | 19.92 | 19.93 | 19.93 | bench ac |
| Upper -3 dB edge | at least 10 kHz | 13.19 kHz | 10.50 kHz | 11.00 kHz | 17.10 kHz | bench ac |
| Lower -3 dB edge, code 01 | at most 100 Hz | 40.0 Hz | 30.7 Hz | 32.5 Hz | 54.3 Hz | bench ac |
| Quiescent supply current, supply monitor included | at most 1.2 uA | 0.973 uA | | | | bench quiescent |
| Power-down current, EN low | at most 20 nA | 0.095 nA | 0.006 nA | 0.47 nA | 5.05 nA | bench powerdown |
| Wake-up time, codes 01 and 00 | at most 400 us | 365.7 us | 365.7 us | 365.7 us | 365.7 us | bench wake |
| OUT's peak above VREF from EN to READY (project row) | at most 100 mV | 26.2 | 36.2 | 30.8 | 33.2 | bench wake |
| Release step, code 01 (plan's budget, listed) | within 2 mV | -1.73 | -1.94 | -1.53 | +0.27 | bench wake |
| Wake 5 ms after a power-up with EN low (project row) | at most 400 us | 339.8 us | | | | bench power_up, tt |
| THD, VDD - 0.3 V pp at 1 kHz | at most 1% | 0.14% | 0.17% | 0.14% | 0.17% | bench thd |
| Input noise, 100 Hz to 10 kHz (stretch) | at most 80 uVrms | 28.4 | 28.3 | 30.4 | 28.9 | bench noise |
| Output offset, mean and 3 sigma of 30 samples (stretch) | within 20 mV | -2.99 to 1.82 mV | | | | bench offset |
| Whole circuit, tone gain after wake | 19.5 to 20.5 dB | 19.90 | 19.88 | 19.89 | 19.89 | bench top |
| Phase margin, gain 10 | at least 45 deg | 94.0 | 94.1 | 94.7 | 93.7 | bench stability |
| Phase margin, preset closed | at least 45 deg | 60.3 | 58.3 | 60.5 | 58.8 | bench stability |
| Bias start-up | at most 60 us | 29.8 us | 26.3 us | 20.3 us | 27.0 us | bench startup |
| Model against transistors, upper edge, C4 alone with IN on C1 | at most 15% | 0.27% | 0.30% | 0.42% | 0.46% | model and extraction, bench model, signoff sim on a7a4d22 |
| The same with the input filter ahead of C1 (project row) | at most 15% | 1.26% | 1.09% | 1.19% | 1.52% | model and extraction, bench model, signoff sim on a7a4d22 |
| Sequencer testbench failures / reset unknowns | 0 | 0 / 0 | | | | RTL in Icarus |
| Sequencer setup / hold slack, 5% derate; route violations | at least 0 ns; 0 | 24411 / 0.111 ns; 0 | | | | routed, bench flow |
| Preset switch R_on, largest (project row) | at most 80 kohm | 11.2 | 35.6 | 20.8 | 7.1 | core schematic, bench ron |
| OUT - VREF at the operating point, code 01 (project row) | within 5 mV | -0.52 | -0.56 | -0.92 | -0.56 | bench ac |
| Net leakage into FG (project row) | within 50 fA | 1.9 | 1.4 | 28.1 | 36.5 | bench ac |
| Sequencer in d_cosim, edges and bit order (project row) | 0 errors | 0 | | | | bench cosim_order |
| EN tied high, VDD from 0 V in 10 ms: OUT at READY minus settled (project row) | within 5 mV | +0.28 | +0.32 | +0.63 | +0.49 | bench power_up |
| 2 mV of 10 kHz at release: OUT's mean at READY (project row) | within 5 mV | +0.43 | +2.74 | +3.89 | +4.92 | bench wake_ripple |
| 20 mV of 200 kHz on IN: OUT's mean shift, code 01 (project row) | within 5 mV | +4.11 | +2.83 | +3.26 | +3.85 | bench switching_ripple |
| The same at code 00 (project row) | within 5 mV | **+9.16** | **+7.41** | **+8.25** | **+5.19** | bench switching_ripple |
| POR release / hysteresis / current (project rows) | 1.0 to 1.55 V / 50 mV / 2 nA | 1.400 V / 147 mV / 0.067 nA | 1.462 V / 373 mV / 0.008 nA | 1.440 V / 127 mV / 0.41 nA | 1.477 V / 137 mV / 1.61 nA | bench por |
| Brown-out: READY low within 100 us of the trip, falls of 10 us to 10 ms (project row) | 0 misses | 0 | 0 | 0 | 0 | bench brownout |
| The same, falls of 50 ms (project row) | 0 misses | 0 | 0 | **2** | 0 | bench brownout_slow |
| Supply monitor: falls of 10 us to 500 ms over 90 us (project row) | 0 | 0 | 0 | 0 | 0 | bench supply_monitor |
| OUT's mean under a 10 kHz, 0.66 V ripple (project row) | within 60 mV | -29.6 | **+67.8** | -58.0 | **-149.7** | bench ripple |
| OUT's walk at full swing, mean and 3 sigma of 8 samples (project row) | within 60 mV | **-371 to +295 mV** | | | | make pair-walk outside CI, design of 4ccaa5b |

Figures in bold miss their limit and stand in `signoff/pending`.
The preset switch's on-resistance is a DC figure, so it is taken from the
switch's schematic inside the core netlist, which a capacitance-only
extraction leaves unchanged. The datasheet (doc/datasheet.rst) has the
curves, the trim table, the wake conditions and the sequencer's leakage;
doc/verification.rst describes the benches, doc/layout.rst the layout, and
doc/design_notes.rst the failures met on the way.

`make crossings` met every row at the five crossings on commit cd8d655
(doc/verification.rst).
The model's long records (supply ramp, lower edge against temperature, walk
under mismatch) are in the datasheet with the runs that made them.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, analog supply |
| VDDD | supply | supply of the sequencer's standard cells, at the level of VDD |
| IN | analog in | sensed rail, coupled through C1 |
| VREF | analog in | mid-supply reference, from a source of at most 1 kohm |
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
five crossings of the ranges, and `make leakage` sums the sequencer's
leakage from the kit's Liberty.

Python packages come from requirements.txt (numpy, scipy, matplotlib, pytest).
