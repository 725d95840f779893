Design notes
============

Each entry is a failure met while the first complete circuit was brought up,
with its cause and the fix that the design now carries. Unless a bench is
named, the figures come from development runs outside CI, in which the core
cells were fed by ideal bias currents of the planned values, at the corner
named. Figures of the bias cell come from its own start-up bench and hand
runs of the bias alone.

Adaptation pair leaked at ff_hot
--------------------------------
With pfet_01v8_lvt in the pair and its replicas, the lower edge rose to
675 Hz at ff_hot. The replica diode settled at a V_SG of 0.6 mV, because an
lvt device of 0.5 um by 2 um passes more than 6 pA at V_SG = 0 at ff_hot, so
the pair sat fully on. The pair and replicas are now pfet_01v8, whose V_SG at
6 pA is 0.37 V at ff_hot and 0.57 V at ss_cold. The replica sinks keep more
than 200 mV of margin at ss_cold with the higher threshold.

Replica ratio set by unit devices
---------------------------------
A replica drawn as one wide device (W = 100 um in 200 fingers) carried only
19 to 100 times the current of one 0.5 um pair device instead of 200, because
the kit's narrow-width behaviour differs between the two shapes. The replica
is now 200 copies of the pair device itself, so the ratio holds by
construction.

Preset switch leaked into FG at the positive peak
-------------------------------------------------
A single transmission gate with an lvt pfet passed 0.5 nA into FG at ff_hot
when OUT reached 1.83 V, since the pfet then had only 0.15 V of reverse gate
drive. OUT's mean walked 120 mV down during the THD run and clipped. The
switch is now two transmission gates in series whose middle node is held at
VREF while the switch is open, so the inner gate has almost no voltage across
it. The leakage into FG fell to a constant 0.2 pA and the walk to 3 mV.

Preset loop margin at ss_cold
-----------------------------
With the series switch the preset loop had 47.5 deg at ss_cold. The switch
devices were doubled in width and the nulling resistor raised from 56 kohm to
150 kohm, which puts a left-half-plane zero near 1 MHz. The margin is now
above 65 deg at every corner.

Output pfet leaked in power-down
--------------------------------
The lvt output pfet (36 um) drew 20 nA at ff_hot with its gate at VDD. A
pfet_01v8 output fixed the leakage but moved the class-AB reference node to
35 mV at ss_cold, below what its current sink needs. The output pfet stays
lvt behind a pfet_01v8 header that is off in power-down. The header drops
0.2 mV at the quiescent current, and the core's power-down current at ff_hot
is 4 nA.

Noise analysis fell back to a transient operating point
-------------------------------------------------------
The first noise runs gave 0.1 to 57 uVrms across the corners. The operating
point of the noise analysis failed and ngspice fell back to a transient
operating point, which left FG and OUT at different places from run to run.
The cause was nrd = nrs = 0 on every MOSFET of the core cells, which makes the
kit's models reset their source and drain conductance to 1e3 S with a warning.
The cells now carry nrd = nrs = 0.29 um / W per finger, the noise operating
point converges at every corner, and ngspice's input-referred density at
1 kHz equals the output density divided by the ac gain.

Bias divider
------------
Five pfet units in series divided the bias current by 3.9 instead of 5, so
the 5 nA replica reference comes from a branch of its own: one nfet unit feeds
a five-finger pfet diode, which one pfet unit copies. The branch costs one
unit current. The bias resistor came out at 2.0 Mohm, not 1.5 Mohm, because
the nfet units of the beta multiplier run in moderate inversion and the
voltage across the resistor is 50 mV rather than U_T ln 4.

Bias start-up node
------------------
During a 10 us supply ramp with EN high, the start-up node floated up and
disabled the injector, and the bias took 116 us to start at ss_cold. An nfet
capacitor now holds that node low while the supply ramps, and the start
took 8 to 13 us with the bias units of that time (see below for the present figures).

OUT's mean walks under a 10 kHz ripple (open)
---------------------------------------------
A 10 kHz ripple that swings OUT 0.66 V either side of VREF walks OUT's mean
down, -126 mV at ff_hot with the 3 fF estimated on S, against the 60 mV
that the swing margin allows. When OUT falls through VREF, the OUT-side pair
device limits its current, so S lags about 0.1 V above VREF, and the charge
held on S then flows into FG through the FG-side device as its gate follows
OUT down. The walk scales with the capacitance on S: +10, -45, -260 and
-486 mV at tt for 1, 3, 10 and 20 fF. Three changes were simulated with the
``ripple`` bench, and none met the row:

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ff_hot
     - Side effect
   * - Pair and replica wells on VDD, 1 fF on S
     - -260 mV
     -
     - the replicas' gate-to-well capacitance must be slewed by the replica
       current, so the FG-side gate lags OUT
   * - Pair and replica length 1 um instead of 2 um
     - -90 mV
     - -107 mV
     - none found
   * - Replica of 140 units instead of 200 (I_a 1.43 times larger)
     - -44 mV
     - -111 mV
     - lower edge 90 Hz at ff_hot

The design keeps the wells on S, 2 um devices and 200 replica units. The row
``ripple_walk`` stays listed as a miss.

The ``ripple`` record was then found too short: its 20 ms ended before
OUT's mean had settled (time constant near 15 ms), and it now runs 60 ms.
With the present design the walk on the extracted core and bias is
-12 mV at tt, +98 mV at ss_cold and -94 mV at ff_hot (the extraction puts
0.97 fF on S). The replica cascodes do not move it (-92.7 mV with them and
-96.6 mV without at ff_hot, on the schematic), and fewer replica units make
it worse (see below). At ss_cold the FG-side gate's slow recovery (see
"Pair area limited by the FG-side gate's recovery") pushes OUT's mean up,
and at ff_hot the charge stored on S and on the gates pulls it down.

Replica sinks moved with OUT
----------------------------
In a 240 ms copy of the ``thd`` bench, run on the schematic at tt, OUT's
mean settled 38 mV below VREF without mismatch, against 60 mV for the whole walk budget. The
pair bench showed the cause: the FG-side saturation current rose from
6.26 pA to 7.04 pA as OUT went from 0.15 V to 0.75 V above FG, while the
OUT-side current stayed near 6.4 pA. The sink under the FG-side gate sees
V_DS = OUT - V_SG, 0.55 to 1.15 V, and its current rose 7% over that range,
whereas the sink under the OUT-side gate sits at a fixed 0.41 V. Lengthening
the sinks from 8 um to 16 um changed nothing. Both gates now reach their
sinks through cascodes (W = 20 um, L = 1 um) biased from IREP, which hold the
sinks near 0.15 V. The two saturation currents now agree within 0.2% at tt,
0.45% at ss_cold and 0.15% at ff_hot, and the settled walk at tt is -10 mV,
which is the nominal input offset of -0.56 mV times the expected factor of
about 17.

Pair area limited by the FG-side gate's recovery
------------------------------------------------
The ``pair`` bench under mismatch at tt, on the schematic, gave a spread of
ln(I+/I-) of 0.22 with the 1 um2 pair (30 samples) and 0.09 (12 samples)
with the pair and replicas lengthened to 8 um, but the longer devices moved
the settled walk without mismatch from -10 mV to +83 mV, with THD at 0.61%,
and the 10 kHz ripple walk at tt from +27 mV to +103 mV. When OUT swings
within V_SG of VSS, the FG-side gate cannot follow it down and its replica
diode turns off. The replica array's gate capacitance, bootstrapped to OUT,
then keeps that deficit as OUT rises again, and only the sink current
restores it, so the FG-side device starts each positive half-cycle cut off.
The delay scales with one unit's gate capacitance over I_a, whatever the
number of replica units. A clamp of the FG-side gate to VREF through 20 pair
units made it worse (-32 mV at 2 um, +201 mV at 8 um), because the replicas
then store a reverse V_SG. The pair keeps 0.5 um by 2 um, so the pair's
mismatch still dominates pair_walk.

Amplifier offset
----------------
The 2 um by 8 um lvt pair, the L = 4 um mirror and the bias mirrors gave an
output offset of 4.9 mV sigma over 30 samples of the ``offset`` bench, and
R12 needs 1.1 mV or less because the adaptation pair turns the offset into a
walk of OUT's mean about 17 times larger. A threshold-only estimate from the
kit's mismatch data (nfet 3.36, pfet 5.86 and lvt pfet 10.9 mV um) put
3.85 mV on the pair, 2.0 mV on the mirror and 0.94 mV on the bias, whose
IABP against IABN imbalance at X reaches the input through the pair's gm.
The pair is now 64 um by 8 um in eight fingers, the mirror two stacked
nfets of 2 um by 20 um in strong inversion, and every bias unit four times
its former area at the same W/L. The offset is 0.90 mV sigma (mean
-0.53 mV) over the same 30 samples on the schematic. Enlarging only the bias
units that matter for offset failed, because units of equal W/L but
different length do not carry equal current in this kit.

Preset margin after the offset fix
----------------------------------
The larger pair's gate capacitance on FG and the slower mirror pole cut the
preset loop's margin from 70 deg to 48 deg at ff_hot. The nulling resistor
was raised from 150 kohm to 350 kohm, which moves its zero to about
330 kHz, and the margin is above 61 deg at every corner on the schematic.

Bias start-up after the offset fix
----------------------------------
With four times the gate area in every bias unit, the ``startup`` bench
gives 32 to 47 us on the schematic, against 13 to 16 us before and the
60 us limit. The first drawn bias took 57.2 us at tt and 59.5 us at
ss_cold, because the start-up node x carried 20 fF of wiring, including
coupling to ENB and IREFP, which switch at enable, and the injector stayed
on longer. The start-up devices now sit together at one end of the bias
with short tracks on x (6.5 fF), and the extracted bias starts in 50.0,
30.6 and 49.0 us at tt, ss_cold and ff_hot.

Latch-up rule on the long bias units
------------------------------------
Magic's full rules reported 20 latch-up spacing errors on the first bias
layout, although a tap strip ran under every band. Magic measures the
15 um reach from tap contacts, and the strip was contacted only at the rail
columns, up to 65 um apart. The strip now has a contact every 4 um.

OUT rises during wake (open)
----------------------------
For 20 to 48 us after bias_en rises (on the extraction), OUT reaches VDD
while the bias starts (READY is low, the preset is closed and FG follows).
The start-up injector raises vn first, and vn overshoots to about 1 V while
vp, a large gate capacitance, is still being pulled down. The nfet sinks on
IABN and IREFP then conduct before the pfet sources: X is pulled to VSS, so
the output nfet turns off, and IREFP is pulled to about 0.35 V, so the
class-AB control drags IABP towards X and the output pfet turns fully on.
The larger bias units stretched the event from about 10 us to about 30 us at
tt. Four rewirings of the start-up (a pfet on vp with its body on VDD, an
nfet injector on vp, injection from vp into vn, and the second with a longer
injector) either failed to start at ss_cold or took 59.5 us or more. None
costs less than a gate and works, so the event is stated in the datasheet.
The ``wake`` bench prints OUT's peak before the release.

Ripple at release
-----------------
At release FG holds C1 times IN's instantaneous ripple, so OUT's mean lands
off by about 9.9 times IN's deviation from its mean, and that decays only
with the adaptation time constant. A boost segment of 30 units on each
replica sink for three cycles after release left +11.4 mV at READY at tt,
because the boosted lower edge (about 740 Hz) removes only a third of the
error in 92 us. A boost of 240 units for four cycles gave +9.9 mV, because
a boost that ends abruptly traps about (f_L during boost / f_ripple) of
OUT's ripple. Stepped ends (one-cycle gaps) were not robust over the
corners, since the boosted rate varies 1.9 times. The boost is now 110
units for five cycles, READY rises on the edge that ends it, and the wake
takes 365.7 us in the bench (397 us when the synchroniser misses an edge).
At ss_cold the boost is limited by the sinks' headroom rather than by
units, and 130 units were worse than 110. The boost switches connect
straight to the pair's gates, past the replica cascodes, which would
otherwise starve the boost of headroom.

Settled value in the wake measurement
-------------------------------------
The wake measurement took OUT's value held by the preset loop as its
settled value, but at ff_hot the held value is 3.5 mV from where OUT
settles, because leakage on FG moves it once the preset opens. The wake
record now runs 15.5 ms, more than three adaptation time constants past
release at ss_cold, and the settled value is OUT's mean over its last
millisecond.

Core layout
-----------
Bringing up ``layout/core.tcl`` met these faults, each found by the DRC or
LVS of ``signoff run signoff/core.toml``:

- A pad width of max(L, 0.6) is an integer when L = 1 um, and halving it in
  Tcl gave zero, which left 208 contact-enclosure errors. Every halving is
  now by 2.0.
- Magic's rule capm.8 refuses via2 under or near a MIM, which flagged all 52
  units. The bottom-plate vias moved into the plate margin.
- With a tap at each row end only, devices lay more than 15 um from a tap
  (LU.2, LU.3). Every row now has a tie strip under it.
- The Miller capacitor's bottom-plate track ran at the height of the array's
  VSS track and shorted to it. The capacitor moved 3 um up.
- The res_high_po generator paints at the origin whatever the box, so LVS
  lost the zero resistor. It is now drawn first, turned and moved into place.
- Extraction takes about 0.36 um off the snake resistor at each bend, and
  segment lengths on an even multiple of 5 nm lost a further 0.66 um. The
  script makes up both, so 373 um extracts as 373.01 um.
- Poly contacts sat 0.22 um from p+ against 0.235 um (licon.9 with psdm.5a).
  They are now 0.25 um off.
- With the pair's well tie below its sources, S carried 1.78 fF. A butted
  tie between the two sources gives 0.97 fF, of which 0.65 fF is well to
  substrate.

Replica count and the ripple walk
---------------------------------
The drawn core first carried 860 devices, 400 of them replica units and
220 boost units, and a 300 ms THD record on its extraction took about
11 minutes. The boost sinks are now 20 fingers of 5.5 um a side instead of
110 of 1 um, which LVS merges to the same width. The replicas were also
tried at 50 and 100 units, with the IREP diode at 32 and 16 units so that
I_a stayed the same, and the ``ripple`` bench on the extraction gave:

.. list-table::
   :header-rows: 1

   * - Replica units
     - tt
     - ss_cold
     - ff_hot
   * - 50
     - -118 mV
     - -12 mV
     - -161 mV
   * - 100
     - -73 mV
     - +44 mV
     - -167 mV
   * - 200
     - -12 mV
     - +98 mV
     - -94 mV

With fewer units the sink current falls with the replica capacitance, but
the wiring and cascode capacitance on GT and GI stays, so the gates lag OUT
more at 10 kHz. The design keeps 200 units, whose worst corner is the
smallest.

Pair walk under mismatch (open)
-------------------------------
``make pair-walk`` runs the 300 ms ``thd`` record on 8 mismatch samples at
tt on the extracted core and bias. OUT's settled mean lay between -217 mV
and +209 mV from VREF (sigma 167 mV, against 60 mV for three sigma), and
four samples clipped, with THD up to 4.7%. The offset was cut to 0.90 mV
sigma, so the pair's own mismatch dominates: the 1 um2 pair devices against
their replicas. Three changes were simulated (see the entries above): the
cascoded replica sinks, kept, which removed the 38 mV walk without
mismatch; the pair and replicas lengthened to 8 um, which cut the spread of
ln(I+/I-) from 0.22 to 0.09 but moved the walk without mismatch to +83 mV;
and a clamp of the FG-side gate, which made it worse. A pair large enough
for the row (tens of um2) would slow the FG-side gate and load S, so the row
needs another way to bound the pair's currents, and it stays listed.


Model: Miller capacitance read from the wrong side
--------------------------------------------------
The first fit of the model took the Miller branch from the current that a
shorted OUT draws per volt on X. That current holds the output stage's
transconductance as well, whose class-AB control lags by a pole near
1.3 MHz, so its imaginary part read as 4.4 pF where the drawn capacitor is
1.47 pF. The model's upper edge came out at 5.6 kHz against 15.8 kHz for
the transistors at tt. The Miller branch is now taken from the other side,
the current into a shorted X per volt on OUT, less the first stage's share
through C2 and FG, and the output stage's lag is fitted as a pole of its
own. The upper edge then agrees within 0.5% at the three corners.

Model: pair sweeps and the open amplifier
-----------------------------------------
The pair's block run holds FG at VREF and sweeps the feedback side with the
loop open. With OUT and X free, the open amplifier's high-gain nodes made
ngspice step gmin at every sweep point, and one corner's pair run took more
than 20 minutes. OUT and X are now held through 1 ohm during the sweeps,
which leaves the pair's currents unchanged, and they are released for the
open-loop run that gives OUT's limits. The full curve is swept only within
60 mV of FG, and the saturation currents come from the two ends of each
sweep.

Model: saturation currents far from VREF
----------------------------------------
A slope of ln I fitted within 10 mV of VREF was first used for any FG.
During the supply-ramp record FG moves hundreds of millivolts off VREF and
the extrapolated current grew without bound. The block run now takes both
saturation currents at FG - VREF of 0, 10, 30, 100 and 300 mV either way.
The current out of FG grows about 15 times per 100 mV above VREF and
vanishes 300 mV below it, while the current into FG moves by about 2%, so
the model interpolates the table in the logarithm and holds its ends.

Sequencer: power-on flag
------------------------
The flag that selects the long preset count after a power-on release was
first written with two asynchronous controls, set by por and cleared by EN
low. Yosys with read_slang does not map a flop with two asynchronous loads,
so the flag is set asynchronously by por and cleared on the rising edge of
EN while por is low. The outputs are the same in every case, because a wake
after a clear with por low always starts with EN rising, and the flag
settles two clock edges before the counter reads it.

Power-on clear: oscillation at release
--------------------------------------
The first extraction of the por cell oscillated at release: the comparator
node rose, the hysteresis current switched off, and the node fell back. A
12 fF capacitor from the release node back onto the comparator node holds
the decision while the hysteresis current is removed, and the extracted
cell then releases once on every ramp.

Power-on clear: level on fast ramps
-----------------------------------
On a 10 us ramp the output inverters, starved like the rest of the cell,
left POR below a full level. A 32 fF capacitor from VDD to the first
inverter's output and a long lvt pull-up on POR keep POR at VDD while the
supply rises, and two small lvt pfets with their gates on VDD drain the
comparator and release nodes while the supply is off, so a power cycle of
10 ms asserts POR again.

Power-on clear: brown-out at cold (open)
----------------------------------------
At 0 C the cell's reference carries picoamperes, and a falling supply
starves the reference mirror before the comparator node discharges. POR is
asserted again at 1.09 V on a 500 ms fall at ss_cold but not at all on a
50 ms fall. Larger bias, sink and clamp capacitors were simulated and did
not fix it; a temperature-flat reference or a pull-down that turns on as
the supply falls would be needed. The datasheet states the condition.

Power-up bench: run time
------------------------
The whole circuit with VDD ramped from 0 V in 10 ms took 913 s for the ramp
alone at tt, with 13 Newton iterations a time point, and the whole record
ran past its 20 minute limit. With the tolerances of the por bench (abstol
1e-15 A, chgtol 1e-18 C) and gear integration the ramp took 288 s, and the
whole record finishes in about 18 minutes at every corner.

Leakage on FG
-------------
At 70 C the junctions on FG leaked about 0.5 pA net out of FG, which moved
OUT 4.1 mV from VREF at ff_hot and code 01 and 8.3 mV at code 00, and made
the wake miss its window at the hot crossings. The n+ diffusions (the
preset switch's nfet and its half-size dummy) leak to the substrate, the
p+ diffusions (the lvt pfet and its dummy) from the VDD well. Trial runs
of single junctions at 70 C and half the supply reverse bias gave about
206 fA/um2 and 42 fA/um for n+, and 1.8 fA/um2 and 11.8 fA/um for lvt p+,
with no dependence on the process corner, so the two kinds can be balanced
against each other once for every corner.

The dummies now have their gates on FG and their diffusions on the control
that they used to have on the gate (PRESETB for the nfet, PRESET for the
pfet). They take the same channel charge at release with the opposite
sign, and FG carries no diffusion but the switch's own. What remained, n+
of the switch against its lvt p+, left about 110 fA out of FG, and a
minimum lvt pfet with both diffusions on FG and its gate and well on VDD
balances it. Magic gives that device, at the end of its row, one diffusion
of 1.03 um2 and 8.8 um, larger than its width suggests, which is why it is
as narrow as the rules allow. The ``ac`` bench now gives the net leakage
into FG as 1.9, 1.4, 28.0 and 36.5 fA at tt, ss_cold, ss_hot and ff_hot,
and OUT - VREF at code 00 as -0.54, -0.58, -1.24 and -0.80 mV (development
runs of the bench on the extraction).

Input filter and the upper edge
-------------------------------
Ripple far above the band reaches FG through C1, where the loop has no gain
left to hold it, and the pair rectifies it. The input filter is a
res_high_po snake in series with IN and ten 20 by 20 um MIM units from C1's
bottom plate to VSS (8 pF). With 380 um of resistor the in-band pole sat at
31 kHz at ss_cold and the upper edge fell to 9.98 kHz there. With 300 um
the pole is at 41 kHz at ss_cold and the upper edge is 10.5 kHz at ss_cold
and 11.0 kHz at ss_hot; 250 um gave 10.9 kHz at ss_cold (trial ac runs on
the extraction of the core with the filter built from kit devices in the
deck). The filter lowers the load that C1 puts on OUT with the preset
closed, and the preset loop's margin at ss, 1.62 V, 0 C with low passives
rose from 40.2 to 45.9 deg.

Switching ripple
----------------
With the single-section filter, 20 mV peak on IN left 0.33 to 0.44 of
itself on FG at 100 kHz, 0.18 to 0.26 at 200 kHz, 0.07 to 0.11 at 500 kHz
and about 0.02 at 2 MHz (ac runs at the four corners). Trial transients
with a 1 kHz tone of 2 mV moved OUT's mean by about +2 mV at 500 kHz at tt,
and at 200 kHz by +4.9 mV at tt and +8.8 mV at ff_hot after 10 ms, still
rising (from OUT's value without ripple). Rectification goes with the
square of the ripple on FG, so 200 kHz, where the loop no longer helps and
the filter has only begun to act, is the worst case. On the settled record
the row missed at ss_hot (+5.32 mV in the CI run at head f483842, +5.02 mV
in a development run on the merged extraction), and the single pole could
not move lower without taking the upper edge below 10 kHz at ss_cold.

Above the band FG is no virtual ground, so C1 loads the filter's output
with under 1 pF there, but with its full 4 pF in band. A second RC section
uses this: most of the shunt sits on a middle node behind the first
resistor, and a smaller shunt beside C1 behind the second, so the in-band
loss, which sets the upper edge, stays where it was while 200 kHz meets two
poles. Trial ac runs on the extraction (filter built from kit devices in
the deck; upper edge at ss_cold, FG/IN at 200 kHz at ss_cold, preset
margin at the crossing ss, 1.62 V, 0 C, passives low) compared the
candidates, with R in um of the 0.35 um snake and C in 20 by 20 um MIM
units:

.. list-table::
   :header-rows: 1

   * - Filter
     - Upper edge
     - FG/IN, 200 kHz
     - Preset margin
   * - one section, 300 um, 10 units (drawn before)
     - 10.49 kHz
     - 0.189
     - 45.8 deg
   * - one section, 200 um, 20 units
     - 10.58 kHz
     - 0.153
     - 43.4 deg
   * - one section, 150 um, 30 units
     - 10.60 kHz
     - 0.139
     - 42.4 deg
   * - 150 um, 14 units, then 150 um, 4 units
     - 10.57 kHz
     - 0.165
     - 47.8 deg
   * - 130 um, 14 units, then 170 um, 6 units (drawn)
     - 10.50 kHz
     - 0.145
     - 47.0 deg
   * - 140 um, 12 units, then 160 um, 8 units
     - 10.35 kHz
     - 0.130
     - 46.0 deg

A larger single shunt cuts the ripple as well, but it loads C1 harder
while the preset is closed and takes the preset loop's margin at that
crossing below 45 deg. The two-section filter raises the margin instead,
because the second resistor parts C1 from the large shunt. The drawn
filter keeps the total resistance, and so the in-band noise, of the single
section and doubles the MIM area (input_filter 11,118 um2, from 5,373). The ``ac``
bench gives an upper edge of 10.49 kHz at ss_cold with the drawn filter.

The shift did not fall everywhere with the ripple on FG. The
``switching_ripple`` bench (development runs on the merged extraction, MDN
at 1.3 um for tt) gave, in mV:

.. list-table::
   :header-rows: 1

   * - Filter
     - tt, 01
     - tt, 00
     - ss_cold, 01
     - ss_hot, 01
     - ss_hot, 00
     - ff_hot, 01
   * - one section
     - +2.98
     - +5.43
     - +3.91 (CI)
     - +5.02
     - +12.35
     - +2.35 (CI)
   * - two sections
     - +4.11
     - +9.16
     - +2.83
     - +3.26
     - +8.25
     - +3.85

The worst case at code 01 fell from +5.02 to +4.11 mV and the row is met at
every corner, but at tt and ff_hot the shift grew while FG's ripple fell,
so it is not the pair's rectification of FG's ripple alone. The sweep from
30 to 50 kHz moves OUT the other way (below), which suggests a second
rectifying path of the opposite sign that the filter weakens more than the
first; it was not traced to a node. Code 00 still misses (worst +9.16 mV at
tt), because the pair's conductance halves there; the balance loop, which
returns the rectified current whatever its path, is the planned mend.

Boost ending in steps
---------------------
A first-order calculation of the adaptation during the boost (a script,
not part of the product) compared boosts that end at once with boosts that
end in a step. It treats OUT's error as x with dx/dt = -w(t) (x - 10 r(t)),
x starting at 10 r at release, r the ripple on IN, and takes the worst
phase. With the boosted rate of about 2.7 kHz that the transistors show,
five full cycles leave 2.6 mV per mV of 10 kHz ripple, three full cycles
and two at a quarter leave 1.1, and two at 0.4 of the full current leave
0.9; at 1 kHz every variant leaves about 9.6 mV per mV, because a boost of
five cycles cannot average a 1 ms period. The boost sinks are therefore
split into 66 unit widths on BOOST_FULL for the first three cycles and 44
on BOOST for all five, so the pair's boost current steps to 0.4 before
READY. In the ``wake_ripple`` bench at tt, 2 mV of 10 kHz now leaves
-1.17 mV at READY (+1.43 mV before), and 2 mV of 1 kHz leaves +14.6 mV
(+12.7 mV before), so the window holds at 1 kHz only for ripple below
about 0.7 mV peak in that phase, scaled linearly from the 2 mV run.

At ff_hot the 10 kHz case now misses: +9.70 mV at READY, against -4.21 mV
before the input filter, the balanced leakage and the output enable. The
same bench at ff_hot with the full boost held for 4 of the 5 cycles gave
+10.49 mV, and with all 5 (no step) +5.64 mV, so most of the change comes
from the new circuit around the release, not from the step, and none of
the three settings meets the row (development runs on the extraction,
``BOOST_FULL_CYCLES`` set in a copy of the RTL). The sequencer keeps three
full cycles, which is the best setting at tt, and row ``wake_ripple`` was
listed. With the resized preset dummies and the output stage's start as a
mirror (below), the row is met at every corner: +0.26, +2.49, +3.63 and
+4.48 mV at tt, ss_cold, ss_hot and ff_hot (extraction).

OUT's peak at output enable
---------------------------
The output stage has an enable of its own, raised two clock edges after
bias_en. With the class-AB references switched off while the stage was
disabled, MP's gate (IABP) waited at VDD and MN's gate (X) at VSS, and OUT
still rose 215 to 257 mV above VREF about 4 us after the enable (``wake``
bench on the extraction). The trace at tt showed the cause. Once the clamps
opened, IREFP and IREFN reached their levels within 2 us, and the floating
pair MFP and MFN carried a large current from IABP into X. Both nodes take
the same charge, but X carries CC and MN's gate (about 1.5 pF) and IABP
about 0.4 pF, so IABP reached its operating point while X was still below
0.1 V. MP then ran at up to 10 times its quiescent current with MN off, and
OUT rose until the nanoampere first stage caught it.

From bias_en the stage now waits as a mirror of its own references. MSTP
(pfet, on while EN is low) ties IABP to P1 and MSTN (nfet, on while ENB is
high) ties X to N1. MP and MN are 18 units of MRP1 and MRN1, so both gates
sit at their quiescent levels, and MFP and MFN, whose gate references are
on from bias_en, carry the bias's own current, so neither switch carries
current or fights a clamp. The header stays on the output enable, so MP
carries no current while it waits, and MN's quiescent current flows
through the preset's OUT half, which holds OUT about 10 mV below VREF. X's
clamp MPDX and OUT's pull-down follow the bias enable. The IREFP and IREFN
clamps were removed, because in power-down the bias drives neither node.
When the output is enabled both switches open and the stage continues from
its quiescent point. OUT's peak from EN to READY is now 25.9, 38.8, 31.8
and 33.1 mV at tt, ss_cold, ss_hot and ff_hot (``wake`` bench, extraction,
code 01; code 00 within 1.4 mV).

Four attempts came first (development runs on the extraction, hand edits of
the netlist):

- X's clamp and IREFN's clamp on the bias enable, with IABP clamped at VDD
  until the enable, left X at its level and cut the peak to 47 to 60 mV.
  MN then carried current while MP was off, so OUT sagged by 10 mV after
  the enable, and the loop overshot when IABP fell the 0.33 V that MP
  needs before it conducts.
- A capacitor of 0.5 or 1 pF from IREFP to VDD slowed IREFP's fall tenfold
  and left the peak unchanged (50 mV), because IABP was pulled down by MFN
  as the loop drove X down, not by MFP.
- The header on the bias enable, so that MP also carried its quiescent
  current while waiting, gave 623 mV at the bias start at tt. While the
  bias starts, IREFP and IABP swing by more than 0.7 V, and through the mirror
  MP drove OUT past what the preset's hold switches can carry.
- The mirrors as drawn first gave 63.5 to 76.3 mV. The start switch on ENB
  sat in the band before MFN, so ENB's track ran beside IABP (12.5 fF) and
  its fall at the enable pulled IABP 55 mV down. The switch is now placed
  last in the band, beside N1.

Release step
------------
The ``wake`` bench prints the release step, OUT's mean from 5 to 10 us
after the preset's release minus OUT 1 us before it. On the extraction it
is -2.03, -2.16, -1.76 and -0.10 mV at tt, ss_cold, ss_hot and ff_hot at
code 01, and -1.98, -2.11, -1.73 and -0.09 mV at code 00, so tt and
ss_cold miss the 2 mV charge-injection budget by up to 0.16 mV. The step is
the net charge that the FG side of the preset leaves on FG, divided by C2.
The output enable does not contribute, because OUT is within 0.6 mV of
VREF 1 us before the release at every corner. In development runs on the
extraction, narrowing the nfet dummy MDN (diffusions on PRESETB) from 1.4
to 1.2 um moves the step by +0.27 (ss_cold) to +0.77 mV (ff_hot) and gives
-1.62, -1.94, -1.45 and +0.73 mV; 1.0 um gives -1.16, -1.67, -1.15 and
+1.50 mV. The spread between ss_cold and ff_hot, about 2.2 mV at 1.4 um,
widens as MDN narrows, so the dummies alone leave little margin at either
end.

The drawn core with MDN at 1.1 um (two fingers of 0.55 um) gave a release
step of -1.33, -1.75, -1.28 and +1.09 mV at tt, ss_cold, ss_hot and ff_hot
at code 01, and -1.28, -1.69, -1.25 and +1.10 mV at code 00, within the
budget at every corner. The other rows of the ``wake`` and ``ac`` benches
held, but row ``wake_ripple`` rose from +4.48 to +5.06 mV at ff_hot, over
its 5 mV limit (``signoff sim`` at each corner, extraction). MDN therefore
stays at 1.4 um, and the release step remains listed. At 1.2 um the drawn
core gave -1.57, -1.88, -1.44 and +0.69 mV at code 01 and -1.52, -1.92,
-1.41 and +0.70 mV at code 00, with ``wake_ripple`` at +4.87 mV at ff_hot
and +2.62 mV at ss_cold. Its ``ac`` rows and the ripple at tt and ss_hot
were not run.

With the two-section input filter (above) the drawn core at 1.4 um gave
-2.08 mV at ss_cold and ``wake_ripple`` +4.76 mV at ff_hot, and at 1.2 um
-1.80 mV and +5.16 mV, over the row's limit. At 1.3 um it gives -1.73,
-1.94 and +0.27 mV at tt, ss_cold and ff_hot (code 00: -1.69, -1.88 and
+0.28 mV), with ``wake_ripple`` at +4.96 mV at ff_hot and +2.74 mV at
ss_cold (development runs, extraction). Both are met, with margins of
0.06 mV on the step at ss_cold and 0.04 mV on the ripple at ff_hot, so MDN
is now 1.3 um, and a later change to the preset or the release must rerun
both at those corners.

Sequencer: power-on flag after a por release
--------------------------------------------
Set by por and cleared on EN's rising edge, the flag was lost when EN rose
after the por release while VDD still ramped, and the wake took the short
preset with VDD at 1.61 V. The flag is now a flop clocked by CLK that por
sets asynchronously, cleared only on the edge that ends a long preset, so
every por release is followed by one complete long preset whatever EN does.
The long preset ends at count 511 whatever the flag holds, so a flag that
powers up unknown without por gives the long wake. ``boost`` used to be an
AND of two flops and could glitch when the clear dropped them at slightly
different times; ``boost`` and ``boost_full`` now each come from a flop.

Bias start-up at high passives
------------------------------
The extracted bias took 61.1 us to start at ff, 1.98 V, 70 C with high
passives. The start was not slow to begin but overshot: only M2's current,
limited by the resistor to about 225 nA, discharged the pmos gate line vp,
while the injector held vn at 1.17 V (0.48 V final) for about 12 us. When
x rose, vn's excess pulled vp below its final level, ITAIL peaked 50%
above its final value, and the multiplier's slow mode (25 to 31 us, gate
capacitance over current, longer with high res_high_po) took the rest. A
pfet (M21, gate on x) now pulls vp down directly while x is low, stopping
a threshold above x; an nfet on EN (M22) cuts its path in power-down, where
a trial without it drew 11.6 uA at ff_hot; and the injector M9 is 4 um long
instead of 2 um. The extracted bias starts in 20.3 to 32.2 us at the four
locked corners and at most 42.1 us at the crossings (``startup`` bench,
development runs), with its output currents within 0.5%. Resizing the old
start-up (best worst case 48.6 us, erratic over corners), other injectors
(overshoot to 170 us or no start) and a smaller hold capacitor (no start on
a 10 us supply ramp at ss_cold) were tried first. On a 10 us supply ramp
with EN already high the bias now starts more slowly at ss_cold (144 us,
77 us before); in the product the por cell holds bias_en low during a ramp.

Power-on clear: brown-out (open)
--------------------------------
The ``por`` bench now drops VDD from the corner's supply to 1.0 V and to
1.3 V in 10 us, 1 ms, 50 ms and 500 ms, holds it 1 ms and counts the falls
after which POR is not asserted within 100 us (``brownout_misses``). The
drawn cell misses 6 of the 8 at tt and 3 at ff_hot on the extraction. The
low assert level is set by the comparator, whose two diodes run at the
leakage reference's current, so it rises about 1.5 mV/K and spreads from
1.16 V at ss_cold to 1.34 V at ff_hot, wider than the window between 1.3 V
and the release. A static pull-down at picoamperes cannot move the
comparator node within 100 us at cold either. Three changes were tried:
a fast nfet straight onto the comparator node with its source on a node
that tracks VDD (it latched once the comparator node was low); an hvt clamp
diode that raised both levels by about 100 mV and flattened their drift
(release 1.48 to 1.53 V, assert 1.28 to 1.41 V on the schematic); and a
separate droop node, discharged by an lvt nfet when VDD falls below the
tracking node and read by an inverter, which left one miss at tt and one at
ss_cold on the schematic. Drawn, the droop node carried 12 fF of wiring
against 2 to 3 fF estimated, so the fast path no longer fired (4 misses at
tt, 6 at ss_cold) and the release rose to 1.596 V at ss_cold. The cell was
returned to its previous design, and row ``por_brownout`` stays listed. The
next layout must keep the droop node short and away from the brown-out
output, with a pull-up that resets it while POR is asserted.

Sequencer: power-up count and supply_good
-----------------------------------------
The 512-cycle preset after a por release and its power-on flag are replaced
by a 128-cycle power-up count that runs on CLK from every por release and
from the edge after every brown-out ends, whatever EN does. A wake that
starts during the count keeps its own edges and holds the preset until both
the count and its edge 7 have passed. In the ``sequencer`` testbench a wake
1 ms after the por release reaches READY 183.1 us after the count's end, and
a wake 5 ms after it is a normal one (READY on edge 12).

supply_good is sampled on every rising edge. The preset is released only
after two high samples, and a low sample after a high one since the last
clear is a brown-out. The brown-out drives the wake flops' asynchronous
clear from the sampling flops, so READY falls on the edge that samples the
fall (at most 31 us later, 0 to 22.9 us in the testbench) and the clear
ends on a clock edge, on which every wake flop loads its cleared value.
bias_en stays on EN and por alone. The release of this internal clear is
timed as a removal check in the flow and met without an exception.

The first ``make sag`` run at tt showed a gap in this rule: the por cell
asserted during the sag and released near 1.40 V on the way back, the count
ran out while VDD was still below the monitor's rising trip, and READY rose
455 us after supply_good returned instead of a count after it. While the
wake is enabled and no supply sample has been high since the clear, the
count is now held, so it starts from the first high sample. The hold goes
through a flop of its own (supply_wait, loaded from en_sync, trusted and
good_now) rather than gating the counter with those signals directly: EN
low clears them asynchronously, and a counter switched from held to
counting near an edge could load a mix of two counts. The flop alone can go
metastable and has a whole period to settle, at the cost of one edge of
delay at each end of the hold. In the testbench, por released with EN high
and supply_good rising 3 ms later gives READY on the 133rd high sample; a
wake 1 ms after the por release still reaches READY 183.1 us after the
count's end, and a wake 5 ms after it on edge 12. The flow closes with
24411 ns setup and 0.111 ns hold slack and no route violation (87 cells).

In Icarus the power-up count starts unknown when por never asserts, and the
preset is then held, so the reset test's case with por held low no longer
reaches READY (its outputs stay known). Verilator starts every flop at
zero, which is the count's finished state, so a co-simulation with POR tied
low wakes in the normal time.

Switching ripple from 30 kHz to 2 MHz
-------------------------------------
``make switching-sweep`` ran the ``switching_ripple`` bench with 20 mV peak
from 30 kHz to 2 MHz at tt and ff_hot, codes 01 and 00, on the merged
extraction of the design of commit cd8d655 (two-section input filter, MDN at
1.3 um).
OUT's mean minus its value without ripple, in mV, each record run until it
settled to 0.1 mV over its last 2 ms window (in 9 to 29 ms):

.. list-table::
   :header-rows: 1

   * - Frequency
     - tt, code 01
     - tt, code 00
     - ff_hot, code 01
     - ff_hot, code 00
   * - 30 kHz
     - -8.96
     - -9.39
     - -14.88
     - -13.87
   * - 50 kHz
     - -3.28
     - -2.88
     - -4.95
     - -5.74
   * - 100 kHz
     - +0.56
     - +0.91
     - -0.03
     - +0.28
   * - 200 kHz
     - +4.11
     - +9.16
     - +3.85
     - +5.20
   * - 500 kHz
     - +1.20
     - +2.21
     - +2.73
     - +5.26
   * - 1 MHz
     - +0.26
     - +0.36
     - +0.51
     - +0.88
   * - 2 MHz
     - +0.11
     - +0.08
     - +0.12
     - +0.14

The records of 1 and 2 MHz took the longest, because the ripple's period
sets the time step.

The worst frequency is 30 kHz, just above the band, where the loop still
has gain: OUT carries the ripple amplified and the pair rectifies OUT's
swing as in the ripple walk (the sign is negative, as in ``ripple_walk`` at
ff_hot), not FG's ripple. From 100 kHz up the shift turns positive and
peaks at 200 kHz, the worst point of the row's range (100 kHz to 2 MHz),
where code 00 misses at tt and ff_hot; at 500 kHz code 00 misses at ff_hot
(+5.26 mV), and from 1 MHz the filter leaves under 1 mV. Regulators in
light-load pulse mode that ripple between 30 and 50 kHz are outside the
row and move OUT by up to 14.9 mV; the balance loop is the planned mend for
both.

Brown-out on the whole circuit
------------------------------
The por cell cannot catch falls (above), so the ``supply_monitor`` cell,
fed from the bias, drives supply_good, and the row ``por_brownout`` is now
judged on the whole circuit (bench ``brownout``). A record of the whole
extracted circuit advances about 3 ms of simulated time a minute at tt,
because every CLK edge (65,536 a second) forces small steps through the
extracted core; the eight falls of 10 us to 10 ms with their counts and
wakes (89 ms) take about 28 minutes. A 500 ms fall would take hours at
every corner, so the falls of 50 ms and 500 ms are judged on the bias, the
monitor and its buffer alone (bench ``supply_monitor``, row
``supply_monitor_misses``), whose output is the whole of what READY waits
for, and ``make sag`` runs a 50 ms sag on the whole circuit outside CI.
The whole-circuit falls of 50 ms and 500 ms stay in ``signoff/pending``.

With the parallel transistors of the extraction merged (verification), the
same record advances about 10 ms a minute and the eight falls take about 9
minutes at tt. The 50 ms falls to 1.0 V and to 1.3 V (122 ms with their
counts and wakes) are now judged on the whole circuit as well, in a second
deck (``brownout_slow``, row ``por_brownout_slow``) that runs beside the
first. A 500 ms fall would still take about 50 minutes at every corner, so
only those stay with the monitor's own bench.

With the fourth supply monitor (below) every fall of the ``brownout``
bench is met at every corner: READY falls at most 83.8 us after VDD
crosses the trip (ss_cold, 100 us to 1.0 V), and at tt, ss_hot and ff_hot
the fast-fall detector takes it low within 4 us of the crossing or before
it on the falls of 10 and 100 us. The 50 ms falls of ``brownout_slow`` are
met at tt, ss_cold and ff_hot (worst 74.6 us) but take 100.4 and 116.1 us
at ss_hot, where the monitor's own bench gives 84 to 87 us for the same
falls (development runs on the extraction). The difference lies in the
reference, not in the monitor: both decks, run by hand at ss_hot with the
same simulator set-up, took supply_good low at VDD = 1.4010 V on the 50 ms
fall to 1.0 V, with IMON the same to 0.1 mV. The ``brownout`` decks count
the delay from the static trip of a copy of the bias and monitor, found by
a dc sweep (1.4025 V in that run), and the monitor's bench from the trip
seen on its 400 ms ramp (1.4021 V), which already holds the comparator's
lag at that slope. At 12.4 mV/ms the 0.4 mV between them is about 35 us.
Measured from the static trip, the monitor needs about 1.4 mV of overdrive
on a 50 ms fall at ss_hot, and row ``por_brownout_slow`` stays listed.

The sequencer samples supply_good on CLK's rising edges, which would spend
up to 30.5 us of the 100 us on sampling. READY at the pin is therefore the
sequencer's READY gated by the buffered supply_good in a kit AND gate, so
READY falls within the gate's delay of supply_good, and the sampled
brown-out then clears the wake on the next edge. A dip shorter than one
CLK period that no edge samples takes READY low for its length and does
not rerun the wake (datasheet).

Supply monitor
--------------
The monitor compares VDD with a threshold of device thresholds: IMON from
the bias into an nfet diode sets the gate of a pfet comparator on VDD,
which works against a sink of a few IMON; a gain stage, a switched sink
for the hysteresis and a pull-up of bias current on SUPPLY_GOOD follow, an
lvt leaker holds SUPPLY_GOOD low when the bias has stopped, and ENB holds
it low in power-down. Its bench (``supply_monitor``, extraction) judges
twelve falls from VDD crossing the falling trip of a 400 ms ramp to the
interface buffer's output. Three designs were drawn:

* First: one long hvt comparator (1/15) on the comparator node and an
  inverter. 4.16 nA at tt, trips 1.439 and 1.471 V, start 26 us, and 8 of
  12 falls over 50 us at tt (10 ms 143 us, 50 ms 237 us; 10 us to 1.0 V
  80 us). The long channel put about 100 fF on the comparator node, which
  near the trip had 0.1 to 0.2 nA of imbalance to swing about 0.7 V; on a
  fast fall to 1.0 V the bias stops and only about 0.7 nA pulled it down.
* Second: short drain units in front of the long comparator and its sink,
  a pfet gain stage instead of the inverter, and the devices on the fast
  nodes at the band's end (27.5 to 8 fF on the gain stage's output). Fast
  falls met 50 us at every corner, the 10 and 50 ms falls did not (52 to
  162 us), the falling trip spread from 1.352 V (ff_hot) to 1.573 V
  (ss_cold), and SUPPLY_GOOD, 45 fF charged by 0.5 nA, started in 208 to
  257 us, too late for the release's two samples of supply_good.
* Third: a standard-vt comparator of three 0.42/16 pfets with a
  1/0.5 cascode against 3.5 IMON, IMON units of L=8, a power-down switch
  on the gain stage's output, two IMON of pull-up and 7 fF on
  SUPPLY_GOOD. 7.28 nA at tt (above the plan's 5 nA), falling trips 1.352
  to 1.519 V and rising 1.372 to 1.533 V over the corners, hysteresis 14
  to 20 mV, start 10.5 to 75.8 us, and 12 of 48 falls over 90 us: every
  50 ms fall (98 to 146 us), the 10 ms falls at tt and ss_cold, and the
  10 us fall to 1.0 V at tt (103.7 us). READY at the pin is gated by
  supply_good, so the monitor's budget is 90 us rather than 50.

Rejected on the way: lvt gain stages (over 1 nA of leakage at zero drive,
trips moved 57 mV at ss_hot), 0.15 um gain stages (leakage above their sink
at ff_hot), narrow or short hvt comparators (trip below 1.3 V at ff_hot or
model checks failing at ss), a six-unit standard-vt stack (its channel
charge made the 10 us fall take 220 us), and a 0.84/0.25 gain stage, the
best of the sweep, whose gate contact the layout script left unconnected.

The slow falls are limited by the gain stage's switching point: the
comparator node slides with VDD for more than 0.5 V at ss_cold before the
gain stage's pfet turns on, and near the trip a slow fall adds current
only at gm times the rate of fall, so the delay grows with the square root
of the node's charge over gm times that rate. A second stage matched to the
first (a differential stage referenced to VDD, so the comparator node
needs tens of millivolts), damping of the bias's IMON start (it kicks IMON
to about 28 nA at ss_cold and sets the 75.8 us start), or twice the
comparator's current were the next steps.

A fourth design replaces the third in the layout. Compare now drives a pair
of nfets on a tail of one IMON: M17 (0.84/1) has its gate on compare, M18
(0.42/4) has its gate on VDD, and M19 loads M18 with half of IMON from
pgate. M17 is eight times M18, so the tail passes to M18 once compare sits
a few tens of millivolts below VDD, and sense then falls far enough to turn
on the gain stage. Slow falls no longer wait for compare to slide 0.5 V.
The stack's gate area couples IMON to VDD, and a fall of 10 or 100 us pulls
IMON down far enough to stop every sink for about 100 us. A fast-fall
detector covers these falls: hold is charged to VDD through an lvt diode
(M21) and kept on 64 um2 of nfet gate (M20A, M20B), and M23 (lvt,
0.84/1) raises low once VDD has dropped a threshold below hold. Its pfets
sit in an n-well on hold, because hold rises above VDD during the fall, and
M24 cuts the diode's supply in power-down, which holds M23's leakage there
to 30.5 pA at ff_hot (5.3 pA before). The
comparator's sink is about two IMON and the pgate branch two thirds of
IMON, which keeps the current at tt within the third design's with the tail
added. The ``supply_monitor`` bench on the extraction gave (development
runs; the CI runs of 623cf24 and 2223164 gave the same figures):

.. list-table::
   :header-rows: 1

   * - Corner
     - Trips, falling / rising
     - Hysteresis
     - Start
     - Current
     - Power-down leakage
     - Misses
     - Worst delay
   * - tt
     - 1.426 / 1.439 V
     - 13.4 mV
     - 17.1 us
     - 6.88 nA
     - 1.2 pA
     - 0 of 12
     - 40.8 us
   * - ss_cold
     - 1.479 / 1.492 V
     - 12.9 mV
     - 77.6 us
     - 5.36 nA
     - 0.3 pA
     - 0 of 12
     - 76.3 us
   * - ss_hot
     - 1.407 / 1.426 V
     - 18.3 mV
     - 37.3 us
     - 7.28 nA
     - 9.6 pA
     - 0 of 12
     - 87.3 us
   * - ff_hot
     - 1.358 / 1.380 V
     - 21.9 mV
     - 75.9 us
     - 9.75 nA
     - 30.5 pA
     - 0 of 12
     - 76.3 us

The worst delays are the 50 ms falls at ss_hot and the 100 us fall to
1.0 V at ss_cold, where the detector and the pair share the work. At ff_hot
the detector brings supply_good low up to 64 us before VDD crosses the
trip on the falls of 10 and 100 us. Trial decks on the schematic came first:
a pair of 0.42/0.5 and 0.42/2 latched low after the start at ss_hot, an lvt
gain stage moved the falling trip at ff_hot to 1.444 V, and an hvt stack of
two 0.42/4 units met every fall at tt and ss_cold but tripped at 1.28 V at
ff_hot, below the 1.3 V floor. The whole-circuit results with this design
are given under the brown-out on the whole circuit (above).

The monitor's figures carry a numerical spread. The ``supply_monitor``
deck of the CI run at ss_hot, run again by hand with the same ngspice
outside ``signoff sim``, gave a falling trip of 1.4021 V instead of
1.4073 V and supply_good high 38.7 us after the bias enable instead of
37.3 us, and the delay of the 50 ms fall to 1.0 V moved with the trip
(82.1 us instead of 84.0 us). ``signoff sim`` reproduces the CI figures
exactly, so the difference lies in the environment the simulator starts
in, which was not found. A trip that moves 5 mV on a 400 ms ramp under
such a change means the comparator spends milliseconds near its decision
there, which also bears on the 50 ms falls at ss_hot.

Supply sag on the whole circuit
-------------------------------
``make sag`` (extraction; VDD from 1.8 V to 1.0 V over 50 ms and back, EN
high), first run:

* ss_cold: READY fell 151.6 us after VDD crossed the monitor's static trip
  (1.5195 V), stayed low, and rose 4.36 ms after VDD crossed the rising
  trip (1.5325 V), after the count; bias_en stayed high, POR was not
  asserted, and OUT was 0.21 mV below VREF at READY.
* tt: READY fell 110.4 us after VDD crossed the trip (1.4555 V). The por
  cell asserted on the way down (POR up to 1.45 V), which cleared bias_en
  as the plan has it, and released at about 1.40 V on the way up. Its
  release started the 128-cycle count, which ran out while VDD was still
  below the monitor's rising trip, and READY rose 455 us after VDD crossed
  the rising trip (1.4715 V). The sequencer cleared its trust in
  supply_good at POR, so the monitor's return was not counted as the end of
  a brown-out.

With the count held while the wake is on and no supply sample has been
high (sequencer, above), the run at tt gives READY 4.27 ms after VDD
crossed the rising trip, after the count, and OUT 0.57 mV below VREF at
READY; at ss_cold it gives the same figures as before (151.6 us, 4.36 ms,
bias_en steady, OUT 0.18 mV below VREF). With the fourth supply monitor
(below) READY falls 23.0 us (tt) and 19.8 us (ss_cold) after VDD crosses
the trip and rises 4.44 and 4.39 ms after the return, after the count,
with OUT 0.56 and 0.70 mV below VREF at READY. At tt bias_en still follows POR
during the sag, because the por cell's falling level there (about 1.25 V)
lies above 1.0 V; the supply monitor is then unbiased and reads low, which
is what READY needs. bias_en is steady through the sag only where the por
cell holds (ss_cold), and this stays listed.

Both delays miss the 100 us of ``por_brownout`` for the reason given under
the supply monitor.

Model's upper edge without the input filter
-------------------------------------------
The model first wrote the C4 alone, with IN driving C1, and row
``model_upper_edge`` compared it with the core and bias joined the same
way, where the two agreed within 0.5%. The product has the two-section input
filter ahead of C1, which sets most of the upper edge, so the model's edge
lay 19 to 22% above the amplifier's: 15.87 against 13.19 kHz at tt, 12.51
against 10.50 kHz at ss_cold and 20.80 against 17.10 kHz at ff_hot (benches
``model`` and ``ac`` in the CI run of 2223164).
Bench ``model`` now also runs the core and bias fed through the extracted
filter as the top level joins them, and row ``model_whole_upper_edge``
holds the model's edge to that circuit's. On the model without the filter
the row gave 20.3% at tt (``signoff sim`` of bench ``model`` on commit
66c5103).

The model now carries the filter as two RC sections ahead of C1, fitted
from a block run of the extracted filter at each corner. A two-section
ladder fits that run within 3e-7 from 1 to 100 kHz at tt, because the
capacitance-only extraction adds shunt capacitance at the three nodes and
only 0.15 and 0.36 fF across the sections. With
the filter the row gives 1.26% at tt, 1.09% at ss_cold, 1.19% at ss_hot and
1.52% at ff_hot (``signoff sim`` of bench ``model`` on commit a7a4d22).

Of the 1.26% at tt, 0.27% is the C4's own (row ``model_upper_edge``). About
0.46% is the core's input wiring, which the model leaves out: the core's
extraction has 0.11 pF from IN to VSS and 33 fF from IN to OUTF, which
OUT's gain of -10 multiplies, so the core takes 4.77 pF at 1 kHz where the
model's C1 takes 4.34 pF. Adding the difference to the filter's second shunt
moved the model's edge from 13.36 to 13.30 kHz (ac probe of the core and
bias at tt, and the model on the same parameters). The remaining 0.5% was
not traced.

The filter leaves the model's records unchanged within their printed
figures: ``make model-ramp`` gives the same clipped times with and without
it, and ``make model-walk`` moves by less than 0.1 mV in every sample. Its
resistors add their thermal noise at IN, and the model's input noise rose
from 28.7 to 29.7 uVrms at tt against 28.4 uVrms for the transistors
through the filter (``signoff sim`` of bench ``model`` on commits 4964cec
and a7a4d22).
