# Passive device helpers

# MiM capacitor rules, in um
set mim_bottom_surround 0.14
set mim_contact_inset 0.20
set mim_top_surround 0.005

# High-resistance poly rules, in um
set poly_resistor_w 0.69
set poly_resistor_head 2.16
set poly_resistor_extra 0.16

# One sky130_fd_pr__cap_mim_m3_1 with its capm at x y, w along x and l along y
# Returns the bottom plate's metal3 box and the top plate's metal4 box. Any side of 1 um or more
# is drawn, so callers that want the PCell's 30 um limit must keep to it themselves.
proc mim_cap {x y w l} {
    global mim_bottom_surround mim_contact_inset mim_top_surround
    if {$w < 1.0 || $l < 1.0} {
        error "mim_cap: $w x $l um is under the 1 um capm width"
    }
    set x2 [expr {$x + $w}]
    set y2 [expr {$y + $l}]

    # Plates and contact
    set bottom [list [expr {$x - $mim_bottom_surround}] [expr {$y - $mim_bottom_surround}] \
        [expr {$x2 + $mim_bottom_surround}] [expr {$y2 + $mim_bottom_surround}]]
    rect metal3 {*}$bottom
    rect mimcap $x $y $x2 $y2
    set cx1 [expr {$x + $mim_contact_inset}]
    set cy1 [expr {$y + $mim_contact_inset}]
    set cx2 [expr {$x2 - $mim_contact_inset}]
    set cy2 [expr {$y2 - $mim_contact_inset}]
    rect mimcc $cx1 $cy1 $cx2 $cy2
    set top [list [expr {$cx1 - $mim_top_surround}] [expr {$cy1 - $mim_top_surround}] \
        [expr {$cx2 + $mim_top_surround}] [expr {$cy2 + $mim_top_surround}]]
    rect metal4 {*}$top

    return [list [lmap value $bottom {on_grid $value}] [lmap value $top {on_grid $value}]]
}

# One res_high_po_0p69 of extracted length l, its poly starting at x y and running up or right
# Returns the metal1 boxes of the start head and the far head. The poly with its heads spans
# l + 4.16 um along the body and 0.69 um across, and each metal1 head reaches 0.06 um beyond
# the poly's end and 0.205 um beyond either side.
proc poly_resistor {x y length {direction up}} {
    global poly_resistor_w poly_resistor_head poly_resistor_extra
    if {$direction ni {up right}} {
        error "poly_resistor: direction must be up or right, not $direction"
    }

    # Magic reports a res_high_po length 0.16 um longer than the drawn body, so draw the body
    # that much shorter to extract exactly the length asked for.
    set body [expr {$length - $poly_resistor_extra}]
    if {$body < 0.5} {
        error "poly_resistor: length $length um is too short"
    }
    set head $poly_resistor_head
    set w $poly_resistor_w
    set centre [expr {$w / 2.0}]
    set pad_half 0.55
    set mcon_side 0.08

    # Head bands along the body, from the start of the poly
    set start_head [list 0.0 $head]
    set far_head [list [expr {$head + $body}] [expr {2.0 * $head + $body}]]
    set total [expr {2.0 * $head + $body}]

    # The mcon runs to the outer end of each head. With the inset that the kit's generator
    # leaves there, Magic's resistance extraction put about 21 Ohm between the body and the pad.
    set mcon_start [list 0.0 [expr {$head - 0.085}]]
    set mcon_far [list [expr {$head + $body + 0.085}] $total]
    set pad_start [list -0.06 [expr {$head - 0.025}]]
    set pad_far [list [expr {$head + $body + 0.025}] [expr {$total + 0.06}]]

    set pieces [list \
        xhrpoly [list 0.0 $w $head [expr {$head + $body}]] \
        xpc [list 0.0 $w {*}$start_head] \
        xpc [list 0.0 $w {*}$far_head] \
        viali [list $mcon_side [expr {$w - $mcon_side}] {*}$mcon_start] \
        viali [list $mcon_side [expr {$w - $mcon_side}] {*}$mcon_far] \
        metal1 [list [expr {$centre - $pad_half}] [expr {$centre + $pad_half}] {*}$pad_start] \
        metal1 [list [expr {$centre - $pad_half}] [expr {$centre + $pad_half}] {*}$pad_far]]

    # Paint in local across and along coordinates
    set pads {}
    foreach {layer span} $pieces {
        lassign $span across1 across2 along1 along2
        if {$direction eq "up"} {
            set box [list [expr {$x + $across1}] [expr {$y + $along1}] [expr {$x + $across2}] [expr {$y + $along2}]]
        } else {
            set box [list [expr {$x + $along1}] [expr {$y + $across1}] [expr {$x + $along2}] [expr {$y + $across2}]]
        }
        rect $layer {*}$box
        if {$layer eq "metal1"} {
            lappend pads [lmap value $box {on_grid $value}]
        }
    }
    return $pads
}
