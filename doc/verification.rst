Verification
============

Every figure comes from a plain ngspice deck in ``benches/``, run by
``signoff run signoff/punlow.toml`` at the three locked corners (tt; ss,
1.62 V, 0 C with high passives; ff, 1.98 V, 70 C with low passives). The
core and the bias are drawn, so every bench simulates their
capacitance-only extraction; the interface cells are the kit's standard
cells at transistor level. Benches feed IN, VREF, EN, CLK and the trim pins
through 1 kohm, load OUT with 5 pF and 1 Mohm to mid-supply, set trim code
01 and drive the enable, preset and boost nets through the kit's standard
cells on their own supply VDDD. gmin is 1e-15 S.

``signoff run signoff/core.toml`` checks the drawn core and bias with the
kit's KLayout deck and Magic's full rules, runs LVS against their schematic
netlists, and simulates the core alone in bench ``core_ac``: the extracted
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
       lower_edge_code10_hz, lower_edge_code11_hz, out_minus_vref_mv,
       out_minus_fg_mv
     - operating point, then ac from 0.5 Hz to 10 MHz at code 01 (edges by
       ``python3 -m punlow.measure ac``) and again at codes 00, 10 and 11,
       whose lower edges are measured 3 dB below the 1 kHz gain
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
       held_error_mv, out_peak_before_release_v
     - sequencer in d_cosim from EN rising just after a clock edge, 15.5 ms
       record, OUT against its settled value (the mean of the last 1 ms) by
       ``punlow.measure wake``
   * - wake_ripple
     - ripple_10k_error_mv, ripple_1k_error_mv
     - as wake, with 2 mV peak of ripple on IN peaking at release: OUT's
       mean over the ripple period at READY against its settled mean, by
       ``punlow.measure ripple``, at 10 kHz (row) and 1 kHz (printed)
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
   * - core_ac (``signoff/core.toml``)
     - gain_1k_db
     - the drawn core alone, fed by the drawn bias

Benches that probe devices inside the core or instantiate its leaves run on
the core's schematic, from ``tests/cases/design.toml``: ``make headroom``
prints V_DS - V_DSsat of every stacked branch at ss_cold, ``make pair`` the
adaptation pair's two saturation currents over the output range, and
``make quiescent-branch`` the output stage's quiescent current.

Crossings
---------

``make crossings`` runs the ac, stability, startup, powerdown, thd and wake
benches at six crossings of the specification's ranges that the locked
corners leave out (``tests/cases/crossings.toml``). The figures below come
from a run of the first complete circuit on the schematic, before the offset
fix, the boost cycles and the layout, when no row was missed. The crossings
have not been run on the present, drawn design. The worst figures of that
run were:

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Crossing
   * - Upper -3 dB edge
     - 13.9 kHz
     - ff, 1.98 V, 70 C, passives high
   * - Lower -3 dB edge
     - 61.8 Hz
     - ff, 1.98 V, 0 C
   * - Preset phase margin
     - 60.0 deg
     - ss, 1.62 V, 0 C, passives low
   * - Power-down current
     - 4.07 nA
     - ff, 1.98 V, 70 C, passives high
   * - THD
     - 0.23 %
     - ss, 1.98 V, 0 C
   * - OUT's mean in the THD run
     - -18.6 mV
     - ff, 1.98 V, 0 C
   * - Bias start-up
     - 16.7 us
     - ff, 1.98 V, 70 C, passives high
   * - Wake-up
     - 243.7 us
     - every crossing
