# Transistor rows and their routing channels

# A cell is drawn as rows of islands, each island one diffusion of fingers in a line. Below a row
# runs the channel of its source and drain strips, above it the channel of its gates: every
# connected strip or gate climbs on metal1 to a metal2 track of its net in that channel. A net
# that uses more than one channel, or is a port, gets a metal3 trunk at the right, which every
# track of the net reaches with a via2.

namespace eval rows {
    variable sd 0.29
    variable contact 0.17
    variable strip_m1 0.26
    variable gate_m1 0.26
    variable via 0.26
    variable via2 0.28
    variable track_h 0.40
    variable track_pitch 0.70
    variable track_end 0.35
    variable island_gap 0.80
    variable tap_w 0.50
    variable tap_gap 0.60
    variable tap_h 0.45
    variable tap_space 0.40
    variable tap_every 8.0
    variable trunk_w 0.60
    variable trunk_pitch 1.30
    variable trunk_first 1.20
    variable strip_margin 1.20
    variable gate_margin 0.85
    variable channel_gap 0.70
    variable well_over 0.40
    variable endcap 0.13
}

# One contact from a tap stripe up to metal1
# The stripe is contacted only where its rail crosses it. A contact row along the whole stripe
# gave Magic's resistance extraction some ten thousand resistors on the rails of one cell.
proc rows::tap_contact {tapc x y {mcon 1}} {
    variable contact
    set half [expr {$contact / 2.0}]
    rect $tapc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect locali [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
    if {$mcon} {
        rect viali [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Fingers of one device, source strips outermost where the count is even
proc rows::fingers {drain gate source count} {
    set gates {}
    set strips [list $source]
    for {set finger 0} {$finger < $count} {incr finger} {
        lappend gates $gate
        lappend strips [expr {$finger % 2 == 0 ? $drain : $source}]
    }
    return [list $gates $strips]
}

# Fingers in series, one gate net, the nets between them in order
proc rows::stack {gate nets} {
    set gates {}
    for {set finger 1} {$finger < [llength $nets]} {incr finger} {
        lappend gates $gate
    }
    return [list $gates $nets]
}

# Join runs of fingers that meet on a strip of one net
proc rows::chain {args} {
    lassign [lindex $args 0] gates strips
    foreach run [lrange $args 1 end] {
        lassign $run more_gates more_strips
        if {[lindex $strips end] ne [lindex $more_strips 0]} {
            error "rows: cannot join a run ending on [lindex $strips end] to one starting on [lindex $more_strips 0]"
        }
        set gates [concat $gates $more_gates]
        set strips [concat $strips [lrange $more_strips 1 end]]
    }
    return [list $gates $strips]
}

# Add a dummy finger at each end, tied to the strip it stands beside, so that LVS drops it
proc rows::dummied {run {count 1}} {
    lassign $run gates strips
    for {set index 0} {$index < $count} {incr index} {
        set left [lindex $strips 0]
        set right [lindex $strips end]
        set gates [concat [list $left] $gates [list $right]]
        set strips [concat [list $left] $strips [list $right]]
    }
    return [list $gates $strips]
}

# One island: finger width, gate length and a run of fingers
proc rows::island {w l run} {
    lassign $run gates strips
    if {[llength $strips] != [llength $gates] + 1} {
        error "rows: [llength $gates] gates need [expr {[llength $gates] + 1}] strips, not [llength $strips]"
    }
    if {$l < 0.35 || $w < 0.42} {
        error "rows: a finger of $w um / $l um is below what the rows draw"
    }
    return [dict create w $w l $l gates $gates strips $strips]
}

proc rows::island_length {island} {
    variable sd
    set count [llength [dict get $island gates]]
    return [expr {$count * [dict get $island l] + ($count + 1) * $sd}]
}

# Rows: a list of {kind islands} from the bottom, kind n or p
# Options: ports (nets with a trunk and a port label, in index order), labels (inner nets to label
# on a track), order (trunk order from the left, ports and then the rest by default), edge (top or
# bottom, where the ports' trunks end and are labelled)
proc rows::build {cell rows args} {
    variable sd
    variable contact
    variable strip_m1
    variable gate_m1
    variable via
    variable via2
    variable track_h
    variable track_pitch
    variable track_end
    variable island_gap
    variable tap_w
    variable tap_gap
    variable tap_h
    variable tap_space
    variable tap_every
    variable trunk_w
    variable trunk_pitch
    variable trunk_first
    variable strip_margin
    variable gate_margin
    variable channel_gap
    variable well_over
    variable endcap

    set options [dict merge [dict create ports {} labels {} order {} rails {n VSS p VDD} edge top] $args]
    set trunk_ys [dict create]
    set ports [dict get $options ports]
    set rails [dict get $options rails]

    # Place islands and collect the points of every channel
    # Channel 2r is the strip channel of row r, 2r + 1 its gate channel.
    set points [dict create]
    set counts [dict create]
    set placed {}
    set right 0.0
    set row_index 0
    foreach row $rows {
        lassign $row kind islands
        set x [expr {$tap_w + $tap_gap}]
        set row_islands {}
        foreach island $islands {
            dict set island x $x
            lappend row_islands $island
            set x [expr {$x + [island_length $island] + $island_gap}]
        }
        set right [expr {max($right, $x - $island_gap)}]
        lappend placed [list $kind $row_islands]
        incr row_index
    }

    # Count every net's strips and gates, to leave an inner strip of a stack uncontacted
    foreach row $placed {
        foreach island [lindex $row 1] {
            foreach net [concat [dict get $island strips] [dict get $island gates]] {
                dict incr counts $net
            }
        }
    }

    set row_index 0
    foreach row $placed {
        lassign $row kind islands
        set strip_channel [expr {2 * $row_index}]
        set gate_channel [expr {2 * $row_index + 1}]
        dict lappend points $strip_channel [list [expr {$tap_w / 2.0}] [dict get $rails $kind] tap]
        foreach island $islands {
            set x0 [dict get $island x]
            set l [dict get $island l]
            set strips [dict get $island strips]
            set gates [dict get $island gates]
            for {set s 0} {$s < [llength $strips]} {incr s} {
                set net [lindex $strips $s]
                if {[dict get $counts $net] == 1 && $net ni $ports} {
                    continue
                }
                dict lappend points $strip_channel [list [on_grid [expr {$x0 + $sd / 2.0 + $s * ($l + $sd)}]] $net strip]
            }
            for {set g 0} {$g < [llength $gates]} {incr g} {
                dict lappend points $gate_channel [list [on_grid [expr {$x0 + $sd + $g * ($l + $sd) + $l / 2.0}]] [lindex $gates $g] gate]
            }
        }
        incr row_index
    }

    # Tracks of each channel, in the order of their first point from the left
    set tracks [dict create]
    set channels_of [dict create]
    dict for {channel list} $points {
        set nets {}
        foreach point [lsort -real -index 0 $list] {
            set net [lindex $point 1]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
        dict set tracks $channel $nets
        foreach net $nets {
            dict lappend channels_of $net $channel
        }
    }

    # Trunks: ports first, then every net of more than one channel
    set trunk_nets [dict get $options order]
    foreach net $ports {
        if {$net ni $trunk_nets} {
            lappend trunk_nets $net
        }
    }
    foreach net [lsort [dict keys $channels_of]] {
        if {[llength [dict get $channels_of $net]] > 1 && $net ni $trunk_nets} {
            lappend trunk_nets $net
        }
    }
    set trunk_x [dict create]
    set index 0
    foreach net $trunk_nets {
        dict set trunk_x $net [expr {$right + $trunk_first + $index * $trunk_pitch + $trunk_w / 2.0}]
        incr index
    }

    # Heights of rows and channels from the bottom
    set y 0.0
    set row_y {}
    set track_y [dict create]
    set row_index 0
    foreach row $placed {
        lassign $row kind islands
        set strip_channel [expr {2 * $row_index}]
        set gate_channel [expr {2 * $row_index + 1}]
        set below [expr {[dict exists $tracks $strip_channel] ? [llength [dict get $tracks $strip_channel]] : 0}]
        set y0 [expr {$y + $below * $track_pitch + $strip_margin}]
        set index 0
        foreach net [dict get $tracks $strip_channel] {
            dict set track_y $strip_channel $net [expr {$y0 - $strip_margin - $track_h / 2.0 - $index * $track_pitch}]
            incr index
        }
        set w_max 0.0
        set w_min 1e9
        foreach island $islands {
            set w_max [expr {max($w_max, [dict get $island w])}]
            set w_min [expr {min($w_min, [dict get $island w])}]
        }
        set top [expr {$y0 + $w_max}]
        set above [expr {[dict exists $tracks $gate_channel] ? [llength [dict get $tracks $gate_channel]] : 0}]
        set index 0
        foreach net [expr {$above ? [dict get $tracks $gate_channel] : {}}] {
            dict set track_y $gate_channel $net [expr {$top + $gate_margin + $track_h / 2.0 + $index * $track_pitch}]
            incr index
        }
        lappend row_y [list $y0 $top $w_min]
        set y [expr {$top + $gate_margin + $above * $track_pitch + $channel_gap}]
        incr row_index
    }
    set height $y

    # Draw every row
    set row_index 0
    foreach row $placed layout $row_y {
        lassign $row kind islands
        lassign $layout y0 top w_min
        set strip_channel [expr {2 * $row_index}]
        set gate_channel [expr {2 * $row_index + 1}]
        if {$kind eq "n"} {
            lassign {ndiff nfetlvt ndiffc psubdiff psubdiffcont} diff fet diffc tap tapc
        } else {
            lassign {pdiff pfetlvt pdiffc nsubdiff nsubdiffcont} diff fet diffc tap tapc
        }
        set half [expr {$contact / 2.0}]

        # Tap stripe under the row, on its rail from the left end
        set row_right 0.0
        foreach island $islands {
            set row_right [expr {max($row_right, [dict get $island x] + [island_length $island])}]
        }
        set stripe_top [expr {$y0 - $tap_space}]
        set stripe_bottom [expr {$stripe_top - $tap_h}]
        set stripe_mid [expr {($stripe_top + $stripe_bottom) / 2.0}]
        rect $tap 0 $stripe_bottom $row_right $stripe_top
        set rail [dict get $rails $kind]
        set centre [on_grid [expr {$tap_w / 2.0}]]
        set ty [dict get $track_y $strip_channel $rail]
        tap_contact $tapc $centre $stripe_mid
        set contacted [list $centre]
        rect metal1 [expr {$centre - $strip_m1 / 2.0}] [expr {$ty - $via / 2.0 - 0.1}] [expr {$centre + $strip_m1 / 2.0}] [expr {$stripe_mid + $half + 0.06}]
        rect via1 [expr {$centre - $via / 2.0}] [expr {$ty - $via / 2.0}] [expr {$centre + $via / 2.0}] [expr {$ty + $via / 2.0}]

        foreach island $islands {
            set x0 [dict get $island x]
            set w [dict get $island w]
            set l [dict get $island l]
            set y1 [expr {$y0 + $w}]
            set strips [dict get $island strips]
            set gates [dict get $island gates]
            rect $diff $x0 $y0 [expr {$x0 + [island_length $island]}] $y1

            # Gates, each contacted above the diffusion
            for {set g 0} {$g < [llength $gates]} {incr g} {
                set gx [expr {$x0 + $sd + $g * ($l + $sd)}]
                set centre [on_grid [expr {$gx + $l / 2.0}]]
                rect $fet $gx $y0 [expr {$gx + $l}] $y1
                rect poly $gx [expr {$y0 - $endcap}] [expr {$gx + $l}] $y0
                rect poly $gx $y1 [expr {$gx + $l}] [expr {$y1 + 0.49}]
                rect polycont [expr {$centre - $half}] [expr {$y1 + 0.27}] [expr {$centre + $half}] [expr {$y1 + 0.44}]
                rect locali [expr {$centre - 0.165}] [expr {$y1 + 0.19}] [expr {$centre + 0.165}] [expr {$y1 + 0.52}]
                rect viali [expr {$centre - $half}] [expr {$y1 + 0.27}] [expr {$centre + $half}] [expr {$y1 + 0.44}]
                set ty [dict get $track_y $gate_channel [lindex $gates $g]]
                rect metal1 [expr {$centre - $gate_m1 / 2.0}] [expr {$y1 + 0.21}] [expr {$centre + $gate_m1 / 2.0}] [expr {$ty + $via / 2.0 + 0.1}]
                rect via1 [expr {$centre - $via / 2.0}] [expr {$ty - $via / 2.0}] [expr {$centre + $via / 2.0}] [expr {$ty + $via / 2.0}]
            }

            # Source and drain strips down to their tracks
            for {set s 0} {$s < [llength $strips]} {incr s} {
                set net [lindex $strips $s]
                if {[dict get $counts $net] == 1 && $net ni $ports} {
                    continue
                }
                set centre [on_grid [expr {$x0 + $sd / 2.0 + $s * ($l + $sd)}]]
                rect $diffc [expr {$centre - $half}] [expr {$y0 + 0.1}] [expr {$centre + $half}] [expr {$y1 - 0.1}]
                rect locali [expr {$centre - $half}] [expr {$y0 + 0.02}] [expr {$centre + $half}] [expr {$y1 - 0.02}]
                rect viali [expr {$centre - $half}] [expr {$y0 + 0.15}] [expr {$centre + $half}] [expr {$y1 - 0.15}]
                set ty [dict get $track_y $strip_channel $net]
                rect metal1 [expr {$centre - $strip_m1 / 2.0}] [expr {$ty - $via / 2.0 - 0.1}] [expr {$centre + $strip_m1 / 2.0}] [expr {$y1 - 0.09}]
                rect via1 [expr {$centre - $via / 2.0}] [expr {$ty - $via / 2.0}] [expr {$centre + $via / 2.0}] [expr {$ty + $via / 2.0}]
                if {$net eq $rail} {
                    tap_contact $tapc $centre $stripe_mid
                    lappend contacted $centre
                }
            }
        }

        # Contact the stripe at least every tap_every um, so that every diffusion lies within
        # the 15 um of the latch-up rules from a contacted tap
        for {set x [expr {$tap_w / 2.0 + $tap_every}]} {$x < $row_right - 0.3} {set x [expr {$x + $tap_every}]} {
            set near 0
            foreach done $contacted {
                if {abs($done - $x) < $tap_every / 2.0} {
                    set near 1
                }
            }
            if {!$near} {
                tap_contact $tapc [on_grid $x] $stripe_mid 0
                lappend contacted $x
            }
        }
        incr row_index
    }

    # N-well over each run of p rows, from its tap to its last island
    set run_start ""
    for {set index 0} {$index <= [llength $placed]} {incr index} {
        set is_p [expr {$index < [llength $placed] && [lindex $placed $index 0] eq "p"}]
        if {$is_p && $run_start eq ""} {
            set run_start $index
        }
        if {!$is_p && $run_start ne ""} {
            set well_right 0.0
            for {set p $run_start} {$p < $index} {incr p} {
                foreach island [lindex $placed $p 1] {
                    set well_right [expr {max($well_right, [dict get $island x] + [island_length $island])}]
                }
            }
            set bottom [lindex $row_y $run_start 0]
            set top [lindex $row_y [expr {$index - 1}] 1]
            rect nwell [expr {-$well_over}] [expr {$bottom - $tap_space - $tap_h - $well_over}] [expr {$well_right + $well_over}] [expr {$top + $well_over}]
            set run_start ""
        }
    }

    # Tracks, out to the trunk where the net has one
    dict for {channel list} $points {
        foreach net [dict get $tracks $channel] {
            set xs {}
            foreach point $list {
                if {[lindex $point 1] eq $net} {
                    lappend xs [lindex $point 0]
                }
            }
            set xa [expr {[tcl::mathfunc::min {*}$xs] - $track_end}]
            set xb [expr {[tcl::mathfunc::max {*}$xs] + $track_end}]
            set ty [dict get $track_y $channel $net]
            if {[dict exists $trunk_x $net]} {
                set tx [dict get $trunk_x $net]
                set xb [expr {$tx + $trunk_w / 2.0}]
                rect via2 [expr {$tx - $via2 / 2.0}] [expr {$ty - $via2 / 2.0}] [expr {$tx + $via2 / 2.0}] [expr {$ty + $via2 / 2.0}]
                dict lappend trunk_ys $net $ty
            }
            rect metal2 $xa [expr {$ty - $track_h / 2.0}] $xb [expr {$ty + $track_h / 2.0}]
        }
    }

    # Trunks over their tracks, a port's on to the edge where the cell is joined
    # Every um of trunk loads its net, so none runs past its last track.
    set edge [dict get $options edge]
    if {$edge ni {top bottom}} {
        error "rows: the edge of the ports is top or bottom, not $edge"
    }
    set trunks [dict create]
    dict for {net tx} $trunk_x {
        set ys [expr {[dict exists $trunk_ys $net] ? [dict get $trunk_ys $net] : {}}]
        set low [expr {[llength $ys] ? [tcl::mathfunc::min {*}$ys] - 0.5 : $height}]
        set high [expr {[llength $ys] ? [tcl::mathfunc::max {*}$ys] + 0.5 : 0.0}]
        if {$net in $ports} {
            if {$edge eq "top"} {
                set low [expr {min($low, $height - 1.0)}]
                set high $height
            } else {
                set low 0.0
                set high [expr {max($high, 1.0)}]
            }
        }
        set xa [expr {$tx - $trunk_w / 2.0}]
        set xb [expr {$tx + $trunk_w / 2.0}]
        rect metal3 $xa $low $xb $high
        dict set trunks $net [list $xa $xb $low $high]
    }

    # Ports at the joined end of their trunks, inner labels on a track
    set index 1
    foreach net $ports {
        lassign [dict get $trunks $net] xa xb
        if {$edge eq "top"} {
            port_label $net metal3 $index $xa [expr {$height - 0.6}] $xb $height
        } else {
            port_label $net metal3 $index $xa 0 $xb 0.6
        }
        incr index
    }
    foreach net [dict get $options labels] {
        if {![dict exists $channels_of $net]} {
            error "rows: no track of $net to label"
        }
        set channel [lindex [dict get $channels_of $net] 0]
        set ty [dict get $track_y $channel $net]
        set xs {}
        foreach point [dict get $points $channel] {
            if {[lindex $point 1] eq $net} {
                lappend xs [lindex $point 0]
            }
        }
        set x [tcl::mathfunc::min {*}$xs]
        box values [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$ty - 0.1}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$ty + 0.1}]]um
        label $net c metal2
    }

    set width [expr {[llength $trunk_nets] ? $right + $trunk_first + ([llength $trunk_nets] - 1) * $trunk_pitch + $trunk_w : $right}]
    puts "$cell: [llength $placed] rows, [llength $trunk_nets] trunks ([join $trunk_nets { }]), [format %.2f $width] um x [format %.2f $height] um"
    return [dict create width $width height $height trunks $trunks rows $row_y right $right]
}
