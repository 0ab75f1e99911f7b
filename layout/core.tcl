# Core layout

set layout_dir [file dirname [file normalize [info script]]]
set root [file dirname $layout_dir]
source [file join $layout_dir paint.tcl]

set mag_dir [file join $root build mag]
set via 0.26
set via2 0.28
set via3 0.32
set stub_w 0.40
set column_pitch 1.00

# Ports of the parts, read from their saved cells in um
proc read_part {cell} {
    global mag_dir parts
    set path [file join $mag_dir $cell.mag]
    if {![file exists $path]} {
        error "core: $path is missing; build the part first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {magscale 1 2} $text]} {
        error "core: $path is not at magscale 1 2"
    }
    set pins [dict create]
    foreach {match layer x1 y1 x2 y2 name} [regexp -all -inline -line {^[rf]label (\S+) (?:\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)\nport} $text] {
        dict lappend pins $name [list $layer [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
    }
    set xs {}
    set ys {}
    foreach {match x1 y1 x2 y2} [regexp -all -inline -line {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text] {
        lappend xs [expr {$x1 / 200.0}] [expr {$x2 / 200.0}]
        lappend ys [expr {$y1 / 200.0}] [expr {$y2 / 200.0}]
    }
    dict set parts $cell pins $pins
    dict set parts $cell bbox [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Place a part with its own origin at x y, mirrored left to right with orient h
proc place {cell x y {orient ""}} {
    global parts
    set x [on_grid $x]
    set y [on_grid $y]
    box values 0 0 0 0
    if {$orient eq "h"} {
        getcell $cell h child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
    dict set parts $cell origin [list $x $y]
    dict set parts $cell orient $orient
    lassign [bbox $cell] x1 y1 x2 y2
    puts "core: $cell from ([format %.2f $x1], [format %.2f $y1]) to ([format %.2f $x2], [format %.2f $y2])[expr {$orient eq "h" ? ", mirrored" : ""}]"
}

# A box of a part in the core
proc to_core {cell x1 y1 x2 y2} {
    global parts
    lassign [dict get $parts $cell origin] ox oy
    if {[dict get $parts $cell orient] eq "h"} {
        return [list [expr {$ox - $x2}] [expr {$oy + $y1}] [expr {$ox - $x1}] [expr {$oy + $y2}]]
    }
    return [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
}

# A part's pin or bounding box in the core
proc pin {cell net} {
    global parts
    if {![dict exists $parts $cell pins $net]} {
        error "core: $cell has no port $net"
    }
    lassign [lindex [dict get $parts $cell pins $net] 0] layer x1 y1 x2 y2
    return [concat [list $layer] [to_core $cell $x1 $y1 $x2 $y2]]
}

proc bbox {cell} {
    global parts
    return [to_core $cell {*}[dict get $parts $cell bbox]]
}

# Origin that puts a part's left edge at x, plain or mirrored
proc left_at {cell x {orient ""}} {
    global parts
    lassign [dict get $parts $cell bbox] x1 y1 x2 y2
    return [expr {$orient eq "h" ? $x + $x2 : $x - $x1}]
}

# Vias up from metal1 or metal2 to metal3 at a point, with their pads
proc up_to_metal3 {from x y} {
    global via via2
    if {$from eq "metal1"} {
        rect metal1 [expr {$x - 0.25}] [expr {$y - 0.13}] [expr {$x + 0.25}] [expr {$y + 0.13}]
        rect via1 [expr {$x - $via / 2.0}] [expr {$y - $via / 2.0}] [expr {$x + $via / 2.0}] [expr {$y + $via / 2.0}]
    }
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.14}] [expr {$x + 0.25}] [expr {$y + 0.14}]
    rect via2 [expr {$x - $via2 / 2.0}] [expr {$y - $via2 / 2.0}] [expr {$x + $via2 / 2.0}] [expr {$y + $via2 / 2.0}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Via up from metal1 to metal2 at a point, with its pads
proc up_to_metal2 {x y} {
    global via
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.13}] [expr {$x + 0.25}] [expr {$y + 0.13}]
    rect via1 [expr {$x - $via / 2.0}] [expr {$y - $via / 2.0}] [expr {$x + $via / 2.0}] [expr {$y + $via / 2.0}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.14}] [expr {$x + 0.25}] [expr {$y + 0.14}]
}

# Metal3 column between two heights
proc column {x y1 y2 {width 0.40}} {
    rect metal3 [expr {$x - $width / 2.0}] [expr {min($y1, $y2) - 0.2}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2) + 0.2}]
}

# Carry a metal2 pin at a part's side out to a column, and the column on to the channel edge
proc side_escape {net box column_x edge {width 0.40}} {
    lassign $box layer x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set from [expr {$column_x < $x1 ? $x2 : $x1}]
    rect metal2 [expr {min($from, $column_x - 0.25)}] $y1 [expr {max($from, $column_x + 0.25)}] $y2
    up_to_metal3 metal2 $column_x $y
    stub $net $column_x $y $edge $width
}

# Channel stubs, drawn once the tracks are known
set stubs {}
proc stub {net x y edge {width 0.40}} {
    global stubs
    lappend stubs [list $net [on_grid $x] $y $edge $width]
}

# Parts
set parts [dict create]
foreach cell {input_pair input_chopper opamp_p opamp_n compensation output_chopper rrl} {
    read_part $cell
}

# Start the cell
# Remove the old GDS first, so that a failed run leaves none behind for make to accept.
file delete -force [file join $root build gds core.gds]
drc off
units microns
snap internal
addpath $mag_dir
cellname create core
load core
box values 0 0 0 0

# Channel tracks, preferred from the bottom row upwards: the op-amp's nets, the bias and inputs,
# and the clocks nearest the top row, away from the op-amp's high-impedance nets. FA and FB have
# IBIAS between them. A stub that meets another net's stub from the other side moves the order.
set order {PB VBN VBP TAIL MG SG A B OUT VSS FA IBIAS FB RRL_EN INP INN VDD PM1 PM2 PH1 PH2 PH1B PH2B}
set ports {INP INN OUT IBIAS PH1 PH2 PM1 PM2 RRL_EN VDD VSS}
set track_w 0.60
set track_pitch 1.20
set margin 1.50
set channel_h [expr {2 * $margin + [llength $order] * $track_pitch}]
set top $channel_h
puts "core: channel of [llength $order] tracks, [format %.2f $channel_h] um high"

# Bottom row, hanging from the channel: opamp_n, the output chopper, and opamp_p mirrored, so that
# the trunks of both op-amp cells face the output chopper between them
lassign [dict get $parts opamp_n bbox] x1 y1 x2 y2
place opamp_n [left_at opamp_n 0] [expr {-$y2}]
lassign [bbox opamp_n] x1 y1 x2 y2
lassign [dict get $parts output_chopper bbox] cx1 cy1 cx2 cy2
place output_chopper [left_at output_chopper [expr {$x2 + 1.0 + 6 * $column_pitch + 0.5}]] [expr {-2.0 - $cy2}]
lassign [bbox output_chopper] cx1 cy1 cx2 cy2
set index 0
foreach net {MG A PM1 PM2 PH1 PH1B} {
    side_escape $net [pin output_chopper $net] [expr {$cx1 - 0.6 - $index * $column_pitch}] bottom
    incr index
}
set index 0
foreach net {SG B PH2 PH2B} {
    side_escape $net [pin output_chopper $net] [expr {$cx2 + 0.6 + $index * $column_pitch}] bottom
    incr index
}

# Supply rows of the output chopper, from their right ends
foreach net {VSS VDD} {
    lassign [pin output_chopper $net] layer px1 py1 px2 py2
    set y [expr {($py1 + $py2) / 2.0}]
    set x [expr {$cx2 - 0.6}]
    up_to_metal2 $x $y
    set column_x [expr {$cx2 + 0.6 + $index * $column_pitch}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$column_x + 0.25}] [expr {$y + 0.2}]
    up_to_metal3 metal2 $column_x $y
    stub $net $column_x $y bottom
    incr index
}
set chopper_right [expr {$cx2 + 0.6 + $index * $column_pitch}]
lassign [dict get $parts opamp_p bbox] x1 y1 x2 y2
place opamp_p [left_at opamp_p [expr {$chopper_right + 0.5}] h] [expr {-$y2}] h
foreach cell {opamp_p opamp_n} {
    dict for {net boxes} [dict get $parts $cell pins] {
        lassign [pin $cell $net] layer px1 py1 px2 py2
        stub $net [expr {($px1 + $px2) / 2.0}] $py2 bottom 0.60
    }
}

# Top row: the input stage over the folding-node trunks of opamp_p, CH1 centred under the pair so
# that both gates are wired alike
lassign [pin opamp_p FA] layer fx1 fy1 fx2 fy2
lassign [pin opamp_p FB] layer gx1 gy1 gx2 gy2
set pair_axis [expr {($fx1 + $fx2 + $gx1 + $gx2) / 4.0}]
lassign [dict get $parts input_pair bbox] px1 py1 px2 py2
lassign [dict get $parts input_chopper bbox] qx1 qy1 qx2 qy2
set pair_x [expr {$pair_axis - ($px1 + $px2) / 2.0}]
set ch1_x [expr {$pair_axis - ($qx1 + $qx2) / 2.0}]
set ch1_y [expr {$top + 1.5 - $qy1}]
place input_chopper $ch1_x $ch1_y
set pair_y [expr {$ch1_y + $qy2 + 2.0 - $py1}]
place input_pair $pair_x $pair_y
lassign [bbox input_chopper] qx1 qy1 qx2 qy2
lassign [bbox input_pair] stage_left y1 stage_right y2

# Compensation mirrored, with its pins at its right corner just left of the trunks of opamp_n
# Its vias stand 2 um below the cell, beyond the 1.34 um that metal3 must keep from a capm.
lassign [dict get $parts compensation bbox] kx1 ky1 kx2 ky2
lassign [pin opamp_n TAIL] layer tx1 ty1 tx2 ty2
set stage_columns 9.0
place compensation [expr {$tx1 - 1.5 + $kx1}] [expr {$top + 3.0 - $ky1}] h
foreach net {SG VSS} {
    lassign [pin compensation $net] layer px1 py1 px2 py2
    set x [expr {($px1 + $px2) / 2.0}]
    rect metal1 $px1 [expr {$py1 - 2.2}] $px2 $py2
    up_to_metal3 metal1 $x [expr {$py1 - 2.0}]
    stub $net $x [expr {$py1 - 2.0}] top
}
lassign [pin compensation OUT] layer px1 py1 px2 py2
stub OUT [expr {($px1 + $px2) / 2.0}] $py1 top 0.60

# RRL mirrored right of the input stage, its trunks reached at its bottom edge
lassign [dict get $parts rrl bbox] rx1 ry1 rx2 ry2
place rrl [left_at rrl [expr {$stage_right + $stage_columns}] h] [expr {$top - $ry1}] h
foreach net {OUT FA FB IBIAS PH1 PH1B PH2 PH2B RRL_EN VDD VSS} {
    lassign [pin rrl $net] layer px1 py1 px2 py2
    stub $net [expr {($px1 + $px2) / 2.0}] $py1 top 0.60
}

# Pair buses down from their bottom ends, below the gate straps and inside the guard ring
# The buses end 0.52 um below the first row and the ring starts 0.6 um further down.
set bus_escape [expr {$pair_y - 0.82}]
foreach net {D2 G2 TAIL D1 G1} {
    lassign [pin input_pair $net] layer bx1 by1 bx2 by2
    set x [expr {($bx1 + $bx2) / 2.0}]
    rect metal1 $bx1 [expr {$bus_escape - 0.13}] $bx2 $by2
    up_to_metal3 metal1 $x $bus_escape
    dict set bus_x $net $x
}
set tail_left [expr {2 * $pair_axis - [dict get $bus_x TAIL]}]
rect metal1 [expr {$tail_left - 0.25}] [expr {$bus_escape - 0.13}] [expr {$tail_left + 0.25}] [expr {$pair_y - 0.3}]
up_to_metal3 metal1 $tail_left $bus_escape
dict set bus_x TAIL_LEFT $tail_left
foreach {net key} {FB D2 FA D1 TAIL TAIL TAIL TAIL_LEFT} {
    stub $net [dict get $bus_x $key] $bus_escape top
}

# Gates from CH1's outputs, mirror images of each other
foreach {output gate} {OUT1 G2 OUT2 G1} {
    lassign [pin input_chopper $output] layer ox1 oy1 ox2 oy2
    set x [dict get $bus_x $gate]
    set y [expr {($oy1 + $oy2) / 2.0}]
    rect metal2 [expr {min($ox1, $x - 0.25)}] $oy1 [expr {max($ox2, $x + 0.25)}] $oy2
    up_to_metal3 metal2 $x $y
    column $x $y $bus_escape
}

# CH1's inputs and clocks to columns beside it, one phase and its complement's twin on each side
set index 0
foreach net {IN1 PH1 PH1B} core_net {INP PH1 PH1B} {
    side_escape $core_net [pin input_chopper $net] [expr {$qx1 - 1.0 - $index * $column_pitch}] top
    incr index
}
lassign [pin input_chopper IN2] layer ix1 iy1 ix2 iy2
set index 0
foreach net {IN2 PH2 PH2B} core_net {INN PH2 PH2B} {
    if {$net eq "IN2"} {
        set box [pin input_chopper IN2]
    } else {
        # The clock lines run the full width, so take PH2 and PH2B at the right end
        lassign [pin input_chopper $net] layer lx1 ly1 lx2 ly2
        set box [list metal2 [expr {$ix1}] $ly1 $ix2 $ly2]
    }
    side_escape $core_net $box [expr {$qx2 + 1.0 + $index * $column_pitch}] top
    incr index
}

# CH1's supply rows from their right ends, and the guard ring on VSS
foreach net {VDD VSS} {
    lassign [pin input_chopper $net] layer sx1 sy1 sx2 sy2
    set y [expr {($sy1 + $sy2) / 2.0}]
    set x [expr {$ix2 - 0.3}]
    up_to_metal2 $x $y
    set column_x [expr {$qx2 + 1.0 + $index * $column_pitch}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$column_x + 0.25}] [expr {$y + 0.2}]
    up_to_metal3 metal2 $column_x $y
    stub $net $column_x $y top
    if {$net eq "VSS"} {
        lassign [pin input_pair VSS] layer gx1 gy1 gx2 gy2
        set ring_y [expr {($gy1 + $gy2) / 2.0}]
        up_to_metal3 metal1 $column_x $ring_y
        column $column_x $y $ring_y
    }
    incr index
}

# Track order: a net whose stub comes down from the top row over another net's stub from the
# bottom row must have its track above that net's, so that the two stubs never meet
set below [dict create]
foreach one $stubs {
    lassign $one net x y edge width
    if {$edge ne "top"} {
        continue
    }
    foreach other $stubs {
        lassign $other other_net other_x other_y other_edge other_width
        if {$other_edge eq "bottom" && $other_net ne $net && abs($x - $other_x) < ($width + $other_width) / 2.0 + 0.3} {
            dict lappend below $net $other_net
        }
    }
}
set placed {}
while {[llength $placed] < [llength $order]} {
    set chosen ""
    foreach net $order {
        if {$net in $placed} {
            continue
        }
        set ready 1
        if {[dict exists $below $net]} {
            foreach under [dict get $below $net] {
                if {$under ni $placed} {
                    set ready 0
                }
            }
        }
        if {$ready} {
            set chosen $net
            break
        }
    }
    if {$chosen eq ""} {
        set left {}
        foreach net $order {
            if {$net ni $placed} {
                lappend left $net
            }
        }
        error "core: the stubs of [join $left {, }] cross in a cycle"
    }
    lappend placed $chosen
}
set track_y [dict create]
set index 0
foreach net $placed {
    dict set track_y $net [on_grid [expr {$margin + ($index + 0.5) * $track_pitch}]]
    incr index
}
puts "core: tracks from the bottom [join $placed { }]"
dict for {net nets} $below {
    puts "core: $net comes down over [join [lsort -unique $nets] {, }]"
}

# Channel: stubs to their tracks, tracks from their first stub to their last
set spans [dict create]
foreach item $stubs {
    lassign $item net x y edge width
    if {![dict exists $track_y $net]} {
        error "core: no channel track for $net"
    }
    set ty [dict get $track_y $net]
    column $x $y $ty $width
    rect via3 [expr {$x - $via3 / 2.0}] [expr {$ty - $via3 / 2.0}] [expr {$x + $via3 / 2.0}] [expr {$ty + $via3 / 2.0}]
    dict lappend spans $net $x
}
dict for {net xs} $spans {
    set ty [dict get $track_y $net]
    set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
    set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
    rect metal4 $xa [expr {$ty - $track_w / 2.0}] $xb [expr {$ty + $track_w / 2.0}]
    dict set track_x $net $xa
}

# Ports at the left ends of their tracks
set index 1
foreach net $ports {
    set ty [dict get $track_y $net]
    set xa [dict get $track_x $net]
    port_label $net metal4 $index $xa [expr {$ty - $track_w / 2.0}] [expr {$xa + 0.6}] [expr {$ty + $track_w / 2.0}]
    incr index
}

write_cell core $root
quit -noprompt
