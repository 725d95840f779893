# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/supply_monitor.tcl
# writes build/layout/supply_monitor.mag and supply_monitor.gds from the project root

# long mirror units on IMON, the comparator and the pull-up diode
set unit_w 0.42
set unit_l 16
set sink_w 0.84
set comparator_w 1
set comparator_l 20
set cascode_l 0.5
set sink_top_l 1
set pull_l 8
set diode_w 0.84
set pull_w 0.84

# gain stage, logic and the leaker
set stage_w 1
set stage_l 0.5
set switch_w 0.42
set switch_l 0.5
set leak_l 1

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

# the comparator is hvt, which the por script does not draw
proc contact_type {type} { return [dict get {nfet ndc nfetlvt ndc pfet pdc pfethvt pdc} $type] }
proc diff_type {type} { return [dict get {nfet ndiff nfetlvt ndiff pfet pdiff pfethvt pdiff} $type] }
rename gate por_gate
proc gate {type xg yd w l} {
    set ys [por_gate $type $xg $yd $w $l]
    if {$type eq "pfethvt"} { rect pfethvt $xg $yd [expr {$xg + $l}] [expr {$yd + $w}] }
    return $ys
}

# devices, in bands from the bottom: the gain-stage and hysteresis sinks, the pull-up sink with the
# threshold diode, the switches and the comparator's sink, then the pmos; the devices on low and
# compare sit at the left end of every band, which keeps those two nodes' tracks short
set sinks [list \
    [island nfet $unit_w $unit_l {low stage_1 stage_2 stage_3 stage_4 stage_5 VSS hyst_3 hyst_2 hyst_1 hyst} [lrepeat 10 IMON]]]
set pulls [list \
    [island nfet $unit_w $unit_l {pgate pull_1 pull_2 pull_3 pull_4 pull_5 VSS diode_mid IMON} [lrepeat 8 IMON]]]
set nmos [list \
    [island nfet $switch_w $switch_l {hyst compare} {low}] \
    [island nfet $sink_w $sink_top_l {compare sink_mid} {IMON}] \
    [island nfet $switch_w $switch_l {SUPPLY_GOOD VSS SUPPLY_GOOD} {low ENB}] \
    [island nfetlvt $switch_w $leak_l {SUPPLY_GOOD VSS} {VSS}] \
    [island nfet $sink_w $unit_l {sink_mid sink_low VSS} [lrepeat 2 IMON]]]
set pmos [list \
    [island pfet $stage_w $stage_l {low VDD} {compare}] \
    [island pfethvt $comparator_w $cascode_l {compare comparator_mid} {IMON}] \
    [island pfethvt $comparator_w $comparator_l {comparator_mid VDD} {IMON}] \
    [island pfet $diode_w $pull_l {pgate VDD} {pgate}] \
    [island pfet $pull_w $pull_l {VDD SUPPLY_GOOD} {pgate}]]

set y 1.4
set right 0
lassign [band sinks 0 $y $sinks] y band_right
set right [expr {max($right, $band_right)}]
lassign [band pulls 0 $y $pulls] y band_right
set right [expr {max($right, $band_right)}]
lassign [band nmos 0 $y $nmos] y band_right
set right [expr {max($right, $band_right)}]
lassign [band pmos 0 $y $pmos VDD] y band_right
set right [expr {max($right, $band_right)}]

# spines: ports in a field on the right, inner nets that leave their channel at the middle of
# their stubs
set ports {VDD VSS ENB IMON SUPPLY_GOOD}
set spine_x [place_spines $ports [expr {$right + 1.5}] {}]
draw_spines $ports $spine_x

write_cell supply_monitor
