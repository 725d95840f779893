Layout
======

The amplifier core and the bias are drawn flat by two Magic Tcl scripts,
``layout/core.tcl`` and ``layout/bias.tcl``, which ``make layout`` runs. The
transistors are painted by the scripts themselves, and only the kit's
res_high_po generator is called, for the resistors. Every device size is a
variable at the top of its script. ``signoff run signoff/core.toml`` checks
both cells with the kit's KLayout deck and Magic's full rules, runs LVS
against ``build/xschem/core.spice`` and ``build/xschem/bias.spice``, and
extracts capacitance only. ``make layout-png`` draws ``doc/core_layout.png``
from the GDS.

.. image:: core_layout.png
   :width: 400

Core
----

The core is 230.5 um by 220.5 um (50,834 um2). From the top it holds the
capacitor array, the adaptation group, the preset switch, the input pair,
the mirror, the replica sinks with their trim switches, cascodes and boost
array, the output stage and the zero resistor. The 26 um Miller capacitor
sits to the right of the array. Every device row sits above a channel of
metal-2 tracks, one per net, which reach metal-3 spines in a field on the
right, where the ports are labelled. FG alone has its spine on the left
edge, and the array's FG line comes down the array's side on metal 4, away
from IN, OUT and the switch drivers. VSS is the only substrate ground.

.. list-table::
   :header-rows: 1

   * - Structure
     - Arrangement
   * - C1, C2
     - A 2 x 11 core of 10 um units inside a ring of 30 dummies (4 x 13 units
       at a 13 um pitch). C2 is the centre column of both rows. One metal-4
       line between the rows joins every top plate to FG.
   * - Input pair
     - One diffusion laid out AABBBBAA twice, eight fingers of 8 um by 8 um
       per device, with a dummy tied to ITAIL at each end. FG gates are
       contacted above the row and VREF gates below.
   * - Mirror
     - Each side is a stack of two 20 um long devices in four rows ordered
       ABBA, with a VSS dummy at each end of every row.
   * - Adaptation group
     - The two 200-unit replica blocks (MRT with its well on OUTF, MRI with
       its well on VREF) are mirrored about the pair row. The pair's well,
       which is S, is 0.86 um by 6.3 um with a butted tie between the two
       sources, and S carries 0.97 fF in the extraction.
   * - Boost sinks
     - One array of two rows of 5.5 um fingers, T and I alternating.
   * - Preset switch
     - Each switch is two fingers around a shared FG column, with its dummy
       split into halves on either side, so the switch is symmetric about FG.

The extraction gives FG 308 fF in all: 217 fF to IN (5.4% of C1), 23 fF to
OUTF (5.8% of C2, so the ratio holds), 40 fF to VSS, 12 fF to ITAIL and
2.4 fF to each of PRESET and PRESETB. FG has no capacitance to OUT.

Bias
----

The bias is 223.9 um by 48.3 um (10,805 um2). The beta multiplier's nfet
units sit in one band in the order M2A/M2B, M1, M2C/M2D, the output mirrors
in the bands above, and the pfet mirror in the top band between the halves
of M13. The resistor is 48 res_high_po segments of 42.1 um joined in series,
with a dummy strip on VSS at each end. The start-up devices are grouped at
one end so that the start-up node x carries 6.5 fF.

Power-on clear
--------------

The por cell is drawn in ``layout/por.tcl`` with the same wiring procedures
and has 30 transistors and six cap_mim_m3_1 capacitors in 3,579 um2. VDD,
VSS and POR are labelled on metal3 and the cell has one substrate ground.
``signoff run signoff/core.toml`` judges it with the core and the bias.

Input filter
------------

The input filter is drawn in ``layout/input_filter.tcl`` and is 237.5 um by
46.8 um (11,118 um2). Its two series resistors are res_high_po snakes of
four segments each, 33.355 um for the first (130 um) and 43.355 um for the
second (170 um), drawn side by side with both heads of each at its bottom,
where the two MID heads are joined on metal1. The shunt capacitors are 20
by 20 um cap_mim_m3_1 units in two arrays of two rows, seven columns on MID
to the right of the resistors and three on INF to their left, each on a
metal3 plate at VSS with its top plates joined on metal4 to its node's pad.
A metal3 strap along the top edge joins the two plates, and a substrate tie
under the INF plate's left edge is the cell's one ground. Extraction reads a
four-segment snake 3.42 um shorter than its segments, which the script
adds back. IN, INF and VSS are labelled on metal3.

The preset switch's dummies have their gates on FG and their diffusions on
the opposite control, and a minimum lvt pfet with both diffusions on FG
closes the pfet row, so that FG's n+ and p+ junctions balance (design
notes).
