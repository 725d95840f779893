Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below is a failing case, worked by
hand, with the fix that the design carries and the test or run that covers it.
Findings R12 to R16 come from a later review of the first complete circuit
on the schematic, which read its netlists, benches and sign-off logs and
reproduced some cases with short simulations. R17 to R22 come from a review
of the drawn and extracted macro, and R23 to R27 from a review of the
plan's second revision, whose balance loop is not built yet. R28 to R31
come from a review of the real-rail work on the extraction, and R32 to R36
from a review of the revised supply events. R37 comes from comparing the
model's upper edge with bench ``ac`` on the extraction (design notes, Model's
upper edge without the input filter). Cases C1 to C3 come from a
second reading of the plan and were each checked by the shortest simulation
that shows them. Open rows are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - Pair gates shifted from S by an nfet follower: in the THD test the
       limiting current grows 40 to 100 times in one half-cycle and OUT's DC
       settles 0.5 V low.
     - high
     - Each pair gate hangs from a diode replica of the pair's own device on
       OUT or VREF, with the replica's well on its own source and the pair's
       well on S, so no device sees body effect.
     - ``thd`` bench prints OUT's mean minus VREF at every corner; ``pair``
       bench prints both saturation currents over the full swing.
   * - R2
     - With the follower shift, f_L moves 2.4 to 14 times from tt to ff_hot.
     - high
     - I_a is the replica current (a trimmed bias copy) divided by the
       replica's unit devices, so f_L follows 1/(R C2).
     - ``ac`` bench at every corner; ``make model-temperature``, f_L at
       every code from 0 to 70 C (7 to 8% at tt).
   * - R3
     - Preset loop with a long nfet switch has 26 to 37 deg of margin.
     - high
     - Transmission gates with L = 0.5 um, two in series with the middle
       node held at VREF while open, wide enough that the preset loop keeps
       more than 60 deg.
     - ``stability`` bench with the real switch, its standard-cell drivers and
       C1 in the loop at every corner; ``ron`` bench (row ``preset_ron``)
       sweeps the closed switch over the output range at every corner.
   * - R4
     - pfet_01v8 stacks do not fit under 0.81 V at ss_cold.
     - high
     - Input pair, class-AB control and output pfet are lvt; every stacked
       branch keeps at least 50 mV beyond saturation at ss_cold.
     - ``make headroom`` prints V_DS - V_DSsat of seventeen stacked devices
       at ss_cold on the core's schematic; ``ac`` and ``quiescent`` benches.
   * - R5
     - With EN tied high during a VDD ramp READY can power up high.
     - high
     - A por cell, drawn, joins EN in the sequencer's asynchronous clear.
       It releases between 1.40 and 1.48 V with at least 127 mV of
       hysteresis and draws at most 1.61 nA (extracted).
     - Icarus reset test (row ``sequencer_reset``, EN high from time zero);
       ``por`` bench (rows ``por_release``, ``por_hysteresis``,
       ``por_current``, ``por_glitches``); ``power_up`` bench.
   * - R6
     - An FG error at release reaches OUT times 11.5 and decays over 4 ms.
     - medium
     - Five preset cycles, then five boost cycles (R13), READY on the edge
       that ends the boost, dummies on FG.
     - ``wake`` bench prints OUT against its settled value at release, at
       READY and 2 ms later, at every corner.
   * - R7
     - Pair mismatch rectifies a full-swing tone and walks OUT's DC.
     - medium
     - Not met. The replica sinks are cascoded, so the two saturation
       currents agree within 0.5% without mismatch, but the 1 um2 pair
       devices mismatch by far more than the 60 mV walk allows, and larger
       devices slow the FG-side gate's recovery (design notes).
     - Rows ``pair_walk`` (3 sigma within 60 mV) and ``pair_walk_thd`` in
       ``tests/cases/pair_walk.toml``: the ``thd`` bench, 300 ms with the
       last 100 ms kept, on 8 mismatch samples at tt, run by ``make
       pair-walk`` outside CI because a sample takes about 12 minutes on the
       extraction. It gave -217 to +209 mV (sigma 167 mV) and THD up to 4.7%,
       both listed as misses. ``make model-walk`` runs the model for 0.6 s
       on the same 8 samples: sigma 175 mV, within 25 mV of the
       transistors in every sample, and one transistor run of sample 1
       started from the model's walk stayed within 15 mV of it.
   * - R8
     - ngspice's default gmin puts 2.7 pA on FG against I_a of 6 pA.
     - medium
     - gmin is 1e-15 S in the project's spice options; benches print OUT
       minus VREF and OUT minus FG at the operating point.
     - ``ac`` bench, row ``operating_offset`` (OUT minus VREF within 5 mV at
       the operating point); the planted fault ``fg_leak`` puts 1 pA on the
       drawn core's FG net from the top level and must fail that row.
   * - R9
     - The input slope tracked is limited to I_a / C1.
     - medium
     - Stated in the datasheet (Input slope) with the clipped times.
     - ``make model-ramp``: a 1.2 V ramp in 1 s and droop steps of 20 to
       200 mV on IN at ss_cold and code 00, in the model with parameters
       from block runs of the extracted core.
   * - R10
     - The quiescent margin absorbs little translinear error.
     - medium
     - Output and reference devices share type, length and finger width.
     - ``quiescent`` bench prints the output-branch current.
   * - R11
     - The locked limits are of kind models, which runs no DRC or LVS.
     - high
     - ``signoff/core.toml`` of kind analog includes the locked
       ``core.limits.toml`` and lists the drawn core and bias.
     - ``signoff run signoff/core.toml``: DRC, LVS, extraction and row
       ``core_gain``; ``signoff run --only lock`` on both configurations.
   * - R12
     - The amplifier's offset unbalances the adaptation pair: 10 mV walked
       OUT's mean at full swing by 45 to 61 mV, and the offset was 5.0 mV
       sigma.
     - high
     - Input pair of 512 um2 a device, stacked long mirror and bias units
       of four times the area: 0.90 mV sigma on the schematic. The thd
       record now runs 300 ms, more than three walk time constants.
     - Row ``output_offset`` (30 samples) and row ``pair_walk``.
   * - R13
     - READY rises while OUT's mean is off by ten times IN's ripple at
       release.
     - high
     - Five cycles of boost after release (110 more units on each replica
       sink), READY on the edge that ends the boost.
     - Row ``wake_ripple`` (2 mV peak of 10 kHz peaking at release, within
       5 mV at READY) at every corner; the same bench prints 1 kHz.
   * - R14
     - The wake measurement took OUT's held value as its settled value.
     - medium
     - The settled value is OUT's mean over the last millisecond of a
       15.5 ms record, more than three adaptation time constants past
       release at ss_cold.
     - ``wake`` bench at every corner; the test of the measurement with a
       record whose held and settled values differ.
   * - R15
     - The trim decode gave 1, 2, 3 and 8 units.
     - medium
     - The decode is 1, 2, 4 and 8 units.
     - ``ac`` bench prints the lower edge at all four codes at every corner.
   * - R16
     - The stability deck could print a margin from a stale crossover.
     - medium
     - ``benches/loop_margin.inc`` resets both measures before each pass and
       ends the run with an error when no crossing is found.
     - ``stability`` bench; ``tests/test_loop_margin.py`` runs the same
       include on a loop that never crosses 0 dB and on two loops of known
       margin.
   * - R17
     - The por cell misses fast supply dips: a 1 ms dip to 1.0 to 1.3 V
       leaves POR low and READY high while OUT is clipped.
     - high
     - A supply monitor fed from the main bias (cell ``supply_monitor``)
       drives supply_good, whose low sample clears the wake, and READY at
       the pin is gated by it; the por cell keeps the power-on function.
       The fourth monitor design, a pair after the comparator and a
       fast-fall detector, meets every fall of its own bench and the
       whole-circuit falls of 10 us to 10 ms at every corner; the 50 ms
       falls at ss_hot miss on the whole circuit and are listed.
     - ``brownout`` bench on the whole circuit, row ``por_brownout``: falls
       of 10 us, 100 us, 1 ms and 10 ms to 1.0 V and to 1.3 V, held 1 ms,
       with EN and READY high, at every corner; ``brownout_slow`` bench,
       row ``por_brownout_slow``, falls of 50 ms; ``supply_monitor``
       bench (bias, monitor and interface buffer) for falls of 10 us to
       500 ms, row ``supply_monitor_misses``; ``make sag``.
   * - R18
     - At code 00 and ff_hot the leakage on FG moved OUT 8.29 mV off VREF
       and the wake took 3.4 ms; dummy diffusions sat on FG.
     - high
     - The dummies' gates are on FG and their diffusions on the opposite
       control; a minimum lvt p+ device on FG balances the switch's n+.
     - ``ac`` bench: OUT - VREF at every code (rows
       ``operating_offset`` and ``operating_offset_code00`` to
       ``_code11``) and the net leakage into FG (row ``fg_leakage``,
       within 50 fA); ``wake`` bench at codes 01 and 00 (rows
       ``wake_time`` and ``wake_time_code00``), every corner.
   * - R19
     - EN rising after the por release while VDD still ramps cleared the
       power-on flag, and the wake took the short preset at 1.61 V.
     - high
     - A power-up count of 128 cycles runs from every por release whatever
       EN does, and a wake during it holds the preset until it ends
       (R34).
     - ``sequencer`` testbench cases with EN rising, falling and pulsing
       during the count; ``make power-up-late-en`` runs the whole
       circuit with EN following VDDD from 9 ms of a 10 ms ramp, outside
       CI.
   * - R20
     - 1 mV of 1 kHz ripple peaking at release left OUT's mean 6.3 mV off
       at READY.
     - medium
     - The boost ends in a step to 0.4 of its current. A boost of five
       cycles cannot average a 1 kHz period, so the 1 kHz case stays
       open and the datasheet gives the level at which the window holds.
     - ``wake_ripple`` bench at 10 kHz (row ``wake_ripple``) and 1 kHz
       (row ``wake_ripple_1k``, listed as a miss), 2 mV peak.
   * - R21
     - POR asserted again only at 1.09 to 1.34 V, so a dip to 1.3 V left
       READY high.
     - medium
     - The supply monitor of R17 trips at 1.36 to 1.48 V over the
       corners, above 1.3 V at every corner.
     - ``brownout`` bench, row ``por_brownout`` with its 1.3 V floor.
   * - R22
     - 20 mV of 500 kHz ripple on IN put 33 mV peak to peak on FG and ran
       OUT's mean to the rail.
     - high
     - Two RC sections of res_high_po snake and MIM shunt ahead of C1
       (cell ``input_filter``: 130 um and 11 pF, then 170 um and 5 pF
       beside C1), with the single section's in-band loss, so the upper
       edge keeps 10.5 kHz at ss_cold. With records run until they settle,
       code 01 is met at every corner (worst +4.11 mV at tt) and code 00
       misses (worst +9.16 mV at tt) and is listed (R30).
     - ``switching_ripple`` bench, 20 mV of 200 kHz with a 1 kHz tone, at
       codes 01 and 00, every corner, each record run until OUT's mean
       settles; row ``switching_ripple``; ``make switching-sweep`` from
       30 kHz to 2 MHz.
   * - R23
     - A balance accumulator kept through EN low holds a signal-dependent
       current at the next wake.
     - high
     - For the balance loop, not built yet.
     - The balance loop's wake bench and sequencer testbench case, to come.
   * - R24
     - The 5 mV wake window is overbooked by leakage and the loop's null.
     - medium
     - Leakage under 0.05 pA is built (R18); the comparator's trim comes
       with the balance loop.
     - ``fg_leakage`` and the wake rows at both codes; the loop's part to
       come.
   * - R25
     - R_IN's pole computed with C1 alone lands near 217 kHz above the
       band.
     - high
     - The shunt capacitor from C1's bottom plate to VSS sets the pole
       whatever FG does.
     - ``switching_ripple`` bench (as R22).
   * - R26
     - A comparator deciding raw OUT at CLK's phases is blind to a ripple
       locked to CLK.
     - high
     - For the balance loop, not built yet.
     - Ripple bench at CLK/4 and CLK/32 under mismatch, to come.
   * - R27
     - The balance accumulator winds up while the pair is saturated.
     - medium
     - For the balance loop, not built yet.
     - Model ramp record with the loop, to come.
   * - R28
     - OUT spiked 543 to 725 mV above VREF when the output stage was
       enabled: the class-AB references fought the power-down clamp and
       the first stage started from a fully unbalanced pair.
     - high
     - From bias_en until out_en the output stage waits as a mirror of its
       own references (MP's gate on P1, MN's gate on N1, the header off),
       so it starts at its quiescent point when out_en rises; the preset
       holds FG and OUT at VREF meanwhile (R32).
     - ``wake`` bench, row ``wake_peak`` at every corner; the bench also
       prints IABP's distance from VDD while out_en is low
       (``iabp_gap_mv``).
   * - R29
     - The first wake after a power-up with EN low took 15.9 ms, because
       the long preset counted only while EN was high.
     - high
     - The power-up count runs on CLK from the por release whatever EN
       does (R34).
     - ``sequencer`` testbench, EN raised 5 ms and 1 ms after the por
       release; ``power_up`` bench, row ``power_up_wake`` at tt.
   * - R30
     - Switching ripple at code 00 was printed, not judged, and missed.
     - medium
     - Judged as a row at every corner and listed until the balance loop
       returns the rectified current; each record runs until OUT's mean
       drifts by less than 0.1 mV over its last 2 ms window, or the bench
       prints the drift and the row fails.
     - ``switching_ripple`` bench, row ``switching_ripple_code00``;
       ``make switching-sweep`` at tt and ff_hot, codes 00 and 01.
   * - R31
     - The quiet wake's error between release and READY was 13.2 mV at
       ff_hot.
     - high
     - The preset dummies resized against the release charge over corners
       (MDN 1.3 um, MDP 1.68 um) and FG's and OUTF's tracks kept away from
       the preset controls (design notes). The release step is printed and
       is within the 2 mV budget at the four locked corners (worst -1.94 mV
       at ss_cold) but not at the crossing ss, 1.98 V, 0 C (-3.65 mV), so
       it stays listed.
     - ``wake`` bench: the release step (``release_step_mv``), the
       errors at release, at READY and 2 ms later, at codes 01 and 00,
       every corner; row ``wake_ripple``.
   * - R32
     - The output enable shared FG's charge with OUT held at VSS, so the
       pair started unbalanced again.
     - medium
     - From bias_en until out_en both halves of the preset hold FG and OUT
       at VREF and the pull-down is off (controls PRESET_OUT and HOLD).
     - ``wake`` bench, row ``wake_peak``; the bench prints FG - VREF in
       the microsecond after out_en (``fg_enable_error_mv``).
   * - R33
     - A brown-out comparator that reads the bias's start-up as a low
       supply would restart every wake.
     - high
     - supply_good is trusted only after a high sample; the preset is
       released only after two high samples.
     - ``sequencer`` testbench with supply_good low through a wake's first
       two edges; ``wake`` rows at every corner with the monitor in.
   * - R34
     - Under a 512-cycle count a wake 5 ms after the por release still
       took 10.8 ms.
     - high
     - 128 cycles (3.9 ms); a wake during the count ends within 400 us of
       its end (datasheet, wake sequence).
     - ``sequencer`` testbench with EN at 5 ms and at 1 ms after the
       release; ``power_up`` bench, row ``power_up_wake`` (EN 5 ms after
       the release at tt).
   * - R35
     - A brown-out that cleared bias_en stopped its own comparator's bias,
       and POR pulsed until READY rose near 1.0 V.
     - high
     - bias_en stays with EN and por; supply_good must be pulled high by a
       bias current, so a stopped bias reads low, and its low sample
       clears the wake only.
     - ``make sag`` (1.8 V to 1.0 V over 50 ms and back, whole circuit, tt
       and ss_cold): READY low from the trip until the count after the
       return, bias_en steady at ss_cold; at tt the por cell asserts in
       the sag and bias_en follows it (listed); row ``por_brownout``.
   * - R36
     - A count ending in a wake's first edges released the preset before
       out_en.
     - medium
     - The release needs the count's end and the wake's own edge 7.
     - ``sequencer`` testbench with EN rising two cycles before the
       count's end.
   * - R37
     - The model leaves out the input filter, so its upper edge lies 19 to
       22% above the amplifier's (benches ``model`` and ``ac`` in the CI
       run of 2223164).
     - low
     - The filter's two RC sections ahead of C1, fitted from the extracted
       filter.
     - Row ``model_whole_upper_edge``.
   * - C1
     - The n-well on S stores charge that is dumped into FG each time OUT
       falls through VREF, so a 10 kHz ripple walks OUT's DC.
     - high
     - Still open. The pair's well is as small as the rules allow (0.97 fF
       on S in the extraction). Wells on VDD, shorter devices, more pair
       current, replica cascodes and fewer replica units were simulated and
       none met the row (design notes).
     - ``ripple`` bench (row ``ripple_walk``, within 60 mV), a 10 kHz ripple
       of 0.66 V amplitude out at tt, 60 ms record, listed as a miss:
       -12.3 mV at tt, +97.9 mV at ss_cold and -94.0 mV at ff_hot on the
       extraction.
   * - C2
     - Pair area bought for matching adds gate capacitance to C2 on one half
       of the swing and breaks THD.
     - medium
     - Held for THD (0.19% worst on the extraction) with 1 um2 devices. A
       pair of 4 um2 moved the walk without mismatch to +83 mV and THD to
       0.61%, and a clamp of the FG-side gate made the walk worse, so the
       larger pair that matching needs stays open, with R7.
     - ``thd`` bench at every corner; ``make pair-walk``.
   * - C3
     - With EN tied high and a 100 ms VDD ramp, READY rises while OUT heads
       for a rail because VREF keeps moving.
     - high
     - After a por release the sequencer counts 128 cycles (3.9 ms), which
       covers the tail of a 10 ms VDD ramp above the release, the longest
       that the datasheet allows; a wake during the count holds the preset
       until it ends.
     - ``power_up`` bench (row ``power_up_ready``): EN tied high, VDD from
       0 V in 10 ms, OUT at READY against its settled value at every
       corner; ``sequencer`` testbench for both counts.
