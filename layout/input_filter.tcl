# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/input_filter.tcl
# writes build/layout/input_filter.mag and input_filter.gds from the project root

# two RC sections: IN, R1 (130 um), MID with 14 shunt units, R2 (170 um), INF with 6 units
set r1_l 130
set r2_l 170
set r_segments 4
set shunt_side 20
set shunt_rows 2
set mid_cols 7
set inf_cols 3

drc off
snap internal
cellname rename (UNNAMED) input_filter

source layout/wiring.tcl

proc via3 {x y} { rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }

# via stack from a head's m1 up to a labelled m3 pad
proc head_pad {x y net} {
    rect m1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

# Snake resistors, drawn first because the generator draws at the origin: each is moved
# clear of the origin before the next is drawn. Extraction reads a four-segment snake
# 3.42 um shorter than its segments (first draw of this cell), which the segments make up,
# and an odd multiple of 5 nm keeps the further loss seen on the core's zero resistor away.
set snake_loss 3.42
proc snake {r_l segments x y} {
    global snake_loss
    set seg_l [expr {floor(($r_l + $snake_loss) / $segments * 100.0) / 100.0 + 0.005}]
    draw_snake $seg_l $segments
    # the first snake is alone in the cell; a later one is told apart from those already
    # moved by its x range, as wide as the first with the same number of segments
    global snake_width
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    if {[info exists snake_width]} {
        set bx1 [expr {$bx0 + $snake_width}]
    } else {
        set snake_width [expr {$bx1 - $bx0}]
    }
    box [expr {$bx0 / 200.0}]um [expr {$by0 / 200.0}]um [expr {$bx1 / 200.0}]um [expr {$by1 / 200.0}]um
    select area
    move to ${x}um ${y}um
    select clear
    return [expr {($bx1 - $bx0) / 200.0}]
}

# The INF array sits at the left, then R2, R1 and the MID array; the snakes are drawn
# first, from a place right of the INF array
set my 1.0
set margin 1.2
set gap 2.0
set pitch [expr {$shunt_side + $gap}]
set inf_x 1.0
set inf_x1 [expr {$inf_x + 2 * $margin + $inf_cols * $pitch - $gap}]
set res_y 4.0
set r2_x [expr {$inf_x1 + 4.0}]
set r2_w [snake $r2_l $r_segments $r2_x $res_y]
set r1_x [expr {$r2_x + $r2_w + 3.0}]
set r1_w [snake $r1_l $r_segments $r1_x $res_y]
set mid_x [expr {$r1_x + $r1_w + 4.0}]

# both heads of each snake sit at its bottom corners, 2.16 um long and 0.35 um wide
set head_y [expr {$res_y + 1.0}]
set pad_y [expr {$res_y - 1.6}]
proc head {hx} {
    global head_y pad_y
    rect mcon [expr {$hx - 0.085}] [expr {$head_y - 0.085}] [expr {$hx + 0.085}] [expr {$head_y + 0.085}]
    rect m1 [expr {$hx - 0.15}] $pad_y [expr {$hx + 0.15}] [expr {$head_y + 0.2}]
}
set inf_head [expr {$r2_x + 0.175}]
set mid_head2 [expr {$r2_x + $r2_w - 0.175}]
set mid_head1 [expr {$r1_x + 0.175}]
set in_head [expr {$r1_x + $r1_w - 0.175}]
foreach hx [list $inf_head $mid_head2 $mid_head1 $in_head] { head $hx }
# the two MID heads joined on m1 below the snakes
rect m1 [expr {$mid_head2 - 0.15}] [expr {$pad_y - 0.3}] [expr {$mid_head1 + 0.15}] [expr {$pad_y + 0.3}]
set pad_x(INF) $inf_head
set pad_x(IN) $in_head
set pad_x(MID) [expr {($mid_head2 + $mid_head1) / 2.0}]
foreach net {IN INF MID} { head_pad $pad_x($net) $pad_y $net }

# Shunt units on an m3 plate at VSS, their top plates joined on m4: a bar through the
# middle of the bottom row, a strap up each column, and the net's pad climbing to the bar
proc shunt_array {x0 cols net} {
    global my margin pitch gap shunt_side shunt_rows pad_x pad_y
    set x1 [expr {$x0 + 2 * $margin + $cols * $pitch - $gap}]
    set y1 [expr {$my + 2 * $margin + $shunt_rows * $pitch - $gap}]
    rect m3 $x0 $my $x1 $y1
    for {set r 0} {$r < $shunt_rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set cx [expr {$x0 + $margin + $c * $pitch}]
            set cy [expr {$my + $margin + $r * $pitch}]
            rect mimcap $cx $cy [expr {$cx + $shunt_side}] [expr {$cy + $shunt_side}]
            rect mimcc [expr {$cx + 0.4}] [expr {$cy + 0.4}] [expr {$cx + $shunt_side - 0.4}] [expr {$cy + $shunt_side - 0.4}]
            rect m4 [expr {$cx + 0.3}] [expr {$cy + 0.3}] [expr {$cx + $shunt_side - 0.3}] [expr {$cy + $shunt_side - 0.3}]
        }
    }
    set bar [expr {$my + $margin + $shunt_side / 2.0}]
    set bx0 [expr {min($pad_x($net) - 0.4, $x0 + $margin + 0.3)}]
    set bx1 [expr {max($pad_x($net) + 0.4, $x1 - $margin - 0.3)}]
    rect m4 $bx0 [expr {$bar - 0.5}] $bx1 [expr {$bar + 0.5}]
    for {set c 0} {$c < $cols} {incr c} {
        set cx [expr {$x0 + $margin + $c * $pitch + $shunt_side / 2.0}]
        rect m4 [expr {$cx - 0.5}] $bar [expr {$cx + 0.5}] [expr {$bar + $pitch}]
    }
    # the pad climbs on m3 to the bar, clear of the plate
    rect m3 [expr {$pad_x($net) - 0.4}] $pad_y [expr {$pad_x($net) + 0.4}] [expr {$bar + 0.4}]
    via3 $pad_x($net) $bar
    rect m4 [expr {$pad_x($net) - 0.4}] [expr {$bar - 0.4}] [expr {$pad_x($net) + 0.4}] [expr {$bar + 0.5}]
    return [list $x1 $y1]
}
lassign [shunt_array $inf_x $inf_cols INF] inf_x1 plate_y1
lassign [shunt_array $mid_x $mid_cols MID] plate_x1 plate_y1
# the two plates joined on m3 along their top edge, over the snakes
rect m3 $inf_x [expr {$plate_y1 - 1.0}] $plate_x1 $plate_y1

# substrate tie under the INF plate's left edge, to the plate through a via stack
set tie_y0 [expr {$my + 0.4}]
set tie_x [expr {$inf_x + 0.6}]
rect psd [expr {$tie_x - 0.3}] $tie_y0 [expr {$tie_x + 0.3}] [expr {$plate_y1 - 0.4}]
rect li [expr {$tie_x - 0.3}] $tie_y0 [expr {$tie_x + 0.3}] [expr {$plate_y1 - 0.4}]
for {set ty [expr {$tie_y0 + 0.3}]} {$ty < $plate_y1 - 0.7} {set ty [expr {$ty + 2.0}]} {
    rect psc [expr {$tie_x - 0.085}] [expr {$ty - 0.085}] [expr {$tie_x + 0.085}] [expr {$ty + 0.085}]
    rect mcon [expr {$tie_x - 0.085}] [expr {$ty - 0.085}] [expr {$tie_x + 0.085}] [expr {$ty + 0.085}]
    rect m1 [expr {$tie_x - 0.3}] [expr {$ty - 0.3}] [expr {$tie_x + 0.3}] [expr {$ty + 0.3}]
    rect via1 [expr {$tie_x - 0.13}] [expr {$ty - 0.13}] [expr {$tie_x + 0.13}] [expr {$ty + 0.13}]
    rect m2 [expr {$tie_x - 0.3}] [expr {$ty - 0.3}] [expr {$tie_x + 0.3}] [expr {$ty + 0.3}]
    rect via2 [expr {$tie_x - 0.14}] [expr {$ty - 0.14}] [expr {$tie_x + 0.14}] [expr {$ty + 0.14}]
}
rect m1 [expr {$tie_x - 0.3}] $tie_y0 [expr {$tie_x + 0.3}] [expr {$plate_y1 - 0.4}]

# ports
set index 1
foreach net {IN INF VSS} x [list $pad_x(IN) $pad_x(INF) [expr {$plate_x1 - 1.0}]] y [list $pad_y $pad_y [expr {$my + 0.6}]] {
    box [on_grid [expr {$x - 0.2}]]um [on_grid [expr {$y - 0.2}]]um [on_grid [expr {$x + 0.2}]]um [on_grid [expr {$y + 0.2}]]um
    label $net c metal3
    port make $index
    incr index
}

write_cell input_filter
