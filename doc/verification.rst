Verification
============

Every figure comes from a plain ngspice deck in ``benches/``, run by
``signoff run signoff/punlow.toml`` at the four locked corners (tt; ss,
1.62 V, 0 C with high passives; ss, 1.62 V, 70 C with high passives; ff,
1.98 V, 70 C with low passives). The core, the input filter, the bias, the
por cell and the supply monitor are drawn, so every bench simulates their
capacitance-only extraction; the interface cells are the kit's standard
cells at transistor level. Benches feed IN, VREF, EN, CLK and the trim pins
through 1 kohm, load OUT with 5 pF and 1 Mohm to mid-supply, set trim code
01 and drive the enable, preset and boost nets through the kit's standard
cells on their own supply VDDD. gmin is 1e-15 S.

The extraction that the benches simulate is the one ``signoff extract``
writes from ``signoff/core.toml``, which signs off on Magic's own, with
parallel transistors merged by ``punlow/merge_parallel.py`` (Makefile
target ``extracted``). Magic gives each unit of an array a device of its
own, 630 transistors in the core, 400 of them adaptation replicas, and
ngspice spends most of a transient evaluating them. Units with the same
model, gate, bulk, sizes and pair of source and drain nets become one
device with ``m`` and the kit's ``mult`` set to their number, so the
mismatch of a merged group is drawn for its whole area, and the 50
dummies whose four terminals sit on one net are dropped. The core falls
to 85 transistors and every wiring capacitance is kept. A 20 ms record of
the ``thd`` deck at tt, run by hand on the extraction with and without the
merge, gave the same OUT within 0.1 uV in 14 s instead of 72 s, and the
``ac`` bench at tt gave the same figures to the printed digits as the CI run
of ee7d13a, which had no merge.

``signoff run signoff/core.toml`` checks the drawn core, bias, por cell,
input filter and supply monitor
with the kit's KLayout deck and Magic's full rules, runs LVS against their
schematic netlists, and simulates the core alone in bench ``core_ac``: the extracted
bias feeds it, OUT and OUTF are joined and loaded as in the product, and
every input comes through 1 kohm.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Method
   * - ac
     - gain_1k_db, upper_edge_hz, lower_edge_hz, lower_edge_code00_hz,
       lower_edge_code10_hz, lower_edge_code11_hz, out_minus_vref_mv and
       out_minus_vref_code00_mv to _code11_mv, out_minus_fg_mv,
       fg_leakage_fa
     - operating point, then ac from 0.5 Hz to 10 MHz at code 01 (edges by
       ``python3 -m punlow.measure ac``) and again at codes 00, 10 and 11,
       whose lower edges are measured 3 dB below the 1 kHz gain, each
       after its own operating point; the net leakage into FG is
       2 pi C2 f_L (FG - OUT) at code 00, with C2 at its nominal 0.42 pF,
       an estimate within C2's spread
   * - stability
     - phase_margin_deg, gain_crossover_hz, preset_phase_margin_deg,
       preset_crossover_hz
     - loop broken between OUT (the output stage) and OUTF (the feedback
       side) of the core, double injection (T = (Tv Ti - 1) / (Tv + Ti + 2)),
       measured by ``benches/loop_margin.inc``, which resets its measures
       for each loop and stops the run when no 0 dB crossing is found
   * - noise
     - input_noise_uvrms
     - ``.noise`` from 100 Hz to 10 kHz, input-referred total
   * - offset
     - offset_mv
     - operating point, one mismatch sample a run, 30 samples
   * - quiescent, powerdown
     - idd_ua, idd_na
     - 400 us transient, mean of the last 100 us
   * - startup
     - bias_start_us
     - bias alone, each output on a copy of its next stage
   * - thd
     - thd_pct, out_mean_minus_vref_mv, walk_drift_mv
     - 1 kHz at VDD - 0.3 V peak to peak out for 300 ms, more than three
       time constants of the walk of OUT's mean; THD over the last 10
       cycles by ``punlow.measure thd``, OUT's mean over the last 10 ms and
       its drift over the last 90 ms. Rows ``pair_walk`` and
       ``pair_walk_thd`` run it on 8 mismatch samples at tt
   * - ripple
     - ripple_walk_mv
     - 600 cycles of 10 kHz at 0.66 V amplitude out at tt, mean of the last
       5 ms
   * - wake
     - wake_us, release_error_mv, ready_error_mv, late_error_mv,
       held_error_mv, release_step_mv, out_peak_before_release_v,
       wake_peak_mv, and the same with ``_code00`` before the unit;
       iabp_gap_mv, fg_enable_error_mv, enable_us
     - sequencer in d_cosim from EN rising just after a clock edge, at code
       01 (15.5 ms record) and code 00 (30.5 ms), OUT against its settled
       value (the mean of the last 1 ms) and OUT's highest value above VREF
       from EN to READY, by ``punlow.measure wake``; the release step is
       OUT's mean from 5 to 10 us after the release minus OUT 1 us before
       it; VDD minus IABP while out_en is low and FG - VREF in the
       microsecond after it, by ``punlow.measure enable``
   * - switching_ripple
     - switching_ripple_mv, switching_drift_mv, switching_record_ms and the
       same at code 00
     - 20 mV peak of 200 kHz on IN in series with a 1 kHz tone of 2 mV: the
       record runs in 2 ms windows (from 9 ms at code 01 and 15 ms at code
       00, up to 31 and 51 ms) until OUT's mean over a window differs from
       the previous one by less than 0.1 mV, and OUT's last window mean
       against its operating point without ripple is the figure; a record
       that does not settle prints ``switching_ripple_unsettled_mv`` and its
       row fails. ``make switching-sweep`` runs it from 30 kHz to 2 MHz at
       tt and ff_hot (design notes)
   * - wake_ripple
     - ripple_10k_error_mv, ripple_1k_error_mv
     - as wake, with 2 mV peak of ripple on IN peaking at release: OUT's
       mean over the ripple period at READY against its settled mean, by
       ``punlow.measure ripple``, at 10 kHz (row) and 1 kHz (printed)
   * - power_up
     - ready_error_mv, wake_us, por_release_ms, en_after_release_ms and the
       wake figures, also with ``_en`` before the unit
     - EN tied to VDD through 1 kohm, VDD and VDDD ramped from 0 V to the
       corner's supply in 10 ms, VREF and IN at half of VDD, sequencer in
       d_cosim with POR from the por cell: OUT at READY against its
       settled value (the mean of the last 1 ms of a 30 ms record) by
       ``punlow.measure wake`` from the start of the ramp, and the same
       from EN's rise (``--en``); tolerances of the por bench and gear
       integration. Row ``power_up_wake`` runs it at tt with EN low until
       13.25 ms, 5.0 ms after the por release
   * - brownout
     - brownout_misses, brownout_early_ready, brownout_worst_delay_us,
       brownout_trip_v, brownout_return_v
     - whole circuit on one rail (VDDD follows VDD), EN tied high, CLK
       running: a 1 ms power-up, the count and a wake, then falls of 10
       us, 100 us, 1 ms and 10 ms to 1.0 V and to 1.3 V, each held 1 ms,
       back in 1 ms and followed by 5.5 ms for the count and a wake. The
       static trips come from dc sweeps of the supply of a copy of the bias
       and the monitor in the same deck. A fall is missed when
       READY was low before it, or is not low within 100 us of VDD
       crossing the falling trip; READY high again less than 128 cycles
       after VDD rises through the rising trip also counts
   * - brownout_slow
     - the figures of brownout
     - as brownout, with falls of 50 ms to 1.0 V and to 1.3 V; both decks
       share their measures (``benches/brownout_measure.inc``)
   * - supply_monitor
     - monitor_current_na, monitor_leakage_na, start_good_us,
       falling_trip_v, rising_trip_v, hysteresis_mv, monitor_misses,
       return_misses
     - bias, monitor and the interface buffer alone: current and leakage,
       start after the bias enable, trips on a 400 ms ramp to 1.2 V and
       back, and the twelve falls of 10 us to 500 ms to 1.0 V and to 1.3 V,
       each judged from VDD crossing the falling trip to the buffer's
       output falling through half its supply
   * - sag (``make sag``, outside CI)
     - trip_falling_v, trip_rising_v, sag_delay_us, sag_count_us,
       sag_ready_early, sag_bias_en_steady, sag_por_asserted,
       sag_out_at_ready_mv
     - whole circuit as in brownout, VDD from 1.8 V to 1.0 V over 50 ms and
       back over 50 ms, at tt and ss_cold
   * - por
     - release_v, reassert_v, hysteresis_mv, current_na, glitch_count
     - the por cell alone driving a kit buffer: VDD up over 50 ms and down
       over 500 ms for the thresholds, static current at 1.62 V and 1.98 V,
       ramps of 10 us, 1 ms and 10 ms and a 10 ms power cycle for
       glitches, measured by ``benches/por_measure.inc``
   * - top
     - tone_gain_db
     - power-down, wake by the sequencer, then 20 mV at 1 kHz on IN from
       450 us; gain of the fundamental over 5 cycles by
       ``punlow.measure tone``
   * - cosim_order
     - sequence_errors
     - the sequencer alone in d_cosim behind kit buffers: bias_en on edge
       2, preset released and boost raised on edge 7, boost dropped and
       READY raised on edge 12, and the clear at once when EN falls, also
       during the boost, which checks the wrapper's vector bit order
   * - ron
     - ron_max_kohm
     - closed preset switch swept over the output range; the switch is
       inside the drawn core, so the bench takes its schematic from the
       core netlist, whose DC resistance a capacitance-only extraction
       keeps
   * - model
     - upper_edge_error_pct, whole_upper_edge_error_pct, the model's and the
       transistors' edges, gain and noise, and the fitted parameters
     - command bench ``python3 -m punlow.characterise`` on the extracted
       core, bias and input filter at the corner: the block runs of the
       Model section, the model's parameters fitted from them
       (``parameters.json`` in the run folder), and the model's transfer
       function against the closed loop's ac response of the same operating
       point, with IN straight onto C1 and through the input filter
   * - sequencer
     - failures, reset_unknowns
     - ``make sequencer-bench``: the self-checking testbench and the reset
       test in Icarus
   * - flow
     - setup_slack_ns, hold_slack_ns, route_violations
     - ``flow/run.sh``: the sequencer through the OpenROAD flow on
       sky130hd, timed at the slow and fast Liberty corners with a 5%
       derate on the routed design
   * - core_ac (``signoff/core.toml``)
     - gain_1k_db
     - the drawn core alone, fed by the drawn bias

Benches that probe devices inside the core or instantiate its leaves run on
the core's schematic, from ``tests/cases/design.toml``: ``make headroom``
prints V_DS - V_DSsat of every stacked branch at ss_cold, ``make pair`` the
adaptation pair's two saturation currents over the output range, and
``make quiescent-branch`` the output stage's quiescent current.

Model
-----

The model (``punlow/model.py``) is the C4 written as three nodes, FG, X
(the first stage's output) and OUT: C1 from the input filter and C2 from
OUT onto FG with FG's own capacitance, the pair's conductance across C2,
the first stage's gm1 into X with its output conductance, capacitance and
mirror pole, the Miller branch (Cc in series with RZ) from X to OUT, and
the output stage's gm2 into OUT with its conductance, its pole and the bench load. The pair
follows I+ tanh(v / 2nU_T) above zero and I- tanh(v / 2nU_T) below, with
both saturation currents tabulated against FG - VREF. Noise is the first
stage's input voltage noise (white plus 1/f), the current noise into FG
and the input filter's thermal noise.

The input filter is two RC sections (R1, a shunt capacitance, R2 and a
shunt capacitance at C1's plate). The model writes it as its open-circuit
ratio to IN and its source impedance, with C1 in series with that
impedance onto FG, so the C4's three nodes stay as they are. In the
time-domain records IN passes the same sections, which C1 loads as a
capacitor to ground because the loop holds FG still in the band.

Its parameters come from block runs of the extracted core, bias and input
filter at the same corner. The core and bias runs are all on the closed
loop's operating point, so that the core is biased as in the product:

.. list-table::
   :header-rows: 1

   * - Run
     - Gives
   * - X shorted to AC ground, VREF driven
     - gm1 and the mirror pole
   * - OUT shorted, current into X
     - go1 and X's capacitance, gm2 and its pole
   * - X shorted, current into OUT
     - the Miller branch (from the current into X), go2 and OUT's
       capacitance, C2 against FG's total
   * - X and OUT shorted, current into FG, then IN driven
     - FG's total capacitance and C1
   * - loop open, FG held at VREF and at 10, 30, 100 and 300 mV either
       side, the feedback side swept
     - I+ and I- at every code and offset, the slope factor n, the
       leakage into FG
   * - noise of the current into a shorted X, and into a shorted FG
     - the first stage's input noise, the pair's current noise
   * - FG swept with the loop open
     - OUT's limits
   * - input filter alone, INF driven with IN at AC ground, 1 to 100 kHz
     - R1 + R2 and R1 R2 Ca from -1/Y21, then Cb and R1 Ca from
       (Y22 + Y21)/-Y21, where Ca and Cb are the two shunts

A short is a 1 F capacitor behind a zero-volt source switched in by
``alter``, so the operating point is the same in every run. The model is
compared with the closed loop's ac response on the same operating point
twice. Row ``model_upper_edge`` holds the C4 alone, the model without its
filter against the core and bias with IN straight onto C1. Row
``model_whole_upper_edge`` holds the whole model against the core and bias
fed through the extracted input filter, joined as the top level joins it.
That run also gives the transistors' lower edge, gain and ``.noise``, against
which the model's are printed.

The long records are make targets outside CI, each on parameters from one
``signoff sim`` of bench ``model``: ``make model-ramp`` (ss_cold, code 00),
``make model-temperature`` (tt at seven temperatures from 0 to 70 C,
``tests/cases/model_temperature.toml``) and ``make model-walk`` (8
mismatch samples at tt, then one transistor run of sample 1 started from
the model's walk, through the input filter, on that sample's own header
and netlist). A mismatch
sample of the model's decks draws the same core and bias devices as the
benches', because they are instantiated in the same order: FG - VREF of
sample 1 is -1.69 mV in both the model's amplifier run and bench ``offset``
(``signoff sim`` of each on commit a7a4d22). The input filter follows the
por cell and the supply monitor in the top level but the core and bias in
the model's decks, so its own mismatch need not be the benches'.

Sequencer
---------

``tb/sequencer_tb.sv`` holds a reference model of the sequencer, written
from its behaviour and not from the RTL, and compares every output 1 ns
after every clock edge, every change of EN, por or supply_good and every
change of an output, and checks the clock edge on which each output moves
in every wake. It covers a wake by EN at several phases, EN dropped at
every step of a wake, EN pulses shorter than a clock period, por during a
wake, during power-down and during the power-up count, EN raised 5 ms and
1 ms after the por release, EN rising in the last cycles of the count and
during the supply ramp, EN low and high again and EN dropped during the
count, supply_good low through a wake's first edges, pulsing while the bias
starts, falling after READY, during a wake and during the count, a
supply_good pulse between two edges, and EN and por during a brown-out. It
fails when it makes fewer than 50,000 checks or overruns its time limit.

``tb/sequencer_reset_tb.sv`` powers up six copies side by side: EN high
from time zero with por released after 2 ms, the same with the clock
starting only after the release, EN high with por released 5 ns after a
clock edge, EN low at power-up raised after and before the release, and
EN low with por held low. Every input is x until 1 ns, when por rises and
the clear starts, and every output is sampled from 1.001 ns, 1 ps after
every edge of any port and on a 100 ns grid. Any x or z is counted.

``flow/run.sh`` takes ``rtl/sequencer.sv`` through the kit's OpenROAD flow
(``flow/sequencer/config.mk``, ``constraint.sdc``) on an 80 by 80 um die
with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty and
reads the worst setup and hold slack of each corner from the routed design,
and the detailed router's last violation count. The removal check of the
asynchronous clear by por and EN is waived, because every flop but the
synchroniser's first stage holds its reset value at a release; the
brown-out clear ends on a clock edge and is timed.

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` that ``signoff run`` applies to
a copy of the project, and each must fail its row.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Row that must fail
   * - ``trim_decode``
     - a trim switch of code 11 decoded from TRIM0, schematic and layout
     - ``lower_edge``
   * - ``fg_leak``
     - 1 pA onto FG at the top level
     - ``operating_offset``
   * - ``tail_mirror``
     - half the tail mirror's fingers on VDD, schematic and layout; the
       model's gm1 moves with it (1.87 to 0.98 uS at tt, and the model's
       upper edge from 15.9 to 8.4 kHz, still within 0.3% of the
       transistors', by ``signoff sim`` of bench ``model`` on a patched
       copy)
     - ``upper_edge`` (8.38 kHz at tt on the patched copy)
   * - ``por_count_width``
     - the power-up counter takes the wake counter's three bits, so the
       count after a por release ends after eight cycles
     - ``sequencer_bench``
   * - ``fg_via_missing`` (``signoff/core.toml``)
     - a via missing on FG in the layout
     - LVS

Crossings
---------

``make crossings`` runs the ac, stability, startup, powerdown, thd, wake and
por benches at five crossings of the specification's ranges that the locked
corners leave out (``tests/cases/crossings.toml``), on the drawn core, bias,
por cell, input filter and supply monitor. Its last run, at commit cd8d655
(the two-section input filter, MDN at 1.3 um and the count hold), met all
100 rows; the worst figures were:

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Crossing
   * - Upper -3 dB edge
     - 10.27 kHz
     - ff, 1.98 V, 70 C, passives high
   * - Lower -3 dB edge, code 01
     - 53.9 Hz
     - ss, 1.62 V, 0 C, passives low
   * - Phase margin, gain 10
     - 92.3 deg
     - ss, 1.62 V, 0 C, passives low
   * - Preset phase margin
     - 47.1 deg
     - ss, 1.62 V, 0 C, passives low
   * - Power-down current
     - 5.03 nA
     - ff, 1.98 V, 70 C, passives high
   * - THD
     - 0.18 %
     - ss, 1.98 V, 0 C, passives high
   * - OUT's mean in the THD run
     - -27.6 mV
     - ff, 1.98 V, 70 C, passives high
   * - Bias start-up
     - 42.2 us
     - ss, 1.98 V, 0 C, passives high
   * - Wake-up, codes 01 and 00
     - 365.7 us, OUT within 1.10 mV of its settled value at READY
     - every crossing
   * - OUT's peak from EN to READY
     - 45.9 mV
     - ss, 1.62 V, 0 C, passives low
   * - OUT - VREF at the operating point, every code
     - -0.89 mV
     - ff, 1.98 V, 70 C, passives high
   * - Net leakage into FG
     - 36.1 fA
     - ff, 1.62 V, 70 C, passives low
   * - POR release, hysteresis, current
     - 1.480 V, 137 mV, 1.61 nA
     - ss, 1.98 V, 0 C; ff, 1.62 V, 70 C; ff at 70 C

The release step, which is not a row, is -3.65 mV at ss, 1.98 V, 0 C with
high passives, outside the plan's 2 mV budget, and within 0.8 mV at the
other crossings. The preset switch's gate swing, and with it the charge
that its FG side leaves on FG, grows with VDD, which the dummies sized at
the locked corners (1.62 and 1.98 V at the ends of the process range) do
not follow at the slow process and high supply.
