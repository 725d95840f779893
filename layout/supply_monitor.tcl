# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/supply_monitor.tcl
# writes build/layout/supply_monitor.mag and supply_monitor.gds from the project root

# mirror units on IMON, the comparator's stack and the pull-up mirror
set unit_w 0.42
set unit_l 8
set sink_w 0.47
set stage_sink_w 0.63
set comparator_w 0.42
set comparator_l 16
set cascode_w 1
set cascode_l 0.5
set sink_top_l 1
set pull_l 2
set diode_w 0.42
set diode_l 3
set source_l 4
set pull_w 0.84

# pair, gain stage, logic and the leaker
set pair_w 0.84
set pair_l 1
set reference_l 4
set stage_w 0.42
set stage_l 0.5
set switch_w 0.42
set switch_l 0.5
set leak_l 1

# fast-fall detector
set hold_w 8
set hold_l 4
set charge_l 4
set release_l 4
set detect_w 0.84
set detect_l 1

drc off
snap internal
cellname rename (UNNAMED) supply_monitor

source layout/wiring.tcl
source layout/devices.tcl

# the device procedures of the por script (gate, island, fingers, band), read without its drawing
set script_file [open layout/por.tcl]
set command ""
foreach line [split [read $script_file] "\n"] {
    append command $line "\n"
    if {[info complete $command]} {
        if {[regexp {^proc } $command]} { eval $command }
        set command ""
    }
}
close $script_file

# devices, in bands from the bottom: the gain-stage and hysteresis sinks, the tail with the threshold
# diode and the pull-up sink, the switches, the pair and the comparator's sink, the pmos, then the
# fast-fall detector in a well of its own on hold; the devices on low and compare sit at the left end
# of every band, in an order that keeps their tracks apart, and those on SUPPLY_GOOD and pgate at the
# right end, next to the port field, which keeps the output's track short
set sinks [list \
    [island nfet $stage_sink_w $unit_l {low stage_1 VSS} {IMON IMON}] \
    [island nfet $unit_w $unit_l {VSS hyst_5 hyst_4 hyst_3 hyst_2 hyst_1 hyst} [lrepeat 6 IMON]]]
set pulls [list \
    [island nfet $unit_w $unit_l {tail tail_1 VSS diode_mid IMON} [lrepeat 4 IMON]] \
    [island nfet $unit_w $unit_l {VSS pull_2 pull_1 pgate} [lrepeat 3 IMON]]]
set nmos [list \
    [island nfet $sink_w $sink_top_l {compare sink_mid} {IMON}] \
    [island nfet $switch_w $switch_l {hyst compare} {low}] \
    [island nfet $pair_w $pair_l {VDD tail} {compare}] \
    [island nfet $switch_w $reference_l {tail sense} {VDD}] \
    [island nfet $sink_w $unit_l {sink_mid VSS} {IMON}] \
    [island nfet $switch_w $switch_l {low VSS} {ENB}] \
    [island nfet $hold_w $hold_l {VSS VSS VSS} {hold hold}] \
    [island nfetlvt $switch_w $leak_l {VSS SUPPLY_GOOD} {VSS}] \
    [island nfet $switch_w $switch_l {VSS SUPPLY_GOOD VSS} {low ENB}]]
set pmos [list \
    [island pfet $cascode_w $cascode_l {compare comparator_mid} {IMON}] \
    [island pfet $stage_w $stage_l {low VDD} {sense}] \
    [island pfet $comparator_w $comparator_l {comparator_mid comparator_1 comparator_2 VDD} [lrepeat 3 IMON]] \
    [island pfet $diode_w $source_l {sense VDD} {pgate}] \
    [island pfet $diode_w $diode_l {VDD pgate} {pgate}] \
    [island pfet $pull_w $pull_l {VDD SUPPLY_GOOD} {pgate}]]
# hold rises above VDD during a fast fall, so the detector gets a well of its own on hold; on VDD its
# sources would forward-bias into the well and clamp hold
set detector [list \
    [island pfetlvt $detect_w $detect_l {low hold} {VDD}] \
    [island pfet $switch_w $release_l {VDD hold} {VDD}] \
    [island pfetlvt $switch_w $charge_l {hold charge} {hold}] \
    [island pfet $switch_w $switch_l {charge VDD} {ENB}]]

# every band ends at the right edge of the widest, so the devices at the right ends sit next to
# the port field
proc band_width {islands} {
    set width 1.0
    foreach isl $islands { set width [expr {$width + [island_width $isl] + 1.4}] }
    return $width
}
set right 0
foreach islands [list $sinks $pulls $nmos $pmos $detector] { set right [expr {max($right, [band_width $islands])}] }

set y 1.4
foreach chan {sinks pulls nmos pmos detector} well {"" "" "" VDD hold} {
    set islands [set $chan]
    set x0 [expr {$right - [band_width $islands]}]
    if {$well eq ""} {
        lassign [band $chan $x0 $y $islands] y band_right
    } else {
        lassign [band $chan $x0 $y $islands $well] y band_right
    }
}

# spines: ports in a field on the right, inner nets that leave their channel at the middle of
# their stubs
set ports {VDD VSS ENB IMON SUPPLY_GOOD}
set spine_x [place_spines $ports [expr {$right + 1.5}] {}]
draw_spines $ports $spine_x

write_cell supply_monitor
