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
holds a preset switch across C2 for five cycles and then raises READY.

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

Every figure below is from `signoff run signoff/punlow.toml` on the
schematic netlists (leaf cells from xschem with junction areas and estimated
wire loads). Nothing is drawn or extracted yet, so no figure is from an
extracted layout, and the specification's binding rows are not signed off.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Midband gain at 1 kHz | 19.5 to 20.5 dB | 19.91 | 19.90 | 19.91 | schematic, bench ac |
| Upper -3 dB edge | at least 10 kHz | 18.0 kHz | 14.3 kHz | 23.7 kHz | schematic, bench ac |
| Lower -3 dB edge, code 01 | at most 100 Hz | 45.9 Hz | 34.3 Hz | 63.8 Hz | schematic, bench ac |
| Quiescent supply current | at most 1.2 uA | 0.995 uA | | | schematic, bench quiescent |
| Power-down current, EN low | at most 20 nA | 0.04 nA | 0.001 nA | 4.07 nA | schematic, bench powerdown |
| Wake-up time | at most 400 us | 243.7 us | 243.7 us | 243.7 us | schematic, bench wake |
| THD, VDD - 0.3 V pp at 1 kHz | at most 1% | 0.20% | 0.22% | 0.23% | schematic, bench thd |
| Input noise, 100 Hz to 10 kHz (stretch) | at most 80 uVrms | 55.0 | 55.4 | 54.6 | schematic, bench noise |
| Output offset, 3 sigma of 30 samples (stretch) | within 20 mV | -16.1 to 13.9 mV | | | schematic, bench offset |
| Whole circuit, tone gain after wake | 19.5 to 20.5 dB | 19.88 | 19.87 | 19.89 | schematic, bench top |
| Phase margin, gain 10 | at least 45 deg | 89.8 | 90.0 | 89.7 | schematic, bench stability |
| Phase margin, preset closed | at least 45 deg | 70.5 | 66.8 | 70.4 | schematic, bench stability |
| Bias start-up | at most 60 us | 14.9 us | 15.7 us | 13.3 us | schematic, bench startup |
| Preset switch R_on, largest (project row) | at most 80 kohm | 11.2 | 35.6 | 7.1 | schematic, bench ron |
| OUT - VREF at the operating point (project row) | within 5 mV | -0.56 | -0.37 | 1.99 | schematic, bench ac |
| Sequencer in d_cosim, edges and bit order (project row) | 0 errors | 0 | | | RTL in d_cosim, bench cosim_order |
| OUT's mean under a 10 kHz, 0.66 V ripple (project row) | within 60 mV | -45 | +32 | **-126, not met** | schematic, bench ripple |

The datasheet (doc/datasheet.rst) has the curves, the sequencer's leakage and
the conditions; doc/verification.rst describes the benches and the corner
crossings.

The model row, the sequencer's testbench, reset test and flow rows, the por
cell, the model and the layout are not built yet. They stand in
`signoff/pending`, with the figures that are still open.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, analog supply |
| VDDD | supply | supply of the sequencer's standard cells, at the level of VDD |
| IN | analog in | sensed rail, coupled through C1 |
| VREF | analog in | mid-supply reference |
| OUT | analog out | class-AB output, pulled low while EN is low |
| READY | digital out | high once OUT has settled after wake |
| TRIM0, TRIM1 | digital in | low-corner trim, code 01 nominal, f_L about doubles per code |
| EN, CLK | digital in | to the sequencer; EN low powers down and clears it at once |

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | xschem leaf cells: bias, input_pair, output_stage, adaptation_pair, preset_switch, cap_array |
| spice/ | hand-written levels above them (core, punlow) and the sequencer's co-simulation subcircuit |
| rtl/ | the wake sequencer and its wrapper for d_cosim |
| benches/ | ngspice decks, one per figure of the specification |
| punlow/ | measurement code used by the benches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, test inputs and planted faults |
| doc/ | design review and design notes |

## Use

`signoff` is a tool the project needs: it runs the benches at every corner of
the locked limits and judges each figure. Only a run whose last line is
SIGNOFF PASS is signed off. The SKY130 kit must be under `PDK_ROOT`, with
ngspice, xschem and Verilator on the path.

The whole circuit at the typical corner, from power-down through wake to a
1 kHz tone:

    make top

The tests (measurement code, then `signoff run` on every configuration in
signoff/):

    make test

Other targets: `make headroom` prints V_DS - V_DSsat of every stacked branch
at ss_cold, `make ron` the preset switch's on-resistance, `make crossings`
runs the block benches at six crossings of the ranges, and `make leakage`
sums the sequencer's leakage from the kit's Liberty.

Python packages come from requirements.txt (numpy, scipy, matplotlib, pytest).
