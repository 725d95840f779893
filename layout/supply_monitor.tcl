# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/supply_monitor.tcl
# writes build/layout/supply_monitor.mag and supply_monitor.gds from the project root

# long mirror units on IMON, the comparator and the pull-up diode
set unit_w 0.42
set unit_l 16
set comparator_w 1
set comparator_l 15
set hyst_switch_l 8
set pull_l 8
set diode_w 0.84

# logic and the leaker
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

# devices, in bands from the bottom: the hysteresis and pull-up sinks, the threshold diode, the
# comparator's sink and the logic, then the pmos
set sinks [list \
    [island nfet $unit_w $unit_l {hyst hyst_mid hyst_low VSS pull_low pull_mid pgate} [lrepeat 6 IMON]]]
set nmos [list \
    [island nfet $unit_w $unit_l {IMON diode_mid VSS sink_mid compare} [lrepeat 4 IMON]] \
    [island nfet $switch_w $hyst_switch_l {compare hyst} {low}] \
    [island nfet $switch_w $switch_l {low VSS SUPPLY_GOOD VSS} {compare low ENB}] \
    [island nfetlvt $switch_w $leak_l {SUPPLY_GOOD VSS} {VSS}]]
set pmos [list \
    [island pfethvt $comparator_w $comparator_l {compare VDD} {IMON}] \
    [island pfet $switch_w $switch_l {low VDD} {compare}] \
    [island pfet $diode_w $pull_l {pgate VDD} {pgate}] \
    [island pfet $switch_w $pull_l {VDD SUPPLY_GOOD} {pgate}]]

set y 1.4
set right 0
lassign [band sinks 0 $y $sinks] y band_right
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
