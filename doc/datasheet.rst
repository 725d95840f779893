Punlow datasheet
================

Punlow is a C4 band-pass amplifier with a gain of 10 (20 dB) from below
100 Hz to above 10 kHz, drawing about 1 uA from a 1.62 to 1.98 V supply at 0
to 70 C. The amplifier core, the input filter, the bias, the power-on clear
and the supply monitor are drawn in Magic, and every figure below comes
from simulation of their capacitance-only extraction, with the kit's
interface cells extracted from the kit's layout, at the four corners of the
locked limits, unless the row says otherwise. Figures marked as the model's come from the Python model,
whose parameters are fitted to block runs of the same extraction. The
source of each table is named above it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDD, VDDD
     - 1.62 to 1.98 V, VDDD at the level of VDD
   * - VDD ramp at power-up with EN tied high
     - from 0 V in at most 10 ms, for READY to follow OUT's settling
   * - Temperature
     - 0 to 70 C
   * - VREF
     - VDD / 2 from a source of at most 1 kohm, loaded by a gate and one
       replica branch of about 1.3 nA, about 70 nA for the five boost cycles
       after a wake. A 10 kohm source fails the wake-up row, because the
       boost current that stops at READY steps VREF and OUT with it.
   * - CLK
     - 32.768 kHz
   * - OUT load
     - 5 pF and 1 Mohm to mid-supply

Electrical characteristics
--------------------------

Source: the CI run of ``signoff run signoff/punlow.toml`` on commit 2223164,
extracted core, bias, por cell, input filter and supply monitor, trim code
01.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Specification
   * - Midband gain at 1 kHz
     - 19.93 dB
     - 19.92 dB
     - 19.93 dB
     - 19.93 dB
     - 19.5 to 20.5 dB
   * - Upper -3 dB edge
     - 13.19 kHz
     - 10.50 kHz
     - 11.00 kHz
     - 17.10 kHz
     - at least 10 kHz
   * - Lower -3 dB edge
     - 40.0 Hz
     - 30.7 Hz
     - 32.5 Hz
     - 54.3 Hz
     - at most 100 Hz
   * - Supply current, no resistive load, supply monitor included
     - 0.973 uA
     -
     -
     -
     - at most 1.2 uA
   * - Power-down current from VDD, por cell and monitor included
     - 0.095 nA
     - 0.006 nA
     - 0.47 nA
     - 5.05 nA
     - at most 20 nA
   * - Wake-up time, codes 01 and 00
     - 365.7 us
     - 365.7 us
     - 365.7 us
     - 365.7 us
     - at most 400 us
   * - OUT's peak above VREF from EN to READY
     - 26.2 mV
     - 36.2 mV
     - 30.8 mV
     - 33.2 mV
     - at most 100 mV (project row)
   * - THD, VDD - 0.3 V peak to peak at 1 kHz
     - 0.14 %
     - 0.17 %
     - 0.14 %
     - 0.17 %
     - at most 1 %
   * - Input noise, 100 Hz to 10 kHz (estimate from .noise)
     - 28.4 uVrms
     - 28.3 uVrms
     - 30.4 uVrms
     - 28.9 uVrms
     - at most 80 uVrms (stretch)
   * - Output offset, mean and 3 sigma, 30 samples
     - -2.99 to 1.82 mV
     -
     -
     -
     - within 20 mV (stretch)
   * - Tone gain of the whole circuit after wake
     - 19.90 dB
     - 19.88 dB
     - 19.89 dB
     - 19.89 dB
     - 19.5 to 20.5 dB
   * - Phase margin, gain 10 / preset closed
     - 94.0 / 60.3 deg
     - 94.1 / 58.3 deg
     - 94.7 / 60.5 deg
     - 93.7 / 58.8 deg
     - at least 45 deg
   * - Bias start-up
     - 29.8 us
     - 26.3 us
     - 20.3 us
     - 27.0 us
     - at most 60 us
   * - OUT - VREF at the operating point
     - -0.52 mV
     - -0.56 mV
     - -0.92 mV
     - -0.56 mV
     - within 5 mV (project row)
   * - EN tied high, VDD from 0 V in 10 ms: OUT at READY minus settled
     - +0.28 mV
     - +0.32 mV
     - +0.63 mV
     - +0.49 mV
     - within 5 mV (project row)
   * - Model's upper edge against the transistors', C4 alone with IN on C1
     - 0.27 %
     - 0.30 %
     - 0.42 %
     - 0.46 %
     - at most 15 %
   * - The same with the input filter ahead of C1 (project row)
     - 1.26 %
     - 1.09 %
     - 1.19 %
     - 1.52 %
     - at most 15 %

The two model rows come from ``signoff sim`` of bench ``model`` on commit
a7a4d22, whose circuits are those of the CI run above.

The stretch rows (noise and offset) gate nothing. The noise is an estimate
from ``.noise``, which ngspice cannot run on a clocked circuit, so it is
taken with the sequencer's outputs held.

Wake sequence
-------------

EN is synchronised to CLK by two flops. The sequencer then raises bias_en,
enables the output stage two cycles later, holds the preset switch closed
for five cycles from bias_en, raises the replica current for five more
cycles (boost, at its full level for the first three and at 0.4 of it for
the last two) and raises READY on the edge that ends the boost. EN low or
POR high clears every output at once; supply_good low (brown-out, below)
clears every output but bias_en.

Count rule: the sequencer counts 128 cycles of CLK (3.9 ms) from every por
release and from the end of every brown-out. With EN low the count runs
whatever the supply does. With EN high it is held until supply_good has
been sampled high once since the clear, so after a sag deep enough to
assert POR the count starts when the supply is back above the monitor's
rising trip, not at the por release. A wake that
starts after the count takes the times of the table below, however long
after the power-up it comes. A wake that starts during the count holds the
preset until the count has finished and the wake's own edges up to the
release (edge 7) have run, and ends within 400 us of the count's end. The
preset is released only when supply_good has been sampled high on the two
edges before the release. Row ``power_up_wake`` (bench ``power_up`` at
tt, extracted): powered up with EN low and EN raised 5 ms after the por
release, READY rises 339.8 us after EN (CI run of 2223164, extracted). In bench ``power_up`` (EN tied
high, POR released 8.25 ms into a 10 ms VDD ramp at tt) READY rises at
12.46 ms with OUT 0.28 mV from its settled value (CI run of 2223164, extracted).

.. list-table::
   :header-rows: 1

   * - Event
     - Clock edge after EN
     - Bench (EN just after an edge)
     - Worst case
   * - bias_en high
     - 2
     - 61 us
     - 92 us
   * - output stage enabled, OUT released
     - 4
     - 122 us
     - 153 us
   * - preset open, boost on
     - 7
     - 213 us
     - 244 us
   * - boost off, READY high
     - 12
     - 366 us
     - 397 us

Power-on clear
--------------

A power-on clear cell (por) on VDD holds the sequencer cleared while VDD is
below its release threshold, so READY stays low when EN is tied high during
a VDD ramp. After a release by por the sequencer counts 128 cycles
(3.9 ms), which covers the tail of any VDD ramp from 0 V of up to 10 ms, the
longest ramp for which READY is specified; a wake during the count ends
within 400 us of its end, and a wake after it takes the normal time. Source: bench ``por`` on the
extracted cell.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit (project rows)
   * - Release, VDD rising over 50 ms
     - 1.400 V
     - 1.462 V
     - 1.478 V
     - 1.0 to 1.55 V
   * - Asserted again, VDD falling over 500 ms
     - 1.253 V
     - 1.090 V
     - 1.340 V
     -
   * - Hysteresis
     - 147 mV
     - 373 mV
     - 138 mV
     - at least 50 mV
   * - Supply current released, worst of 1.62 and 1.98 V
     - 0.067 nA
     - 0.008 nA
     - 1.615 nA
     - at most 2 nA
   * - Glitches of POR above 0.9 V, ramps of 10 us to 10 ms
     - 0
     - 0
     - 0
     - none

The cell's current is part of the power-down and quiescent rows. POR is
asserted again on a slow fall only at 1.09 V (ss_cold) to 1.34 V (ff_hot),
and misses most fast falls, so the cell keeps only the power-on function;
falls while EN is high are caught by the supply monitor (below). A power
cycle must hold VDD at 0 V for at least 10 ms for POR to be asserted again
at ss_cold (checked by the bench). POR is judged from 0.9 V of supply up,
because it lags a 10 us ramp below that.

Brown-out
---------

While bias_en is high, a supply monitor fed from the bias compares VDD
with a threshold of device thresholds and drives supply_good, which a bias
current pulls high, so a stopped bias reads as a low supply. READY at the
pin is the sequencer's READY gated by supply_good, so it falls as soon as
supply_good does; the sequencer clears the wake (preset closed, output
disabled) on the next CLK edge that samples supply_good low, leaves
bias_en with EN, and after supply_good returns runs the 128-cycle count
and a wake. A dip shorter than one CLK period that no edge samples takes
READY low for its length and does not rerun the wake. In power-down
READY is low anyway and the monitor draws only leakage.

Supply monitor, bench ``supply_monitor`` on the extracted bias, monitor and
buffer (CI run of commit 623cf24); the delay runs from VDD crossing the
falling trip of a 400 ms ramp to the buffer's output falling through half
its supply, and a negative delay means supply_good fell first:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Supply current with its feed from the bias
     - 6.88 nA
     - 5.36 nA
     - 7.28 nA
     - 9.75 nA
   * - Leakage in power-down
     - 1.2 pA
     - 0.3 pA
     - 9.6 pA
     - 30.5 pA
   * - supply_good high after the bias enable
     - 17.1 us
     - 77.6 us
     - 37.3 us
     - 75.9 us
   * - Falling / rising trip
     - 1.426 / 1.439 V
     - 1.479 / 1.492 V
     - 1.407 / 1.426 V
     - 1.358 / 1.380 V
   * - Delay, falls of 10 us to 1 ms, worst
     - 35.9 us
     - 76.3 us
     - 52.6 us
     - 46.7 us
   * - Delay, falls of 10 ms, worst
     - 40.8 us
     - 53.7 us
     - 62.2 us
     - 58.9 us
   * - Delay, falls of 50 ms, worst
     - 36.3 us
     - 43.6 us
     - 87.3 us
     - 76.3 us
   * - Falls over 90 us, of 12
     - 0
     - 0
     - 0
     - 0

The monitor compares VDD with its threshold in a pfet comparator and hands
the decision to an nfet pair referenced to VDD, so a slow fall needs only a
few tens of millivolts at the comparator node, and a fast-fall detector,
a node held at VDD's last value on a gate capacitor, pulls supply_good low
when VDD drops a threshold below it. On falls of 10 and 100 us the
detector can take supply_good low before VDD crosses the trip (up to 64 us
at ff_hot). Its 6.88 nA at tt is part of the quiescent row, against 5 nA in
the plan's budget; the por cell adds 0.07 nA.

Whole circuit, bench ``brownout`` (row ``por_brownout``, falls of 10 us to
10 ms, CI run of commit 623cf24): READY is low within 83.8 us of VDD
crossing the trip at every corner. Bench ``brownout_slow`` (row
``por_brownout_slow``, falls of 50 ms): within 74.6 us at tt, ss_cold and
ff_hot, but 100.4 and 116.1 us at ss_hot, so a slow fall at ss_hot can
leave READY high for up to about 116 us after VDD has crossed the trip, a
few millivolts below it (listed). Falls of 500 ms are judged on the
monitor's bench alone. After every fall READY stays low until the count
after the return and a wake have run.

Conditions of the wake window
-----------------------------

The junctions on FG balance, so the net leakage into FG stays within 37 fA
at every corner and OUT's settled value lies within 1.9 mV of the value that
the preset holds at codes 01 and 00 (``wake`` bench, CI run of 2223164 on the
extraction); the wake takes 365.7 us at the four locked corners at both
codes, and OUT is within 1.0 mV of its settled value at READY.

While the bias starts the preset holds OUT and FG at VREF and the output
stage waits at its quiescent bias with MP's supply switched off. When the
stage is enabled, OUT stays within 39 mV of VREF, and its highest value from
EN to READY is 26.2 to 36.2 mV above VREF at the four locked corners (row
``wake_peak``, CI run of 2223164 on the extraction). READY is low and the preset is
closed throughout. The release moves OUT by -1.94 to +0.27 mV (mean 5 to
10 us after the release, CI run of 2223164) at the locked corners and by -3.65 mV at
ss, 1.98 V, 0 C (``make crossings``).

At release FG keeps C1 times IN's instantaneous ripple, and the boost cycles
remove most of that before READY. With 2 mV peak of 10 kHz ripple on IN,
peaking at release, OUT's mean over a ripple period at READY lies within 5
mV of its settled mean at every locked corner: +0.43, +2.74, +3.89 and +4.92
mV at tt, ss_cold, ss_hot and ff_hot (row ``wake_ripple``, CI run of 2223164 on the
extraction). With 2 mV of 1 kHz ripple it is +14.7 to +15.5 mV off
(row ``wake_ripple_1k``, listed as a miss), because a boost of five cycles
cannot average a 1 ms period. Scaled linearly from that run, the window
holds at 1 kHz for ripple below about 0.65 mV peak in the
phase that the bench tests. A sweep of phase and frequency was run on the
schematic of an earlier revision (before the replica cascodes): at any
phase the window held up to about 0.9 mV peak at 10 kHz, and from 1 to 10
kHz up to about 0.4 mV peak. That sweep has not been repeated on the
present design.

Trim
----

TRIM[1:0] sets the replica current of the adaptation pair to 1, 2, 4 or 8
units for codes 00, 01, 10 and 11, so the lower edge doubles per code.
Source: bench ``ac`` of the same run, extracted.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ff_hot
   * - 00
     - 20.2 Hz
     - 15.5 Hz
     - 27.9 Hz
   * - 01
     - 40.0 Hz
     - 30.7 Hz
     - 54.7 Hz
   * - 10
     - 78.6 Hz
     - 60.4 Hz
     - 106.5 Hz
   * - 11
     - 150.4 Hz
     - 116.2 Hz
     - 200.7 Hz

Input slope
-----------

The adaptation pair passes a bounded current into FG, so OUT clips when IN
moves faster than the pair can follow. Into FG the bound is I+ and barely
depends on FG, so a falling IN is tracked up to I+ / C1. Out of FG the
bound I- grows about 15 times per 100 mV that FG rises above VREF, so a
rising IN that outruns the pair lifts FG and is then tracked with OUT
clipped. The model's records below are from ``make model-ramp`` on commit
a7a4d22, the model with parameters from block runs of the extracted core,
bias and input filter at ss_cold and code 00, the slowest case.

.. list-table::
   :header-rows: 1

   * - Record on IN, ss_cold, code 00
     - OUT clipped (more than 0.15 V beyond a rail's reach)
   * - Largest slope tracked, I+ / C1
     - 0.49 V/s
   * - Ramp from 0 to 1.2 V in 1 s
     - from 92 ms (IN at 110 mV) until 1.08 s, 80 ms after the ramp ends
   * - Droop step of 20 mV, then of 50 mV
     - never
   * - Droop step of 100 mV
     - 68 ms
   * - Droop step of 200 mV
     - 270 ms

A droop step larger than about 65 mV drives OUT beyond its range, and OUT
stays clipped until the pair has moved the step's charge, C1 times the
excess, at I+. At tt and code 01 the pair's current is 2.5 times larger
and the clipped times are shorter in that ratio.

Large signals
-------------

OUT's mean at full swing moves away from VREF as the pair rectifies the
tone (``thd`` bench, 300 ms, without mismatch, CI run of 2223164): -19.1 mV at tt,
-15.1 mV at ss_cold, -22.6 mV at ss_hot and -22.7 mV at ff_hot. Under a 10
kHz ripple that swings OUT 0.66 V either side of VREF (``ripple`` bench, CI
run of 2223164), OUT's mean moves -29.6 mV at tt, +67.8 mV at ss_cold, -58.0 mV at
ss_hot and -149.7 mV at ff_hot, which misses the project's 60 mV row at
ss_cold and ff_hot.

Under mismatch the walk at full swing is set by the ratio of the pair's two
saturation currents. On the revision before the input filter's second
section and the merged extraction, the model (``make model-walk``, 0.6 s of
the 1 kHz tone at tt, the mean of the last 100 ms) and the transistors
(``make pair-walk``, 300 ms records, the mean of the last 10 ms, extracted)
agreed sample by sample:

.. list-table::
   :header-rows: 1

   * - Sample
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - Model (mV)
     - +111
     - +225
     - -211
     - +186
     - +157
     - -137
     - -164
     - +103
   * - Transistors (mV)
     - +91
     - +209
     - -217
     - +165
     - +133
     - -141
     - -168
     - +81

The model gives a sigma of 175 mV (mean and three sigma -491 to +558 mV),
the transistors 167 mV. The transistor records were still drifting by 4 to
11 mV over their last 90 ms. One transistor run of sample 1 started at the
model's walk of +111 mV moved to +101 mV over 100 ms, towards the
transistors' own +91 mV, so the model overstates this sample's walk by
about 15 mV. Four of the eight samples clipped at full swing, with THD up
to 4.7% (``make pair-walk``).

On the present design ``make pair-walk`` gives walks of -184 to +168 mV
over the same eight seeds (sigma 111 mV, mean and three sigma -371 to +295
mV) and THD up to 2.35%, over 1% in three samples. The merged extraction
draws one mismatch for each group of parallel units, so each seed's sample
differs from the one above. ``make model-walk`` on commit a7a4d22 gives
walks of -181 to +193 mV (sigma 118 mV, mean and three sigma -381 to +327
mV), and one transistor run of sample 1 started at the model's walk of
+48.6 mV moved to +40.7 mV over 100 ms. The per-sample walks of that
``make pair-walk`` run are not recorded, so the two are compared by their
spread alone.

Lower edge against temperature
------------------------------

Because the pair's current is a mirror of the beta multiplier's PTAT
current, the lower edge follows 1/(R C2) and moves little with
temperature. Source: ``make model-temperature`` on commit a7a4d22, the
model with parameters from block runs of the extracted core, bias and input
filter at tt and 1.8 V at each temperature, against the transistors' closed
loop through the input filter at code 01 on the same operating point.

.. list-table::
   :header-rows: 1

   * - Temperature
     - 00
     - 01
     - 10
     - 11
     - 01, transistors
   * - 0 C
     - 19.5 Hz
     - 38.5 Hz
     - 75.2 Hz
     - 142.9 Hz
     - 39.3 Hz
   * - 35 C
     - 20.2 Hz
     - 39.9 Hz
     - 78.2 Hz
     - 149.5 Hz
     - 40.2 Hz
   * - 70 C
     - 21.0 Hz
     - 41.2 Hz
     - 80.7 Hz
     - 154.4 Hz
     - 41.2 Hz

From 0 to 70 C every code moves by 7 to 8%, and the model stays within 2%
of the transistors.

Sequencer leakage
-----------------

The sequencer and the 14 interface cells sit on VDDD. Their leakage,
summed from the kit's Liberty by ``make leakage`` over the 87 cells that
Yosys maps the sequencer to and the 14 interface cells (eight buf_1, five
inv_1 and one and2_1), is 0.46 nW at tt, 25 C, 1.80 V and 1,376 nW at ff,
100 C, 1.95 V. The kit has no Liberty at
70 C, so the second figure bounds the ff_hot corner from above.

The sequencer's routed layout (``make flow``, OpenROAD on sky130hd, 80 by
80 um die, 559 um2 of cells) has 24,411 ns of setup slack and 0.11 ns of
hold slack, the worst of the slow and fast Liberty corners with a 5%
derate, and no detailed-route violation.

Model
-----

The Python model (``punlow/model.py``) takes its parameters from block
runs of the extracted core, bias and input filter at each corner (bench
``model``). Its C4 alone is compared with the core and bias joined with IN
straight onto C1, and the whole model, with the filter's two RC sections
ahead of C1, with the core and bias fed through the extracted filter as the
top level joins them. Source: ``signoff sim`` of bench ``model`` on commit
a7a4d22.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - gm1 / gm2
     - 1.87 / 24.0 uS
     - 1.63 / 19.3 uS
     - 1.76 / 20.6 uS
     - 2.20 / 30.7 uS
   * - go1 / go2
     - 9.5 / 314 nS
     - 8.4 / 246 nS
     - 8.6 / 273 nS
     - 16.2 / 416 nS
   * - Cc, C1, C2, FG to ground
     - 1.47, 4.34, 0.44, 0.62 pF
     - 1.64, 4.90, 0.49, 0.60 pF
     - 1.64, 4.90, 0.49, 0.63 pF
     - 1.31, 3.82, 0.38, 0.66 pF
   * - Input filter R1, first shunt, R2, second shunt
     - 130 kohm, 11.9 pF, 170 kohm, 5.10 pF
     - 142 kohm, 13.3 pF, 185 kohm, 5.71 pF
     - 147 kohm, 13.3 pF, 192 kohm, 5.71 pF
     - 118 kohm, 10.6 pF, 154 kohm, 4.52 pF
   * - Pair I+ / I-, code 01
     - 5.94 / 5.93 pA
     - 4.78 / 4.75 pA
     - 6.05 / 6.03 pA
     - 7.91 / 7.90 pA
   * - Leakage into FG with OUT at FG
     - 2.0 fA
     - 1.6 fA
     - 33.0 fA
     - 33.4 fA
   * - Upper edge, C4 alone, model / transistors
     - 15.87 / 15.82 kHz
     - 12.50 / 12.47 kHz
     - 13.42 / 13.37 kHz
     - 20.80 / 20.71 kHz
   * - Upper edge, input filter included, model / transistors
     - 13.36 / 13.19 kHz
     - 10.61 / 10.50 kHz
     - 11.14 / 11.00 kHz
     - 17.36 / 17.10 kHz
   * - Lower edge, input filter included, model / transistors
     - 39.6 / 40.0 Hz
     - 30.0 / 30.7 Hz
     - 32.5 / 32.5 Hz
     - 54.4 / 54.3 Hz
   * - Input noise, input filter included, model / transistors
     - 29.7 / 28.4 uVrms
     - 29.1 / 28.3 uVrms
     - 31.3 / 30.4 uVrms
     - 31.1 / 28.9 uVrms

With the filter the model's upper edge lies 1.1 to 1.5% above the
transistors'. The C4 alone accounts for 0.3 to 0.5% of that, and the
core's input wiring, which the model leaves out, for about 0.5% at tt
(design notes).

Curves
------

.. figure:: ac_response.png

   Gain from IN to OUT at the three corners of an earlier revision (before
   the fourth corner, ss_hot) and every trim code, bench ``ac``, extracted;
   the plot has not been redrawn.

.. figure:: wake.png

   Wake from power-down at code 01, bench ``wake`` in the CI run of
   b7eb822, extracted cells with the sequencer's RTL co-simulated, at the
   four locked corners; the sequencer's outputs at tt. OUT stays low until
   bias_en, then the preset holds it at VREF; its highest value above VREF
   follows the output stage's enable (Conditions of the wake window).

.. figure:: thd_spectrum.png

   Harmonics of OUT at VDD - 0.3 V peak to peak, bench ``thd``, extracted.

.. figure:: lower_edge_temperature.png

   Lower edge against temperature at every code, from the model
   (``make model-temperature``), with the transistors at code 01.

The plots are written by ``doc/plot_curves.py`` from the last ``signoff
run`` and the last ``make model-temperature``. The layout is shown in
``doc/layout.rst``.
