# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# writes build/layout/core.mag and core.gds from the project root

# input pair (fingers per device, a multiple of 4) and its stacked mirror
set pair_w 64
set pair_l 8
set pair_fingers 8
set mirror_w 2
set mirror_l 20

# adaptation pair and its replicas
set adapt_w 0.5
set adapt_l 2
set replica_count 200
set replica_columns 20
set adapt_source_w 1.08

# replica sinks and trim switches
set sink_w 1
set sink_l 8
set sink_diode 8
set sink_unit 1
set sink_step 3
set sink_boost 110
set boost_w 5.5
set boost_rows 2
set boost_units 5
set trim_w 0.42
set trim_l 1
set casc_w 20
set casc_l 1
set casc_fingers 4

# output stage
set out_l 1
set mn_w 18
set mn_fingers 18
set mp_w 36
set mp_fingers 18
set hdr_w 4
set hdr_l 0.15
set ref_p_w 2
set ref_n_w 1
set down_l 0.5
set down_w 0.42
set down_out_w 1
set rz_l 373
set rz_segments 8
set cc_side 26

# preset switch
set sw_l 0.5
set swn_w 1.68
set swp_w 3.36
set swn_tie_w 0.42
set swp_tie_w 0.84
set dumn_w 1.3
set dump_w 1.68
set balance_w 0.42

# capacitor array (units, ring of dummies around two rows)
set unit 10
set c1_units 20
set c2_units 2

# device rows are packed up to the width of the capacitor array
set band_width [expr {(($c1_units + $c2_units) / 2 + 2) * ($unit + 3.0) - 4.0}]
set fg_x 0.0

drc off
snap internal
cellname rename (UNNAMED) core

source layout/wiring.tcl

# m1 from ybottom up to the track of net
proc stub_up {chan net x ybottom} {
    global track_y
    set ty $track_y($chan,$net)
    rect m1 [expr {$x - 0.13}] $ybottom [expr {$x + 0.13}] [expr {$ty + 0.35}]
    via1 $x $ty
    track_point [list $chan $net $ty] $x
}

proc contact_type {type} {
    return [dict get {nfet ndc pfet pdc pfetlvt pdc ptap psc ntap nsc} $type]
}
proc diff_type {type} {
    return [dict get {nfet ndiff pfet pdiff pfetlvt pdiff ptap psd ntap nsd} $type]
}

# source or drain column: contact, local interconnect and one mcon at its foot
proc column {type x yd w cw {via 1}} {
    set xm [expr {$x + $cw / 2.0}]
    rect [contact_type $type] [expr {$xm - 0.085}] [expr {$yd + 0.06}] [expr {$xm + 0.085}] [expr {$yd + $w - 0.06}]
    rect li [expr {$xm - 0.085}] [expr {$yd - 0.02}] [expr {$xm + 0.085}] [expr {$yd + $w + 0.02}]
    if {$via} { rect mcon [expr {$xm - 0.085}] [expr {$yd + 0.06}] [expr {$xm + 0.085}] [expr {$yd + 0.23}] }
    return $xm
}

proc contact_width {l} {
    if {$l < 0.5} { return 0.17 }
    return [expr {min(0.5, $l - 0.1)}]
}

# gate with its poly contact above (top) or below (bottom) the diffusion; returns the contact's y range
proc gate {type xg yd w l side} {
    set xm [expr {$xg + $l / 2.0}]
    set pcw [contact_width $l]
    set pw [expr {max($l, $pcw + 0.1)}]
    if {$side eq "top"} {
        rect poly $xg [expr {$yd - 0.13}] [expr {$xg + $l}] [expr {$yd + $w + 0.2}]
        rect poly [expr {$xm - $pw / 2.0}] [expr {$yd + $w + 0.17}] [expr {$xm + $pw / 2.0}] [expr {$yd + $w + 0.5}]
        set y0 [expr {$yd + $w + 0.25}]
    } else {
        rect poly $xg [expr {$yd - 0.2}] [expr {$xg + $l}] [expr {$yd + $w + 0.13}]
        rect poly [expr {$xm - $pw / 2.0}] [expr {$yd - 0.5}] [expr {$xm + $pw / 2.0}] [expr {$yd - 0.17}]
        set y0 [expr {$yd - 0.42}]
    }
    if {$type eq "pfetlvt"} { rect pfetlvt $xg $yd [expr {$xg + $l}] [expr {$yd + $w}] }
    rect pc [expr {$xm - $pcw / 2.0}] $y0 [expr {$xm + $pcw / 2.0}] [expr {$y0 + 0.17}]
    return [list $y0 [expr {$y0 + 0.17}]]
}

# an island: one diffusion with columns cols (nets) and gates (net side) between them
proc island_width {isl} {
    set width 0
    foreach cw [dict get $isl colw] { set width [expr {$width + $cw}] }
    return [expr {$width + [llength [dict get $isl gates]] * [dict get $isl l]}]
}

proc make_island {type w l cols gates} {
    set colw {}
    foreach c $cols { lappend colw 0.34 }
    return [dict create type $type w $w l $l cols $cols gates $gates colw $colw]
}

# a row of islands above a channel of m2 tracks; returns the band's top
proc band {chan y0 islands {well ""} {first {}}} {
    global track_y
    set nets $first
    foreach isl $islands {
        foreach n [dict get $isl cols] { if {$n ni $nets} { lappend nets $n } }
        foreach g [dict get $isl gates] { if {[lindex $g 0] ni $nets} { lappend nets [lindex $g 0] } }
    }
    set tie_net [expr {$well eq "" ? "VSS" : $well}]
    if {$tie_net ni $nets} { lappend nets $tie_net }
    set n [llength $nets]
    for {set k 0} {$k < $n} {incr k} {
        set track_y($chan,[lindex $nets $k]) [expr {$y0 + 0.3 + ($n - 1 - $k) * 0.6}]
    }
    set yd [expr {$y0 + $n * 0.6 + 1.9}]
    set x 2.0
    set wmax 0
    set tie_x [list 1.2]
    foreach isl $islands {
        dict with isl {}
        set wmax [expr {max($wmax, $w)}]
        set x0 $x
        rect [diff_type $type] $x $yd [expr {$x + [island_width $isl]}] [expr {$yd + $w}]
        set strips [dict create]
        for {set i 0} {$i < [llength $cols]} {incr i} {
            set cw [lindex $colw $i]
            set xm [column $type $x $yd $w $cw]
            stub $chan [lindex $cols $i] $xm [expr {$yd + 0.29}]
            if {[lindex $cols $i] eq $tie_net} { lappend tie_x $xm }
            set x [expr {$x + $cw}]
            if {$i < [llength $gates]} {
                lassign [lindex $gates $i] gnet side
                set ys [gate $type $x $yd $w $l $side]
                dict lappend strips [lindex $gates $i] [expr {$x + $l / 2.0}] $ys
                set x [expr {$x + $l}]
            }
        }
        set x1 $x
        set pcw [contact_width $l]
        dict for {key points} $strips {
            lassign $key gnet side
            set xs {}
            foreach {xm ys} $points { lappend xs $xm }
            lassign $ys sy0 sy1
            set xa [expr {[tcl::mathfunc::min {*}$xs] - $pcw / 2.0 - 0.08}]
            set xb [expr {[tcl::mathfunc::max {*}$xs] + $pcw / 2.0 + 0.08}]
            if {$l >= 0.5} {
                set xd [lindex $xs 0]
            } elseif {$side eq "top"} {
                set xb [expr {$x1 + 0.6}]
                set xd [expr {$x1 + 0.435}]
            } else {
                set xa [expr {$x0 - 0.6}]
                set xd [expr {$x0 - 0.435}]
            }
            rect li $xa [expr {$sy0 - 0.01}] $xb [expr {$sy1 + 0.01}]
            rect mcon [expr {$xd - 0.085}] $sy0 [expr {$xd + 0.085}] $sy1
            stub $chan $gnet $xd [expr {$sy1 + 0.06}]
        }
        set x [expr {$x + 1.4}]
    }
    # substrate or well tie along the whole band, within latch-up distance of every device
    set tap [expr {$well eq "" ? "psd" : "nsd"}]
    rect $tap 0.9 [expr {$yd - 1.2}] [expr {$x - 1.0}] [expr {$yd - 0.78}]
    rect li 0.9 [expr {$yd - 1.075}] [expr {$x - 1.0}] [expr {$yd - 0.905}]
    foreach xm $tie_x {
        rect [expr {$well eq "" ? "psc" : "nsc"}] [expr {$xm - 0.085}] [expr {$yd - 1.075}] [expr {$xm + 0.085}] [expr {$yd - 0.905}]
        rect mcon [expr {$xm - 0.085}] [expr {$yd - 1.075}] [expr {$xm + 0.085}] [expr {$yd - 0.905}]
    }
    # more contacts on the tie where long gates keep the tied columns far apart
    for {set xm 6.0} {$xm < $x - 1.3} {set xm [expr {$xm + 5.0}]} {
        set near 0
        foreach xt $tie_x { if {abs($xt - $xm) < 0.6} { set near 1 } }
        if {!$near} {
            rect [expr {$well eq "" ? "psc" : "nsc"}] [expr {$xm - 0.085}] [expr {$yd - 1.075}] [expr {$xm + 0.085}] [expr {$yd - 0.905}]
        }
    }
    stub $chan $tie_net 1.2 [expr {$yd - 0.845}]
    if {$well ne ""} {
        rect nwell 0.72 [expr {$yd - 1.38}] [expr {$x - 0.82}] [expr {$yd + $wmax + 0.18}]
    }
    return [expr {$yd + $wmax + 0.9}]
}

# split devices into islands no wider than the band, then into bands
proc pack {islands} {
    global band_width
    set rows {}
    set row {}
    set width 0
    foreach isl $islands {
        set iw [expr {[island_width $isl] + 1.4}]
        if {$width + $iw > $band_width && [llength $row] > 0} {
            lappend rows $row
            set row {}
            set width 0
        }
        lappend row $isl
        set width [expr {$width + $iw}]
    }
    lappend rows $row
    return $rows
}

# alternating source and drain columns for nf fingers of one device
proc fingers {type w l nf src drn gnet {side top}} {
    set cols [list $src]
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend cols [expr {$i % 2 ? $src : $drn}]
        lappend gates [list $gnet $side]
    }
    return [make_island $type $w $l $cols $gates]
}

# ABBA with a shared drain per finger pair and a dummy at each end, both devices on one diffusion
proc abba {type w l fingers src da ga sa db gb sb dummy} {
    set cols [list $src $src]
    set gates [list [list $dummy top left]]
    for {set k 0} {$k < $fingers / 4} {incr k} {
        foreach {d g s} [list $da $ga $sa $db $gb $sb $db $gb $sb $da $ga $sa] {
            lappend cols $d $src
            lappend gates [list $g $s] [list $g $s]
        }
    }
    lappend cols $src
    lappend gates [list $dummy top right]
    return [make_island $type $w $l $cols $gates]
}

# zero resistor in series with the Miller capacitor; the generator draws at the origin,
# so it is drawn before anything else, turned and moved into place. Extraction takes
# about 0.36 um off the snake at each bend, which the segments make up. Segment lengths
# on an even multiple of 5 nm came out a further 0.66 um short, so an odd one is used.
set rz_seg_l [expr {floor(($rz_l + 0.364 * ($rz_segments - 1)) / $rz_segments * 100.0) / 100.0 + 0.005}]
draw_snake $rz_seg_l $rz_segments
select top cell
lassign [box values] bx0 by0 bx1 by1
box [expr {$bx0 / 200.0}]um [expr {$by0 / 200.0}]um [expr {$bx1 / 200.0}]um [expr {$by1 / 200.0}]um
select area
rotate 90
select top cell
lassign [box values] bx0 by0 bx1 by1
box [expr {$bx0 / 200.0}]um [expr {$by0 / 200.0}]um [expr {$bx1 / 200.0}]um [expr {$by1 / 200.0}]um
select area
move to 4.0um 2.5um
select clear

# both heads sit at the left end once turned, 2.16 um long and 0.35 um wide
set rz_top [expr {2.5 + ($by1 - $by0) / 200.0}]
set track_y(rz,OUT) 0.3
set track_y(rz,CZ) 0.9
foreach net {OUT CZ} xm {4.3 5.86} ym [list 2.675 [expr {$rz_top - 0.175}]] {
    rect mcon [expr {$xm - 0.085}] [expr {$ym - 0.085}] [expr {$xm + 0.085}] [expr {$ym + 0.085}]
    stub rz $net $xm [expr {$ym + 0.145}]
}
set y [on_grid [expr {$rz_top + 1.0}]]


# output stage nfets; the start switch comes last, so that ENB's track runs beside N1O
# and not beside IABP, whose kick at the enable would start MP hard
set finger_n [expr {$mn_w / double($mn_fingers)}]
set outn [list \
    [fingers nfet $finger_n $out_l $mn_fingers VSS OUT IABN] \
    [make_island nfet $down_out_w $down_l {OUT VSS} {{PULLDOWN top}}] \
    [make_island nfet $down_w $down_l {IABN VSS} {{PULLDOWN top}}] \
    [make_island nfet $ref_n_w $out_l {IABP IABN} {{IREFN top}}] \
    [make_island nfet $ref_n_w $out_l {VSS N1O} {{N1O top}}] \
    [make_island nfet $ref_n_w $out_l {N1O IREFN} {{IREFN top}}] \
    [make_island nfet $down_w $down_l {IABN N1O} {{ENB top}}]]
set y [band outn $y $outn]

# output stage pfets, tied to VDD
set finger_p [expr {$mp_w / double($mp_fingers)}]
set outp [list \
    [fingers pfetlvt $finger_p $out_l $mp_fingers VDDO OUT IABP] \
    [make_island pfet $hdr_w $hdr_l {VDD VDDO} {{ENB top}}] \
    [make_island pfetlvt $ref_p_w $out_l {IABP IABN} {{IREFP top}}] \
    [make_island pfetlvt $ref_p_w $out_l {VDD P1} {{P1 top}}] \
    [make_island pfetlvt $ref_p_w $out_l {P1 IREFP} {{IREFP top}}] \
    [make_island pfet $down_w $down_l {P1 IABP} {{EN top}}]]
set y [band outp $y $outp VDD]


# replica sinks, trim switches and cascodes, T and I sides interleaved
# the diode is split in islands of 16 fingers, which fit the array's width
set sinks {}
for {set i 0} {$i < $sink_diode} {incr i 16} {
    lappend sinks [fingers nfet $sink_w $sink_l [expr {min(16, $sink_diode - $i)}] VSS IREP IREP]
}
foreach g {GT GI} {
    lappend sinks [fingers nfet [expr {$casc_w / double($casc_fingers)}] $casc_l $casc_fingers ${g}C $g IREP]
}
foreach g {GT GI} { lappend sinks [fingers nfet $sink_w $sink_l $sink_unit VSS ${g}C IREP] }
foreach g {GT GI} {
    lappend sinks [fingers nfet $sink_w $sink_l $sink_unit VSS ${g}1 IREP]
    lappend sinks [make_island nfet $trim_w $trim_l [list ${g}C ${g}1] {{TRIM0 top}}]
}
foreach g {GT GI} {
    lappend sinks [fingers nfet $sink_w $sink_l $sink_step VSS ${g}2 IREP]
    lappend sinks [make_island nfet $trim_w $trim_l [list ${g}C ${g}2] {{TRIM1 top}}]
    lappend sinks [fingers nfet $sink_w $sink_l $sink_step VSS ${g}3 IREP]
    lappend sinks [make_island nfet $trim_w $trim_l [list ${g}4 ${g}3] {{TRIM0 top}}]
    lappend sinks [make_island nfet $trim_w $trim_l [list ${g}C ${g}4] {{TRIM1 top}}]
}
foreach g {GT GI} {
    lappend sinks [make_island nfet $trim_w $trim_l [list $g ${g}B] {{BOOST top}}]
    lappend sinks [make_island nfet $trim_w $trim_l [list $g ${g}F] {{BOOST_FULL top}}]
}
set k 0
foreach row [pack $sinks] {
    set y [band sink[incr k] $y $row]
}

# boost sinks: one array with T and I fingers alternating along every row, each column on one
# m1 stripe through all rows, gate strips tied to a stripe on the left, substrate ties at both ends
proc sink_block {chan y0 x0 w l rows unit_drains gnet} {
    set units [llength $unit_drains]
    set pitch [expr {$w + 0.85}]
    set yd0 [expr {$y0 + 0.9}]
    set col_nets [list VSS]
    foreach drains $unit_drains { lappend col_nets [lindex $drains 0] VSS [lindex $drains 1] VSS }
    set pcw [contact_width $l]
    set width [expr {[llength $col_nets] * 0.34 + 4 * $units * $l}]
    set xg [expr {$x0 - 0.5}]
    for {set r 0} {$r < $rows} {incr r} {
        set yd [expr {$yd0 + $r * $pitch}]
        set x $x0
        rect ndiff $x0 $yd [expr {$x0 + $width}] [expr {$yd + $w}]
        set xs {}
        for {set i 0} {$i < [llength $col_nets]} {incr i} {
            lappend xs [column nfet $x $yd $w 0.34]
            set x [expr {$x + 0.34}]
            if {$i < [llength $col_nets] - 1} {
                lassign [gate nfet $x $yd $w $l top] sy0 sy1
                set x [expr {$x + $l}]
            }
        }
        rect li [expr {$xg - 0.13}] [expr {$sy0 - 0.01}] [expr {$x - 0.34 - ($l - $pcw) / 2.0 + 0.08}] [expr {$sy1 + 0.01}]
        rect mcon [expr {$xg - 0.085}] $sy0 [expr {$xg + 0.085}] $sy1
    }
    set ytop [expr {$yd0 + ($rows - 1) * $pitch + $w + 1.27}]
    foreach yt [list $y0 [expr {$ytop - 0.42}]] {
        rect psd $x0 $yt [expr {$x0 + $width}] [expr {$yt + 0.42}]
        rect li [expr {$x0 - 0.1}] [expr {$yt + 0.125}] [expr {$x0 + $width + 0.1}] [expr {$yt + 0.295}]
        foreach xm $xs net $col_nets {
            if {$net ne "VSS"} { continue }
            rect psc [expr {$xm - 0.085}] [expr {$yt + 0.125}] [expr {$xm + 0.085}] [expr {$yt + 0.295}]
            rect mcon [expr {$xm - 0.085}] [expr {$yt + 0.125}] [expr {$xm + 0.085}] [expr {$yt + 0.295}]
        }
    }
    foreach xm $xs net $col_nets { stub $chan $net $xm [expr {$ytop - 0.06}] }
    stub $chan $gnet $xg [expr {$yd0 + ($rows - 1) * $pitch + $w + 0.48}]
    return [expr {$ytop + 0.5}]
}

# units on the full boost alone interleave with those on the whole boost
if {abs($boost_rows * $boost_units * 2 * $boost_w - $sink_boost) > 0.01} { error "boost array must hold sink_boost unit widths a side" }
set boost_drains {{GTF GIF} {GTB GIB} {GTF GIF} {GTB GIB} {GTF GIF}}
if {[llength $boost_drains] != $boost_units} { error "boost array needs drains for each of its units" }
set y [set_tracks boost $y {IREP GIB GTB GIF GTF VSS}]
set y [sink_block boost [expr {$y + 0.5}] 2.0 $boost_w $sink_l $boost_rows $boost_drains IREP]

# input mirror, each side a stack of two devices, in four rows A B B A with dummies at the row ends
proc stack_unit {w l top mid} {
    return [make_island nfet $w $l [list VSS VSS $mid $top $mid VSS VSS] \
        [list {VSS top left} {N1P top} {N1P top} {N1P top} {N1P top} {VSS top right}]]
}
set finger_m [expr {$mirror_w / 4.0}]
set k 0
foreach {top mid} {N1P S3 IABN S4 IABN S4 N1P S3} {
    set y [band mirror[incr k] $y [list [stack_unit $finger_m $mirror_l $top $mid]]]
}

# input pair, ABBA with a dummy at each end
set finger_pair [expr {$pair_w / double($pair_fingers)}]
set y [band pair $y [list \
    [abba pfetlvt $finger_pair $pair_l $pair_fingers ITAIL N1P FG top IABN VREF bottom ITAIL]] ITAIL FG]

# preset switch, each side split in two fingers around its FG column, ties at the ends.
# FG and OUTF take the channel's first tracks with quiet nets beside them, away from the
# preset controls, whose edges would otherwise kick OUT at the release.
# The dummies' gates sit on FG and their diffusions on the opposite control, so FG carries
# no diffusion but the switch's own; a p+ island on VDD's well balances the switch's n+.
proc preset_row {type w_switch w_tie w_dummy on off on_out tie {w_balance 0}} {
    global sw_l
    set half [expr {$w_dummy / 2.0}]
    set row [list \
        [make_island $type $half $sw_l [list $off $off] {{FG top}}] \
        [make_island $type [expr {$w_switch / 2.0}] $sw_l {M FG M} [list [list $on top] [list $on top]]] \
        [make_island $type $half $sw_l [list $off $off] {{FG top}}] \
        [make_island $type [expr {$w_switch / 2.0}] $sw_l {OUTF M OUTF} [list [list $on_out top] [list $on_out top]]] \
        [make_island $type $w_tie $sw_l {M VREF} [list [list $tie top]]]]
    if {$w_balance > 0} {
        lappend row [make_island $type $w_balance $sw_l {FG FG} {{VDD top}}]
    }
    return $row
}
set row [preset_row nfet $swn_w $swn_tie_w $dumn_w PRESET PRESETB PRESET_OUT HOLD]
set y [band presetn $y $row "" {FG M OUTF VREF}]
set row [preset_row pfetlvt $swp_w $swp_tie_w $dump_w PRESETB PRESET PRESET_OUTB HOLDB $balance_w]
set y [band presetp $y $row VDD {FG M OUTF VREF}]

# replica rows: every column runs on one m1 stripe through all rows, gates tie to the drain
# stripes, and a well tie row closes the block at each end
proc replica_block {chan y0 x0 w l rows cols src gnet down} {
    global track_y
    set pitch [expr {$w + 0.85}]
    set yd0 [expr {$y0 + 0.9}]
    set col_nets [list $src $src]
    for {set i 0} {$i < $cols} {incr i} { lappend col_nets [expr {$i % 2 ? $src : $gnet}] }
    lappend col_nets $src
    set pcw [contact_width $l]
    set width [expr {[llength $col_nets] * 0.34 + ($cols + 2) * $l}]
    for {set r 0} {$r < $rows} {incr r} {
        set yd [expr {$yd0 + $r * $pitch}]
        set x $x0
        rect pdiff $x0 $yd [expr {$x0 + $width}] [expr {$yd + $w}]
        set xs {}
        set gx {}
        for {set i 0} {$i < [llength $col_nets]} {incr i} {
            lappend xs [column pfet $x $yd $w 0.34]
            set x [expr {$x + 0.34}]
            if {$i < [llength $col_nets] - 1} {
                lassign [gate pfet $x $yd $w $l top] sy0 sy1
                lappend gx [expr {$x + $l / 2.0}]
                set x [expr {$x + $l}]
            }
        }
        rect li [expr {[lindex $gx 1] - $pcw / 2.0 - 0.08}] [expr {$sy0 - 0.01}] [expr {[lindex $gx end-1] + $pcw / 2.0 + 0.08}] [expr {$sy1 + 0.01}]
        for {set i 2} {$i < [llength $col_nets] - 2} {incr i 2} {
            set xm [lindex $xs $i]
            rect mcon [expr {$xm - 0.085}] $sy0 [expr {$xm + 0.085}] $sy1
        }
        foreach g [list [lindex $gx 0] [lindex $gx end]] c [list [lindex $xs 1] [lindex $xs end-1]] {
            rect li [expr {min($g - $pcw / 2.0 - 0.08, $c - 0.085)}] [expr {$sy0 - 0.01}] [expr {max($g + $pcw / 2.0 + 0.08, $c + 0.085)}] [expr {$sy1 + 0.01}]
            rect mcon [expr {$c - 0.085}] $sy0 [expr {$c + 0.085}] $sy1
        }
    }
    set ytop [expr {$yd0 + ($rows - 1) * $pitch + $w + 1.27}]
    foreach yt [list $y0 [expr {$ytop - 0.42}]] {
        rect nsd $x0 $yt [expr {$x0 + $width}] [expr {$yt + 0.42}]
        rect li [expr {$x0 - 0.1}] [expr {$yt + 0.125}] [expr {$x0 + $width + 0.1}] [expr {$yt + 0.295}]
        foreach xm $xs net $col_nets {
            if {$net ne $src} { continue }
            rect nsc [expr {$xm - 0.085}] [expr {$yt + 0.125}] [expr {$xm + 0.085}] [expr {$yt + 0.295}]
            rect mcon [expr {$xm - 0.085}] [expr {$yt + 0.125}] [expr {$xm + 0.085}] [expr {$yt + 0.295}]
        }
    }
    foreach xm $xs net $col_nets {
        if {$down} { stub $chan $net $xm [expr {$ytop - 0.06}] } else { stub_up $chan $net $xm [expr {$y0 + 0.06}] }
    }
    rect nwell [expr {$x0 - 0.18}] [expr {$y0 - 0.18}] [expr {$x0 + $width + 0.18}] [expr {$ytop + 0.18}]
    return [list $ytop [expr {$x0 + $width}]]
}

# adaptation pair between the two replica blocks, VREF side below and OUTF side above
if {$replica_count % $replica_columns} { error "replica_count must be a multiple of replica_columns" }
set replica_rows [expr {$replica_count / $replica_columns}]
set group_x 2.0
set y [expr {[set_tracks adapt_low $y {}] + 0.5}]
set block_h [expr {0.9 + ($replica_rows - 1) * ($adapt_w + 0.85) + $adapt_w + 1.27}]
set mri_y [expr {$y + 0.2}]
set y [set_tracks mri [expr {$mri_y + $block_h + 0.5}] {GI VREF}]
set y [set_tracks mri_pair $y {GI}]
lassign [replica_block mri $mri_y $group_x $adapt_w $adapt_l $replica_rows $replica_columns VREF GI 0] y_mri group_right

set pair_width [expr {0.68 + 2 * $adapt_l + $adapt_source_w}]
set px [on_grid [expr {($group_x + $group_right - $pair_width) / 2.0}]]
set yd [expr {$y + 1.2}]
# S is a butted well tie between the two sources, so its well is no larger than the pair
set xs [expr {$px + 0.34 + $adapt_l}]
set xt [expr {$xs + $adapt_source_w - 0.34}]
rect pdiff $px $yd [expr {$xs + 0.34}] [expr {$yd + $adapt_w}]
rect nsd [expr {$xs + 0.34}] $yd $xt [expr {$yd + $adapt_w}]
rect pdiff $xt $yd [expr {$px + $pair_width}] [expr {$yd + $adapt_w}]
set x_fg [column pfet $px $yd $adapt_w 0.34]
set xg [expr {$px + 0.34}]
lassign [gate pfet $xg $yd $adapt_w $adapt_l top] gy0 gy1
set x_gt [expr {$xg + $adapt_l / 2.0}]
column pfet $xs $yd $adapt_w 0.34 0
column ntap [expr {$xs + 0.34}] $yd $adapt_w [expr {$adapt_source_w - 0.68}] 0
column pfet $xt $yd $adapt_w 0.34 0
rect li [expr {$xs + 0.085}] [expr {$yd + 0.06}] [expr {$xt + 0.255}] [expr {$yd + $adapt_w - 0.06}]
set xg [expr {$xs + $adapt_source_w}]
lassign [gate pfet $xg $yd $adapt_w $adapt_l bottom] iy0 iy1
set x_gi [expr {$xg + $adapt_l / 2.0}]
set x_out [column pfet [expr {$xg + $adapt_l}] $yd $adapt_w 0.34]
rect nwell [expr {$px - 0.18}] [expr {$yd - 0.18}] [expr {$px + $pair_width + 0.18}] [expr {$yd + $adapt_w + 0.18}]

foreach {xm sy0 sy1} [list $x_gt $gy0 $gy1 $x_gi $iy0 $iy1] {
    rect li [expr {$xm - 0.33}] [expr {$sy0 - 0.01}] [expr {$xm + 0.33}] [expr {$sy1 + 0.01}]
    rect mcon [expr {$xm - 0.085}] $sy0 [expr {$xm + 0.085}] $sy1
}
stub mri_pair GI $x_gi [expr {$iy1 + 0.06}]
set y [set_tracks mrt_pair [expr {$yd + $adapt_w + 1.0}] {FG OUTF GT}]
stub_up mrt_pair FG $x_fg $yd
stub_up mrt_pair OUTF $x_out $yd
stub_up mrt_pair GT $x_gt [expr {$gy0 - 0.06}]
set y [set_tracks mrt [expr {$y - 0.3}] {OUTF GT}]
lassign [replica_block mrt [expr {$y + 0.5}] $group_x $adapt_w $adapt_l $replica_rows $replica_columns OUTF GT 1] y
set y [expr {$y + 2.0}]

# capacitor array: two rows of C1 with C2 in the centre column, a ring of dummies around them
set plate_margin 1.2
set plate [expr {$unit + 2 * $plate_margin}]
set cap_pitch [expr {$plate + 0.6}]
set core_cols [expr {($c1_units + $c2_units) / 2}]
set c2_cols [expr {$c2_units / 2}]
set c2_first [expr {1 + ($core_cols - $c2_cols) / 2}]
set array_cols [expr {$core_cols + 2}]
set ax [expr {$fg_x + 1.5}]
set ay $y
set row_nets {{VSS} {IN OUTF VSS} {IN OUTF VSS} {VSS}}
set row_track_y {{0.15} {0.15 0.75 -0.45} {0.15 0.75 -0.45} {0.15}}
set fg_line [expr {$ay + $cap_pitch + $plate}]

proc via3 {x y} { rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }

for {set r 0} {$r < 4} {incr r} {
    set uy [expr {$ay + $r * $cap_pitch}]
    for {set c 0} {$c < $array_cols} {incr c} {
        set ux [expr {$ax + $c * $cap_pitch}]
        if {$r == 0 || $r == 3 || $c == 0 || $c == $array_cols - 1} {
            set net VSS
        } elseif {$c >= $c2_first && $c < $c2_first + $c2_cols} {
            set net OUTF
        } else {
            set net IN
        }
        set cm [expr {$plate_margin}]
        rect m3 $ux $uy [expr {$ux + $plate}] [expr {$uy + $plate}]
        rect mimcap [expr {$ux + $cm}] [expr {$uy + $cm}] [expr {$ux + $cm + $unit}] [expr {$uy + $cm + $unit}]
        rect mimcc [expr {$ux + $cm + 0.4}] [expr {$uy + $cm + 0.4}] [expr {$ux + $cm + $unit - 0.4}] [expr {$uy + $cm + $unit - 0.4}]
        rect m4 [expr {$ux + $cm + 0.3}] [expr {$uy + $cm + 0.3}] [expr {$ux + $cm + $unit - 0.3}] [expr {$uy + $cm + $unit - 0.3}]
        set xm [expr {$ux + $plate / 2.0}]
        # via2 stays in the plate margin, clear of the MIM layer
        set ty [lindex $row_track_y $r [lsearch [lindex $row_nets $r] $net]]
        set ty [expr {$uy + ($ty < 0 ? $plate + $ty : $ty)}]
        via2 [expr {$xm - 2.5}] $ty
        track_point [list array$r $net $ty] [expr {$xm - 2.5}]
        if {$net eq "VSS"} {
            # dummy top plate tied to its own bottom plate on the side away from FG
            if {$r == 0 || $r == 1} { set vy [expr {$uy + 0.56}] } else { set vy [expr {$uy + $plate - 0.56}] }
            via3 $xm $vy
            rect m4 [expr {$xm - 0.3}] $vy [expr {$xm + 0.3}] [expr {$uy + $plate / 2.0}]
            rect m4 [expr {$xm - 0.3}] [expr {$vy - 0.25}] [expr {$xm + 0.3}] [expr {$vy + 0.25}]
        } elseif {$r == 1} {
            rect m4 [expr {$ux + $cm + 0.3}] [expr {$uy + $plate / 2.0}] [expr {$ux + $cm + $unit - 0.3}] [expr {$fg_line + 0.6}]
        } else {
            rect m4 [expr {$ux + $cm + 0.3}] $fg_line [expr {$ux + $cm + $unit - 0.3}] [expr {$uy + $plate / 2.0}]
        }
    }
}
set array_right [expr {$ax + $array_cols * $cap_pitch}]
set array_top [expr {$ay + 4 * $cap_pitch}]

# FG: one m4 line between the active rows, down the array's left edge to its spine
rect m4 [expr {$fg_x - 0.3}] [expr {$fg_line - 0.0}] [expr {$ax + ($array_cols - 1) * $cap_pitch}] [expr {$fg_line + 0.6}]
rect m4 [expr {$fg_x - 0.3}] [expr {$ay - 1.5}] [expr {$fg_x + 0.3}] [expr {$fg_line + 0.6}]
via3 $fg_x [expr {$ay - 1.2}]
rect m3 [expr {$fg_x - 0.3}] [expr {$ay - 1.5}] [expr {$fg_x + 0.3}] [expr {$ay - 0.9}]

# spines: FG on the left, the rest in a field right of the array
set spine_nets {}
set chans [dict create]
dict for {key xs} $tracks {
    lassign $key chan net ty
    dict lappend chans $net $chan
}
set ports {VDD VSS IN VREF OUT OUTF ITAIL IABP IABN IREFP IREFN IREP EN ENB PULLDOWN PRESET PRESETB PRESET_OUT PRESET_OUTB HOLD HOLDB TRIM0 TRIM1 BOOST BOOST_FULL}
set spine_x [dict create FG $fg_x]
set field [expr {max($array_right, $band_width + 4.0) + 1.0}]
# the controls' spines come last, behind VSS, so that no control runs beside OUT or OUTF
set controls {EN ENB PULLDOWN PRESET PRESETB PRESET_OUT PRESET_OUTB HOLD HOLDB BOOST BOOST_FULL TRIM0 TRIM1}
set quiet {}
foreach net [lsort [dict keys $chans]] { if {$net ni $controls && $net ne "VSS"} { lappend quiet $net } }
set order [concat $quiet CZ VSS $controls]
set i 0
foreach net $order {
    if {$net eq "FG" || $net eq "IN"} { continue }
    if {$net in $ports || [llength [lsort -unique [dict get $chans $net]]] > 1 || $net eq "CZ"} {
        if {![dict exists $spine_x $net]} { dict set spine_x $net [expr {$field + $i * 0.9}]; incr i }
    }
}
dict set spine_x IN [expr {$field + $i * 0.9 + 0.6}]
set field_right [expr {$field + $i * 0.9 + 1.2}]

# miller capacitor beside the field: top plate on IABN, bottom plate on CZ
set cx [expr {$field_right + 3.0}]
# its tracks run between the array's tracks
set cy [expr {$ay + 3.0}]
set cc_plate [expr {$cc_side + 2 * $plate_margin}]
rect m3 $cx $cy [expr {$cx + $cc_plate}] [expr {$cy + $cc_plate}]
rect mimcap [expr {$cx + $plate_margin}] [expr {$cy + $plate_margin}] [expr {$cx + $plate_margin + $cc_side}] [expr {$cy + $plate_margin + $cc_side}]
rect mimcc [expr {$cx + $plate_margin + 0.4}] [expr {$cy + $plate_margin + 0.4}] [expr {$cx + $plate_margin + $cc_side - 0.4}] [expr {$cy + $plate_margin + $cc_side - 0.4}]
rect m4 [expr {$cx + $plate_margin + 0.3}] [expr {$cy + $plate_margin + 0.3}] [expr {$cx + $plate_margin + $cc_side - 0.3}] [expr {$cy + $plate_margin + $cc_side - 0.3}]
via2 [expr {$cx + 1.0}] [expr {$cy + 0.4}]
track_point [list cc CZ [expr {$cy + 0.4}]] [expr {$cx + 1.0}]
set tab_x [expr {$cx + $plate_margin + 1.0}]
rect m4 [expr {$tab_x - 0.3}] [expr {$cy - 1.6}] [expr {$tab_x + 0.3}] [expr {$cy + $plate_margin + 0.5}]
via3 $tab_x [expr {$cy - 1.3}]
rect m3 [expr {$tab_x - 0.3}] [expr {$cy - 1.6}] [expr {$tab_x + 0.3}] [expr {$cy - 0.9}]
via2 $tab_x [expr {$cy - 1.4}]
track_point [list cc IABN [expr {$cy - 1.4}]] $tab_x

# m2 tracks out to their spines, then the spines
set spans [route_tracks $spine_x]
dict lappend spans FG [expr {$ay - 1.5}]
dict for {net ys} $spans {
    set sx [dict get $spine_x $net]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.1}]
    set y1 [expr {max([tcl::mathfunc::max {*}$ys] + 0.4, $y0 + 1.0)}]
    rect m3 [expr {$sx - 0.2}] $y0 [expr {$sx + 0.2}] $y1
    if {$net in $ports || $net eq "FG"} {
        box [on_grid [expr {$sx - 0.2}]]um [on_grid $y0]um [on_grid [expr {$sx + 0.2}]]um [on_grid [expr {$y0 + 0.4}]]um
        label $net c metal3
    }
}
set index 1
foreach net $ports {
    set sx [dict get $spine_x $net]
    set y0 [expr {[tcl::mathfunc::min {*}[dict get $spans $net]] - 0.1}]
    box [on_grid [expr {$sx - 0.2}]]um [on_grid $y0]um [on_grid [expr {$sx + 0.2}]]um [on_grid [expr {$y0 + 0.4}]]um
    port make $index
    incr index
}

write_cell core
