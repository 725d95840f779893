Punlow datasheet
================

Punlow is a C4 band-pass amplifier with a gain of 10 (20 dB) from below
100 Hz to above 10 kHz, drawing about 1 uA from a 1.62 to 1.98 V supply at 0
to 70 C. Every figure here is from simulation of the schematic netlists
(xschem leaf cells with junction areas and estimated wire loads, at the
three corners of the locked limits). The core is not drawn yet, so no figure
is from an extracted layout and none is signed off.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDD, VDDD
     - 1.62 to 1.98 V, VDDD at the level of VDD
   * - Temperature
     - 0 to 70 C
   * - VREF
     - VDD / 2, loaded by a gate and one replica branch of about 1.3 nA
   * - CLK
     - 32.768 kHz
   * - OUT load
     - 5 pF and 1 Mohm to mid-supply

Electrical characteristics
--------------------------

Source: ``signoff run signoff/punlow.toml``, schematic, trim code 01.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Specification
   * - Midband gain at 1 kHz
     - 19.91 dB
     - 19.90 dB
     - 19.91 dB
     - 19.5 to 20.5 dB
   * - Upper -3 dB edge
     - 18.0 kHz
     - 14.3 kHz
     - 23.7 kHz
     - at least 10 kHz
   * - Lower -3 dB edge
     - 45.9 Hz
     - 34.3 Hz
     - 63.8 Hz
     - at most 100 Hz
   * - Supply current, no resistive load
     - 0.995 uA
     -
     -
     - at most 1.2 uA
   * - Power-down current from VDD
     - 0.04 nA
     - 0.001 nA
     - 4.07 nA
     - at most 20 nA
   * - Wake-up time
     - 243.7 us
     - 243.7 us
     - 243.7 us
     - at most 400 us
   * - THD, VDD - 0.3 V peak to peak at 1 kHz
     - 0.20 %
     - 0.22 %
     - 0.23 %
     - at most 1 %
   * - Input noise, 100 Hz to 10 kHz (estimate from .noise)
     - 55.0 uVrms
     - 55.4 uVrms
     - 54.6 uVrms
     - at most 80 uVrms (stretch)
   * - Output offset, mean and 3 sigma, 30 samples
     - -16.1 to 13.9 mV
     -
     -
     - within 20 mV (stretch)
   * - Phase margin, gain 10 / preset closed
     - 89.8 / 70.5 deg
     - 90.0 / 66.8 deg
     - 89.7 / 70.4 deg
     - at least 45 deg
   * - OUT's mean under a 10 kHz, 0.66 V ripple
     - -45 mV
     - +32 mV
     - -126 mV
     - within 60 mV (project row, not met)

The wake-up time is set by the sequencer: READY rises on the eighth clock
edge after EN, and OUT is already within 5 mV of its preset value then (the
largest step at release is 2.1 mV, at ff_hot).

The sequencer and the five interface cells sit on VDDD. Their leakage, summed
from the kit's Liberty by ``make leakage`` over the 17 cells that Yosys maps
the sequencer to and the five interface cells, is 0.12 nW at tt, 25 C,
1.80 V and 351 nW at ff, 100 C, 1.95 V. The kit has no Liberty at 70 C, so
the second figure bounds the ff_hot corner from above.

Curves
------

.. figure:: ac_response.png

   Gain from IN to OUT at the three corners, bench ``ac``.

.. figure:: wake.png

   Wake from power-down, bench ``wake``. OUT swings towards VDD for about
   15 us while the bias starts, with READY low, then the preset loop holds it
   at VREF.

Both plots are written by ``doc/plot_curves.py`` from the last ``signoff
run``.

Trim
----

TRIM[1:0] sets the replica current of the adaptation pair to 1, 2, 4 or 8
units for codes 00, 01, 10 and 11, so the lower edge about doubles per code.
Only code 01 is simulated by the benches.

Not yet characterised
---------------------

The largest input slope that the adaptation pair tracks (I_a / C1), the
lower edge from 0 to 70 C and the one-second supply ramp wait for the model.
The power-on clear and the layout are not built. ``signoff/pending`` lists
every open item.
