# painting and m2 track helpers shared by the layout scripts, sourced from the project root

proc on_grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {type x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $type
}

# m2 tracks per channel
set tracks [dict create]
proc track_point {key x} {
    global tracks
    dict lappend tracks $key $x
}

proc via1 {x y} { rect via1 [expr {$x - 0.13}] [expr {$y + 0.02}] [expr {$x + 0.13}] [expr {$y + 0.28}] }
proc via2 {x ty} { rect via2 [expr {$x - 0.14}] [expr {$ty + 0.01}] [expr {$x + 0.14}] [expr {$ty + 0.29}] }

# m1 from ytop down to the track of net, with a via onto it
proc stub {chan net x ytop} {
    global track_y
    set ty $track_y($chan,$net)
    rect m1 [expr {$x - 0.13}] [expr {$ty - 0.05}] [expr {$x + 0.13}] $ytop
    via1 $x $ty
    track_point [list $chan $net $ty] $x
}

proc set_tracks {chan y0 nets} {
    global track_y
    set k 0
    foreach n $nets {
        set track_y($chan,$n) [expr {$y0 + 0.3 + $k * 0.6}]
        incr k
    }
    return [expr {$y0 + 0.3 + $k * 0.6}]
}

# every m2 track out to its net's spine with a via2; returns the track heights of each spined net
proc route_tracks {spine_x} {
    global tracks
    set spans [dict create]
    dict for {key xs} $tracks {
        lassign $key chan net ty
        set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {[dict exists $spine_x $net]} {
            set sx [dict get $spine_x $net]
            set xa [expr {min($xa, $sx - 0.2)}]
            set xb [expr {max($xb, $sx + 0.2)}]
            via2 $sx $ty
            dict lappend spans $net $ty
        }
        rect m2 $xa $ty $xb [expr {$ty + 0.3}]
    }
    return $spans
}

# spine x of each port in a field from field_x rightwards, and of each inner net that spans two
# channels at the middle of its stubs, moved right until it clears its stubs, the x's in keepout
# and the other spines
proc place_spines {ports field_x keepout} {
    global tracks
    set chans [dict create]
    set stubs [dict create]
    dict for {key xs_track} $tracks {
        lassign $key chan net ty
        dict lappend chans $net $chan
        foreach xt $xs_track { dict lappend stubs $net $xt }
    }
    set spine_x [dict create]
    set i 0
    foreach net $ports {
        dict set spine_x $net [expr {$field_x + $i * 0.9}]
        incr i
    }
    foreach net [lsort [dict keys $chans]] {
        if {$net in $ports || [llength [lsort -unique [dict get $chans $net]]] < 2} { continue }
        set points [lsort -real [dict get $stubs $net]]
        set sx [lindex $points [expr {[llength $points] / 2}]]
        set clear 0
        while {!$clear} {
            set clear 1
            foreach xt $points { if {abs($xt - $sx) < 0.5} { set clear 0 } }
            foreach xt $keepout { if {abs($xt - $sx) < 0.9} { set clear 0 } }
            dict for {other ox} $spine_x { if {abs($ox - $sx) < 0.9} { set clear 0 } }
            if {!$clear} { set sx [expr {$sx + 0.5}] }
        }
        dict set spine_x $net [on_grid $sx]
    }
    return $spine_x
}

# m2 tracks out to their spines, the m3 spines, and each port labelled at the foot of its spine
proc draw_spines {ports spine_x} {
    set spans [route_tracks $spine_x]
    dict for {net ys} $spans {
        set sx [dict get $spine_x $net]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.1}]
        set y1 [expr {max([tcl::mathfunc::max {*}$ys] + 0.4, $y0 + 1.0)}]
        rect m3 [expr {$sx - 0.2}] $y0 [expr {$sx + 0.2}] $y1
    }
    set index 1
    foreach net $ports {
        set sx [dict get $spine_x $net]
        set y0 [expr {[tcl::mathfunc::min {*}[dict get $spans $net]] - 0.1}]
        box [on_grid [expr {$sx - 0.2}]]um [on_grid $y0]um [on_grid [expr {$sx + 0.2}]]um [on_grid [expr {$y0 + 0.4}]]um
        label $net c metal3
        port make $index
        incr index
    }
}

# writes the cell to LAYOUT_DIR (default build/layout); LAYOUT_DRC also prints Magic's full-rule errors
proc write_cell {name} {
    global env
    select top cell
    set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
    file mkdir $out
    save $out/$name.mag
    gds write $out/$name.gds
    if {[info exists env(LAYOUT_DRC)]} {
        drc on
        drc style drc(full)
        drc check
        drc catchup
        puts "drc count [drc list count total]"
        foreach {why boxes} [drc listall why] { puts "drc: $why ([llength $boxes]) [lrange $boxes 0 2]" }
    }
    quit -noprompt
}

# high-resistance poly snake, drawn at the origin
proc draw_snake {seg_l segments} {
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set params l $seg_l
    dict set params nx $segments
    dict set params snake 1
    dict set params guard 0
    set params [sky130::sky130_fd_pr__res_high_po_0p35_check $params]
    box 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw $params
}
