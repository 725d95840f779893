# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/por.tcl
# writes build/layout/por.mag and por.gds from the project root

# leakage sinks: fingers of the reference and of the power-up stack
set sink_finger_w 7.5
set sink_l 4
set ref_fingers 10
set stack_sink_fingers 7

# mirrors, diodes and switches
set mirror_w 1
set mirror_l 2
set boost_w 2
set diode_w 0.42
set diode_l 2
set stack_l 8
set switch_w 0.42
set switch_l 0.5
set pull_w 1
set driver_w 0.84
set driver_l 4
set detect_l 1

# capacitors: sides of the top plates
set pbias_cap 2
set sink_cap 2
set clamp_cap 2.5
set undervolt_cap 2
set feedback_cap 2.5
set hold_cap 4
set plate_margin 1.2

drc off
snap internal
cellname rename (UNNAMED) por

source layout/wiring.tcl
source layout/devices.tcl

proc contact_type {type} { return [dict get {nfet ndc nfetlvt ndc pfet pdc pfetlvt pdc} $type] }
proc diff_type {type} { return [dict get {nfet ndiff nfetlvt ndiff pfet pdiff pfetlvt pdiff} $type] }

# gate with its poly contact above the diffusion; returns the contact's y range
proc gate {type xg yd w l} {
    set xm [expr {$xg + $l / 2.0}]
    set pcw [contact_width $l]
    set pw [expr {min($l, $pcw + 0.1)}]
    rect poly $xg [expr {$yd - 0.13}] [expr {$xg + $l}] [expr {$yd + $w + 0.2}]
    rect poly [expr {$xm - $pw / 2.0}] [expr {$yd + $w + 0.17}] [expr {$xm + $pw / 2.0}] [expr {$yd + $w + 0.5}]
    if {$type in {nfetlvt pfetlvt}} { rect $type $xg $yd [expr {$xg + $l}] [expr {$yd + $w}] }
    set y0 [expr {$yd + $w + 0.25}]
    rect pc [expr {$xm - $pcw / 2.0}] $y0 [expr {$xm + $pcw / 2.0}] [expr {$y0 + 0.17}]
    return [list $y0 [expr {$y0 + 0.17}]]
}

# an island: one diffusion with columns (nets) and gates between them
proc island {type w l cols gates} {
    return [dict create type $type w $w l $l cols $cols gates $gates]
}

proc island_width {isl} {
    return [expr {[llength [dict get $isl cols]] * 0.34 + [llength [dict get $isl gates]] * [dict get $isl l]}]
}

# alternating source and drain columns for nf fingers of one device
proc fingers {type w l nf src drn gnet} {
    set cols [list $src]
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend cols [expr {$i % 2 ? $src : $drn}]
        lappend gates $gnet
    }
    return [island $type $w $l $cols $gates]
}

# a row of islands from x0 above a channel of m2 tracks, the tie's track nearest the devices;
# well names the n-well's net for pmos, none for nmos on the substrate; returns the top and right edge
proc band {chan x0 y0 islands {well ""}} {
    global track_y
    set tie_net [expr {$well eq "" ? "VSS" : $well}]
    set nets [list $tie_net]
    foreach isl $islands {
        foreach n [dict get $isl cols] { if {$n ni $nets} { lappend nets $n } }
        foreach g [dict get $isl gates] { if {$g ni $nets} { lappend nets $g } }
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
            set xm [column $type $x $yd $w 0.34]
            stub $chan $net $xm [expr {$yd + 0.29}]
            if {$net eq $tie_net} { lappend tie_x $xm }
            set x [expr {$x + 0.34}]
            if {$i < [llength $gates]} {
                set ys [gate $type $x $yd $w $l]
                dict lappend strips [lindex $gates $i] [expr {$x + $l / 2.0}] $ys
                set x [expr {$x + $l}]
            }
        }
        set pcw [contact_width $l]
        dict for {gnet points} $strips {
            set xs {}
            foreach {xm ys} $points { lappend xs $xm }
            lassign $ys sy0 sy1
            set xa [expr {[tcl::mathfunc::min {*}$xs] - $pcw / 2.0 - 0.08}]
            set xb [expr {[tcl::mathfunc::max {*}$xs] + $pcw / 2.0 + 0.08}]
            set xd [lindex $xs 0]
            rect li $xa [expr {$sy0 - 0.01}] $xb [expr {$sy1 + 0.01}]
            rect mcon [expr {$xd - 0.085}] $sy0 [expr {$xd + 0.085}] $sy1
            stub $chan $gnet $xd [expr {$sy1 + 0.06}]
        }
        set x [expr {$x + 1.4}]
    }
    # substrate or well tie along the whole band
    set tap [expr {$well eq "" ? "psd" : "nsd"}]
    set contact [expr {$well eq "" ? "psc" : "nsc"}]
    rect $tap [expr {$x0 + 0.9}] [expr {$yd - 1.2}] [expr {$x - 1.0}] [expr {$yd - 0.78}]
    rect li [expr {$x0 + 0.9}] [expr {$yd - 1.075}] [expr {$x - 1.0}] [expr {$yd - 0.905}]
    foreach xm $tie_x {
        rect $contact [expr {$xm - 0.085}] [expr {$yd - 1.075}] [expr {$xm + 0.085}] [expr {$yd - 0.905}]
        rect mcon [expr {$xm - 0.085}] [expr {$yd - 1.075}] [expr {$xm + 0.085}] [expr {$yd - 0.905}]
    }
    # more tap contacts keep every diffusion within latch-up reach; li joins them, and they get
    # no mcon because other nets' m1 stubs cross the tie
    for {set xt [expr {$x0 + 4.0}]} {$xt < $x - 1.5} {set xt [expr {$xt + 4.0}]} {
        set clear 1
        foreach xm $tie_x { if {abs($xm - $xt) < 0.5} { set clear 0 } }
        if {$clear} {
            rect $contact [expr {$xt - 0.085}] [expr {$yd - 1.075}] [expr {$xt + 0.085}] [expr {$yd - 0.905}]
        }
    }
    stub $chan $tie_net [expr {$x0 + 1.2}] [expr {$yd - 0.845}]
    if {$well ne ""} {
        rect nwell [expr {$x0 + 0.72}] [expr {$yd - 1.38}] [expr {$x - 0.82}] [expr {$yd + $wmax + 0.18}]
    }
    return [list [expr {$yd + $wmax + 0.9}] [expr {$x - 1.0}]]
}

proc via3 {x y} { rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }

# MIM capacitor above the channel chan: the bottom plate (m3) reaches down to its track, the top
# plate (m4) leaves on a tab to an m3 pad beside it; returns the right edge
proc mim {chan x y side top bottom} {
    global plate_margin track_y
    set plate [expr {$side + 2 * $plate_margin}]
    rect m3 $x $y [expr {$x + $plate}] [expr {$y + $plate}]
    set cx [expr {$x + $plate_margin}]
    set cy [expr {$y + $plate_margin}]
    rect mimcap $cx $cy [expr {$cx + $side}] [expr {$cy + $side}]
    rect mimcc [expr {$cx + 0.4}] [expr {$cy + 0.4}] [expr {$cx + $side - 0.4}] [expr {$cy + $side - 0.4}]
    rect m4 [expr {$cx + 0.3}] [expr {$cy + 0.3}] [expr {$cx + $side - 0.3}] [expr {$cy + $side - 0.3}]

    set bx [expr {$x + 0.6}]
    set ty $track_y($chan,$bottom)
    rect m3 [expr {$bx - 0.3}] [expr {$ty - 0.1}] [expr {$bx + 0.3}] $y
    via2 $bx $ty
    track_point [list $chan $bottom $ty] $bx
    lappend ::plate_tabs $bx

    set tx [expr {$x + $plate + 0.9}]
    set tab_y [expr {$cy + $side / 2.0}]
    rect m4 [expr {$cx + $side - 0.6}] [expr {$tab_y - 0.3}] [expr {$tx + 0.3}] [expr {$tab_y + 0.3}]
    via3 $tx $tab_y
    set ty $track_y($chan,$top)
    rect m3 [expr {$tx - 0.3}] [expr {$ty - 0.1}] [expr {$tx + 0.3}] [expr {$tab_y + 0.3}]
    via2 $tx $ty
    track_point [list $chan $top $ty] $tx
    lappend ::plate_tabs $tx
    return [expr {$tx + 0.9}]
}

# devices, in bands from the bottom: the leakage sinks, small nmos, the two pmos diodes, each in a
# well of its own, pmos on VDD, then the capacitors
set ref_half [expr {$ref_fingers / 2}]
set reference_sink [list \
    [fingers nfetlvt $sink_finger_w $sink_l $ref_half VSS sink VSS] \
    [fingers nfetlvt $sink_finger_w $sink_l $ref_half VSS sink VSS]]
set stack_sink [list [fingers nfetlvt $sink_finger_w $sink_l $stack_sink_fingers VSS stack_out VSS]]
set nmos [list \
    [island nfet $switch_w $switch_l {pbias sink} {pbias}] \
    [island nfet $diode_w $diode_l {mid VSS} {mid}] \
    [island nfet $pull_w $switch_l {compare VSS keep} {mid mid}] \
    [island nfet $switch_w $switch_l {compare keep} {hold}] \
    [island nfet $switch_w $switch_l {compare VSS undervolt} {undervolt release}] \
    [island nfet $switch_w $detect_l {undervolt VSS} {stack_out}] \
    [island nfet $switch_w $stack_l {stack_mid stack_out} {stack_mid}] \
    [island nfet $switch_w $switch_l {hold VSS release} {compare hold}] \
    [island nfet $switch_w $switch_l {POR VSS} {release}]]
set pmos [list \
    [island pfet $mirror_w $mirror_l {pbias VDD clamp} {pbias pbias}] \
    [island pfet $boost_w $mirror_l {boost VDD} {pbias}] \
    [island pfet $switch_w $switch_l {boost clamp} {release}] \
    [island pfet $switch_w $switch_l {gate VDD stack} {undervolt release}] \
    [island pfet $switch_w $mirror_l {gate compare} {clamp}] \
    [island pfet $switch_w $mirror_l {feed VDD} {pbias}] \
    [island pfet $switch_w $switch_l {feed undervolt} {release}] \
    [island pfet $pull_w $switch_l {hold VDD} {compare}] \
    [island pfet $switch_w $switch_l {VDD release} {hold}] \
    [island pfetlvt $driver_w $driver_l {VDD POR} {release}] \
    [island pfetlvt $switch_w $driver_l {compare VSS release} {VDD VDD}]]

set y 1.4
set right 0
lassign [band reference_sink 0 $y $reference_sink] y band_right
set right [expr {max($right, $band_right)}]
lassign [band stack_sink 0 $y $stack_sink] y band_right
set right [expr {max($right, $band_right)}]
lassign [band nmos 0 $y $nmos] y band_right
set right [expr {max($right, $band_right)}]
lassign [band clampwell 0 $y [list [island pfet $diode_w $diode_l {clamp mid} {mid}]] clamp] y band_right
set right [expr {max($right, $band_right)}]
lassign [band stackwell 0 $y [list [island pfet $diode_w $stack_l {stack stack_mid} {stack_mid}]] stack] y band_right
set right [expr {max($right, $band_right)}]
lassign [band pmos 0 $y $pmos VDD] y band_right
set right [expr {max($right, $band_right)}]

# capacitors in a row above their own channel; spines keep clear of their m3 tabs
set plate_tabs {}
set cap_nets {VDD VSS pbias sink clamp undervolt release compare hold}
set cap_y [expr {[set_tracks caps $y $cap_nets] + 0.6}]
set x 2.0
set x [mim caps $x $cap_y $pbias_cap VDD pbias]
set x [mim caps [expr {$x + 0.6}] $cap_y $sink_cap VDD sink]
set x [mim caps [expr {$x + 0.6}] $cap_y $clamp_cap clamp VSS]
set x [mim caps [expr {$x + 0.6}] $cap_y $undervolt_cap VDD undervolt]
set x [mim caps [expr {$x + 0.6}] $cap_y $feedback_cap release compare]
set x [mim caps [expr {$x + 0.6}] $cap_y $hold_cap VDD hold]
set right [expr {max($right, $x)}]

# spines: ports in a field on the right, inner nets that leave their channel at the middle of
# their stubs
set ports {VDD VSS POR}
set spine_x [place_spines $ports [expr {$right + 1.5}] $plate_tabs]
draw_spines $ports $spine_x

write_cell por
