# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl
# writes build/layout/bias.mag and bias.gds from the project root

# mirror and multiplier units
set unit_w 4
set unit_l 16

# the monitor's feed, narrow units in series
set feed_w 1

# switches and start-up
set switch_w 0.42
set switch_l 0.5
set inject_l 4
set charge_l 4
set hold_w 2
set hold_l 2

# resistor: segments in series plus a dummy strip at each end
set res_w 0.35
set res_total_l 2020.8
set res_segments 48
set res_pitch 0.83

set band_gap 3.0

drc off
snap internal
cellname rename (UNNAMED) bias

source layout/wiring.tcl
source layout/devices.tcl

proc contact_type {type} { return [dict get {nfet ndc pfet pdc} $type] }
proc diff_type {type} { return [dict get {nfet ndiff pfet pdiff} $type] }

# gate with its poly contact above (top) or below (bottom) the diffusion; returns the contact's y range
proc gate {xg yd w l side} {
    set xm [expr {$xg + $l / 2.0}]
    set pcw [contact_width $l]
    set pw [expr {min($l, $pcw + 0.1)}]
    if {$side eq "top"} {
        rect poly $xg [expr {$yd - 0.13}] [expr {$xg + $l}] [expr {$yd + $w + 0.2}]
        rect poly [expr {$xm - $pw / 2.0}] [expr {$yd + $w + 0.17}] [expr {$xm + $pw / 2.0}] [expr {$yd + $w + 0.5}]
        set y0 [expr {$yd + $w + 0.25}]
    } else {
        rect poly $xg [expr {$yd - 0.2}] [expr {$xg + $l}] [expr {$yd + $w + 0.13}]
        rect poly [expr {$xm - $pw / 2.0}] [expr {$yd - 0.5}] [expr {$xm + $pw / 2.0}] [expr {$yd - 0.17}]
        set y0 [expr {$yd - 0.42}]
    }
    rect pc [expr {$xm - $pcw / 2.0}] $y0 [expr {$xm + $pcw / 2.0}] [expr {$y0 + 0.17}]
    return [list $y0 [expr {$y0 + 0.17}]]
}

# an island: one diffusion with columns (nets) and gates (net side) between them;
# a column named _net is the uncontacted middle of a stack
proc island {type w l cols gates} {
    return [dict create type $type w $w l $l cols $cols gates $gates]
}

proc island_width {isl} {
    return [expr {[llength [dict get $isl cols]] * 0.34 + [llength [dict get $isl gates]] * [dict get $isl l]}]
}

# a row of islands from x0 above a channel of m2 tracks, the tie's track nearest the devices and
# then the nets in first; returns the band's top and right edge
proc band {chan x0 y0 islands {well ""} {first {}}} {
    global track_y
    set tie_net [expr {$well eq "" ? "VSS" : $well}]
    set nets [concat [list $tie_net] $first]
    foreach isl $islands {
        foreach n [dict get $isl cols] { if {[string index $n 0] ne "_" && $n ni $nets} { lappend nets $n } }
        foreach g [dict get $isl gates] { if {[lindex $g 0] ni $nets} { lappend nets [lindex $g 0] } }
    }
    set n [llength $nets]
    for {set k 0} {$k < $n} {incr k} {
        set track_y($chan,[lindex $nets $k]) [expr {$y0 + 0.3 + ($n - 1 - $k) * 0.6}]
    }
    set yd [expr {$y0 + $n * 0.6 + 1.9}]
    set x [expr {$x0 + 2.0}]
    set wmax 0
    set tie_x [list [expr {$x0 + 1.2}]]
    foreach isl $islands {
        dict with isl {}
        set wmax [expr {max($wmax, $w)}]
        rect [diff_type $type] $x $yd [expr {$x + [island_width $isl]}] [expr {$yd + $w}]
        set strips [dict create]
        for {set i 0} {$i < [llength $cols]} {incr i} {
            set net [lindex $cols $i]
            if {[string index $net 0] ne "_"} {
                set xm [column $type $x $yd $w 0.34]
                stub $chan $net $xm [expr {$yd + 0.29}]
                if {$net eq $tie_net} { lappend tie_x $xm }
            }
            set x [expr {$x + 0.34}]
            if {$i < [llength $gates]} {
                set ys [gate $x $yd $w $l [lindex $gates $i 1]]
                dict lappend strips [lindex $gates $i] [expr {$x + $l / 2.0}] $ys
                set x [expr {$x + $l}]
            }
        }
        set pcw [contact_width $l]
        dict for {key points} $strips {
            set xs {}
            foreach {xm ys} $points { lappend xs $xm }
            lassign $ys sy0 sy1
            set xa [expr {[tcl::mathfunc::min {*}$xs] - $pcw / 2.0 - 0.08}]
            set xb [expr {[tcl::mathfunc::max {*}$xs] + $pcw / 2.0 + 0.08}]
            set xd [lindex $xs 0]
            rect li $xa [expr {$sy0 - 0.01}] $xb [expr {$sy1 + 0.01}]
            rect mcon [expr {$xd - 0.085}] $sy0 [expr {$xd + 0.085}] $sy1
            stub $chan [lindex $key 0] $xd [expr {$sy1 + 0.06}]
        }
        set x [expr {$x + 1.4}]
    }
    # substrate or well tie along the whole band
    set tap [expr {$well eq "" ? "psd" : "nsd"}]
    rect $tap [expr {$x0 + 0.9}] [expr {$yd - 1.2}] [expr {$x - 1.0}] [expr {$yd - 0.78}]
    rect li [expr {$x0 + 0.9}] [expr {$yd - 1.075}] [expr {$x - 1.0}] [expr {$yd - 0.905}]
    foreach xm $tie_x {
        rect [expr {$well eq "" ? "psc" : "nsc"}] [expr {$xm - 0.085}] [expr {$yd - 1.075}] [expr {$xm + 0.085}] [expr {$yd - 0.905}]
        rect mcon [expr {$xm - 0.085}] [expr {$yd - 1.075}] [expr {$xm + 0.085}] [expr {$yd - 0.905}]
    }
    # more tap contacts keep every diffusion within latch-up reach; li joins them, and they get
    # no mcon because other nets' m1 stubs cross the tie
    for {set xt [expr {$x0 + 4.0}]} {$xt < $x - 1.5} {set xt [expr {$xt + 4.0}]} {
        set clear 1
        foreach xm $tie_x { if {abs($xm - $xt) < 0.5} { set clear 0 } }
        if {$clear} {
            rect [expr {$well eq "" ? "psc" : "nsc"}] [expr {$xt - 0.085}] [expr {$yd - 1.075}] [expr {$xt + 0.085}] [expr {$yd - 0.905}]
        }
    }
    stub $chan $tie_net [expr {$x0 + 1.2}] [expr {$yd - 0.845}]
    if {$well ne ""} {
        rect nwell [expr {$x0 + 0.72}] [expr {$yd - 1.38}] [expr {$x - 0.82}] [expr {$yd + $wmax + 0.18}]
    }
    return [list [expr {$yd + $wmax + 0.9}] [expr {$x - 1.0}]]
}

# one stack of two units, upper drain first
proc stack {drain mid source gnet} {
    global unit_w unit_l
    return [island nfet $unit_w $unit_l [list $drain $mid $source] [list [list $gnet top] [list $gnet top]]]
}

# two stacks mirrored about a shared column
proc stack_pair {out_a mid_a shared mid_b out_b} {
    global unit_w unit_l
    set g {vn top}
    return [island nfet $unit_w $unit_l [list $out_a $mid_a $shared $mid_b $out_b] [list $g $g $g $g]]
}

# resistor segments side by side; the generator draws at the origin, so it goes first
set res_seg_l [on_grid [expr {$res_total_l / $res_segments}]]
set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set params l $res_seg_l
dict set params nx [expr {$res_segments + 2}]
dict set params guard 0
set params [sky130::sky130_fd_pr__res_high_po_0p35_check $params]
box 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p35_draw $params
select top cell
lassign [box values] bx0 by0 bx1 by1
set res_x 1.0
set res_y 2.0
box [expr {$bx0 / 200.0}]um [expr {$by0 / 200.0}]um [expr {$bx1 / 200.0}]um [expr {$by1 / 200.0}]um
select area
move to ${res_x}um ${res_y}um
select clear
set res_top [on_grid [expr {$res_y + ($by1 - $by0) / 200.0}]]
set res_right [on_grid [expr {$res_x + ($bx1 - $bx0) / 200.0}]]

# end pads: the chain turns at alternate ends, vr and VSS both leave at the bottom
set_tracks res 0 {VSS vr}
set bottom [expr {$res_y + 0.03}]
set top [expr {$res_top - 0.03}]
for {set i 0} {$i <= $res_segments + 1} {incr i} {
    set xs($i) [expr {$res_x + $res_w / 2.0 + $i * $res_pitch}]
}
for {set i 1} {$i < $res_segments} {incr i} {
    if {$i % 2} { set y0 [expr {$top - 0.5}]; set y1 $top } else { set y0 $bottom; set y1 [expr {$bottom + 0.5}] }
    rect m1 [expr {$xs($i) - 0.125}] $y0 [expr {$xs([expr {$i + 1}]) + 0.125}] $y1
}
stub res vr $xs(1) [expr {$bottom + 0.3}]
stub res VSS $xs($res_segments) [expr {$bottom + 0.3}]
# dummy strips tied to VSS at both ends
foreach i [list 0 [expr {$res_segments + 1}]] {
    stub res VSS $xs($i) $top
}

# devices, in bands from the bottom: multiplier, output sinks, pmos outputs, pmos mirror; the
# start-up devices sit at the left of the middle bands so that x stays short
set multiplier [list \
    [stack_pair vr _s2a vp _s2b vr] \
    [stack vn _s1 VSS vn] \
    [stack_pair vr _s2c vp _s2d vr]]
set outn [list \
    [island nfet $hold_w $hold_l {VSS VSS} {{x top}}] \
    [island nfet $switch_w $switch_l {x VSS vn} {{ENB top} {ENB top}}] \
    [island nfet $switch_w $switch_l {pm VSS} {{EN top}}] \
    [stack_pair IABN s16 VSS s16 IABN] \
    [stack_pair IREFP _s17 VSS _s18 vq]]
set p_out [list \
    [island pfet $switch_w $charge_l {x VDD} {{vp top}}] \
    [island pfet $switch_w $inject_l {vn sa} {{x top}}] \
    [island pfet $switch_w $switch_l {sa VDD} {{ENB top}}] \
    [island pfet $switch_w $switch_l {vp pm} {{x top}}] \
    [island pfet $switch_w $switch_l {vp VDD vq} {{EN top} {EN top}}] \
    [island pfet $unit_w $unit_l {IREFN VDD IABP VDD} [lrepeat 3 {vp top}]] \
    [island pfet $unit_w $unit_l {IREP VDD vq VDD vq VDD vq} [lrepeat 6 {vq top}]] \
    [island pfet $feed_w $unit_l {VDD _imon_mid _imon_low IMON} [lrepeat 3 {vq top}]]]
set p_mirror [list \
    [island pfet $unit_w $unit_l {VDD ITAIL VDD ITAIL VDD} [lrepeat 4 {vp top}]] \
    [island pfet $unit_w $unit_l {vp VDD vn} [lrepeat 2 {vp top}]] \
    [island pfet $unit_w $unit_l {VDD ITAIL VDD ITAIL VDD} [lrepeat 4 {vp top}]]]

# x couples into the injector's gate, so its track lies next to the tie's
set band_x [expr {$res_right + $band_gap}]
set y 1.4
set right 0
foreach chan {multiplier outn p_out p_mirror} well {"" "" VDD VDD} first {{} {x vq} {x IREP} {}} {
    lassign [band $chan $band_x $y [set $chan] $well $first] y band_right
    set right [expr {max($right, $band_right)}]
}
set height [expr {max($y, $res_top + 0.5)}]

# spines: ports in a field on the right, inner nets that leave their channel at the middle of
# their stubs, which keeps the slow nodes' tracks short
set ports {VDD VSS EN ENB ITAIL IABP IABN IREFP IREFN IREP IMON}
set spine_x [place_spines $ports [expr {$right + 1.5}] {}]
draw_spines $ports $spine_x

write_cell bias
