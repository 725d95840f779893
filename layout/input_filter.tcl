# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/input_filter.tcl
# writes build/layout/input_filter.mag and input_filter.gds from the project root

# series resistor and shunt capacitor
set r_l 300
set r_segments 8
set shunt_side 20
set shunt_rows 2
set shunt_cols 5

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

# Snake resistor, drawn first because the generator draws at the origin. Extraction takes
# about 0.36 um off the snake at each bend, which the segments make up, and an odd multiple
# of 5 nm keeps the further loss seen on the core's zero resistor away.
set seg_l [expr {floor(($r_l + 0.364 * ($r_segments - 1)) / $r_segments * 100.0) / 100.0 + 0.005}]
set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set params l $seg_l
dict set params nx $r_segments
dict set params snake 1
dict set params guard 0
set params [sky130::sky130_fd_pr__res_high_po_0p35_check $params]
box 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p35_draw $params
select top cell
lassign [box values] bx0 by0 bx1 by1
set res_w [expr {($bx1 - $bx0) / 200.0}]
set res_h [expr {($by1 - $by0) / 200.0}]
set res_x 1.0
set res_y 4.0
box [expr {$bx0 / 200.0}]um [expr {$by0 / 200.0}]um [expr {$bx1 / 200.0}]um [expr {$by1 / 200.0}]um
select area
move to ${res_x}um ${res_y}um
select clear

# both heads sit at the bottom corners, 2.16 um long and 0.35 um wide
set head_y [expr {$res_y + 1.0}]
set pad_y [expr {$res_y - 1.6}]
foreach net {IN INF} hx [list [expr {$res_x + 0.175}] [expr {$res_x + $res_w - 0.175}]] {
    rect mcon [expr {$hx - 0.085}] [expr {$head_y - 0.085}] [expr {$hx + 0.085}] [expr {$head_y + 0.085}]
    rect m1 [expr {$hx - 0.15}] $pad_y [expr {$hx + 0.15}] [expr {$head_y + 0.2}]
    head_pad $hx $pad_y $net
    set pad_x($net) $hx
}

# shunt units on one m3 plate at VSS, their top plates joined on m4
set margin 1.2
set gap 2.0
set mx [expr {$res_x + $res_w + 4.0}]
set my 1.0
set pitch [expr {$shunt_side + $gap}]
set plate_x1 [expr {$mx + 2 * $margin + $shunt_cols * $pitch - $gap}]
set plate_y1 [expr {$my + 2 * $margin + $shunt_rows * $pitch - $gap}]
rect m3 $mx $my $plate_x1 $plate_y1
for {set r 0} {$r < $shunt_rows} {incr r} {
    for {set c 0} {$c < $shunt_cols} {incr c} {
        set cx [expr {$mx + $margin + $c * $pitch}]
        set cy [expr {$my + $margin + $r * $pitch}]
        rect mimcap $cx $cy [expr {$cx + $shunt_side}] [expr {$cy + $shunt_side}]
        rect mimcc [expr {$cx + 0.4}] [expr {$cy + 0.4}] [expr {$cx + $shunt_side - 0.4}] [expr {$cy + $shunt_side - 0.4}]
        rect m4 [expr {$cx + 0.3}] [expr {$cy + 0.3}] [expr {$cx + $shunt_side - 0.3}] [expr {$cy + $shunt_side - 0.3}]
    }
}
set bar [expr {$my + $margin + $shunt_side / 2.0}]
rect m4 [expr {$pad_x(INF) - 0.4}] [expr {$bar - 0.5}] [expr {$plate_x1 - $margin - 0.3}] [expr {$bar + 0.5}]
for {set c 0} {$c < $shunt_cols} {incr c} {
    set cx [expr {$mx + $margin + $c * $pitch + $shunt_side / 2.0}]
    rect m4 [expr {$cx - 0.5}] $bar [expr {$cx + 0.5}] [expr {$bar + $pitch}]
}

# INF climbs from its pad to the m4 bar
rect m3 [expr {$pad_x(INF) - 0.4}] $pad_y [expr {$pad_x(INF) + 0.4}] [expr {$bar + 0.4}]
via3 $pad_x(INF) $bar
rect m4 [expr {$pad_x(INF) - 0.4}] [expr {$bar - 0.4}] [expr {$pad_x(INF) + 0.4}] [expr {$bar + 0.5}]

# substrate tie under the plate's left edge, to the plate through a via stack
set tie_y0 [expr {$my + 0.4}]
set tie_x [expr {$mx + 0.6}]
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
