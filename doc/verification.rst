Verification
============

Every figure comes from a plain ngspice deck in ``benches/``, run by
``signoff run signoff/punlow.toml`` at the three locked corners (tt; ss,
1.62 V, 0 C with high passives; ff, 1.98 V, 70 C with low passives). Benches
feed IN, VREF, EN, CLK and the trim pins through 1 kohm, load OUT with 5 pF
and 1 Mohm to mid-supply, set trim code 01 and drive the enable and preset
nets through the kit's standard cells on their own supply VDDD. gmin is
1e-15 S. All figures below are from the schematic netlists.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Method
   * - ac
     - gain_1k_db, upper_edge_hz, lower_edge_hz, out_minus_vref_mv,
       pair_current_pa
     - operating point, then ac from 0.5 Hz to 10 MHz; edges by
       ``python3 -m punlow.measure ac``
   * - stability
     - phase_margin_deg, preset_phase_margin_deg
     - loop broken between the output stage and the feedback network,
       double injection (T = (Tv Ti - 1) / (Tv + Ti + 2))
   * - noise
     - input_noise_uvrms
     - ``.noise`` from 100 Hz to 10 kHz, input-referred total
   * - offset
     - offset_mv
     - operating point, one mismatch sample a run, 30 samples
   * - quiescent, powerdown
     - idd_ua, output_branch_na, idd_na
     - 400 us transient, mean of the last 100 us
   * - startup
     - bias_start_us
     - bias alone, each output on a copy of its next stage
   * - thd
     - thd_pct, out_mean_minus_vref_mv
     - 30 cycles of 1 kHz at VDD - 0.3 V peak to peak out, THD over the last
       10 cycles by ``punlow.measure thd``
   * - ripple
     - ripple_walk_mv
     - 200 cycles of 10 kHz, 0.66 V amplitude at OUT, mean of the last 5 ms
   * - wake
     - wake_us, release_error_mv, ready_error_mv, late_error_mv
     - sequencer in d_cosim from EN rising just after a clock edge, OUT
       against the value held by the preset loop, by ``punlow.measure wake``
   * - top
     - tone_gain_db
     - power-down, wake by the sequencer, then 20 mV at 1 kHz on IN from
       400 us; gain of the fundamental over 5 cycles by ``punlow.measure tone``
   * - cosim_order
     - sequence_errors
     - the sequencer alone in d_cosim behind kit buffers: edges 2, 7 and 8
       after EN, and the clear at once when EN falls, which also checks the
       wrapper's vector bit order
   * - ron
     - ron_max_kohm
     - closed preset switch swept over the output range
   * - pair, headroom
     - saturation currents of the adaptation pair, V_DS - V_DSsat of each
       stacked branch
     - printed only, no row; ``make headroom`` runs the latter at ss_cold

Crossings
---------

``make crossings`` runs the ac, stability, startup, powerdown, thd and wake
benches at six crossings of the specification's ranges that the locked
corners leave out (``tests/cases/crossings.toml``). No row was missed. The
worst figures of that run were:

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
