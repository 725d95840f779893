# device pieces shared by the bias and por scripts; each script gives its own contact_type

# source or drain column: contact, local interconnect and one mcon at its foot
proc column {type x yd w cw} {
    set xm [expr {$x + $cw / 2.0}]
    rect [contact_type $type] [expr {$xm - 0.085}] [expr {$yd + 0.06}] [expr {$xm + 0.085}] [expr {$yd + $w - 0.06}]
    rect li [expr {$xm - 0.085}] [expr {$yd - 0.02}] [expr {$xm + 0.085}] [expr {$yd + $w + 0.02}]
    rect mcon [expr {$xm - 0.085}] [expr {$yd + 0.06}] [expr {$xm + 0.085}] [expr {$yd + 0.23}]
    return $xm
}

proc contact_width {l} { return [expr {min(0.5, $l - 0.1)}] }
