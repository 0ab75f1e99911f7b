# Output chopper layout

set layout_dir [file dirname [file normalize [info script]]]
set root [file dirname $layout_dir]
source [file join $layout_dir sizes.tcl]
source [file join $layout_dir paint.tcl]

# Sizes
set sizes [sizes::load [file join $root sizing provisional.toml] output_chopper]
set finger_w [sizes::get $sizes finger_w]
set switch_l [sizes::get $sizes l]
set fingers [sizes::get $sizes fingers]
if {[sizes::get $sizes device] ne "sky130_fd_pr__nfet_01v8_lvt"} {
    error "output_chopper: the generator draws only sky130_fd_pr__nfet_01v8_lvt switches"
}
set inverter_sizes [sizes::load [file join $root sizing provisional.toml] phase_inverter]
set inverter_nfet_w [sizes::get $inverter_sizes nfet_w]
set inverter_nfet_l [sizes::get $inverter_sizes nfet_l]
set inverter_pfet_w [sizes::get $inverter_sizes pfet_w]
set inverter_pfet_l [sizes::get $inverter_sizes pfet_l]
if {[sizes::get $inverter_sizes nfet] ne "sky130_fd_pr__nfet_01v8_lvt" || [sizes::get $inverter_sizes pfet] ne "sky130_fd_pr__pfet_01v8_lvt"} {
    error "output_chopper: the generator draws only sky130_fd_pr__nfet_01v8_lvt and sky130_fd_pr__pfet_01v8_lvt inverters"
}

# Both switches of a half share a gate-side strip, so every switch needs an even number of fingers
if {$fingers % 2 != 0} {
    error "output_chopper: $fingers fingers per switch leave a drain strip at the shared edge"
}
puts "output_chopper: $fingers fingers of $finger_w um / $switch_l um per switch"
puts "output_chopper: inverters of nfet $inverter_nfet_w um / $inverter_nfet_l um and pfet $inverter_pfet_w um / $inverter_pfet_l um"

# Dimensions, in um
set sd 0.29
set contact 0.17
set endcap 0.13
set channel_contact_in 0.27
set channel_contact_out 0.44
set channel_li_in 0.19
set channel_li_out 0.52
set channel_m1_in 0.21
set channel_m1_out 0.50
set strip_m1 0.26
set via 0.26
set via2 0.28
set m3_w 0.34
set track_h 0.60
set centre_gap 1.00
set cross_reach 0.50
set cross_m2 0.30
set line_first 0.80
set line_w 0.50
set line_gap 0.40
set tap_gap 0.40
set tap_w 0.60
set tap_side 0.40
set inverter_tap_gap 0.50
set inverter_row_gap 1.20
set inverter_pad 0.40
set inverter_pad_x -0.20
set inverter_track_h 0.40
set well_below 0.30
set well_over 0.18

# Start the cell
# Remove the old GDS first, so that a failed run leaves none behind for make to accept.
file delete -force [file join $root build gds output_chopper.gds]
drc off
units microns
snap internal
cellname create output_chopper
load output_chopper
box values 0 0 0 0

# Columns
set pitch [expr {$switch_l + $sd}]
set end [expr {$sd / 2.0}]
set half_strips [expr {2 * $fingers}]
set half_length [expr {$half_strips * $pitch}]
set span [expr {2 * $half_length + $centre_gap}]
set centre [expr {$span / 2.0}]

# Mirror the right half about the centre of the cell
proc column_x {half u} {
    global span
    if {$half eq "left"} {
        return $u
    }
    return [expr {$span - $u}]
}

# Draw a contact column with li1, mcon and a metal1 strip
proc contact_column {diffc x y0 y1} {
    global contact strip_m1
    set half_contact [expr {$contact / 2.0}]
    rect $diffc [expr {$x - $half_contact}] [expr {$y0 + 0.1}] [expr {$x + $half_contact}] [expr {$y1 - 0.1}]
    rect locali [expr {$x - $half_contact}] [expr {$y0 + 0.02}] [expr {$x + $half_contact}] [expr {$y1 - 0.02}]
    rect viali [expr {$x - $half_contact}] [expr {$y0 + 0.15}] [expr {$x + $half_contact}] [expr {$y1 - 0.15}]
    rect metal1 [expr {$x - $strip_m1 / 2.0}] [expr {$y0 + 0.09}] [expr {$x + $strip_m1 / 2.0}] [expr {$y1 - 0.09}]
}

# Switch row
set n_y0 0.0
set n_y1 $finger_w

# Switches of each half, outer slot first: drain, clock, gate-side net and the instance
# The right half is the left one with A and B, MG and SG exchanged, so each clock sees both halves alike.
set slots [dict create \
    left {{B PM2 MG XS2B} {A PM1 MG XS1A}} \
    right {{A PM2 SG XS2A} {B PM1 SG XS1B}}]
set order {}
foreach half {left right} {
    set names {}
    foreach slot [dict get $slots $half] {
        lappend names [lindex $slot 3]
    }
    if {$half eq "right"} {
        set names [lreverse $names]
    }
    lappend order [join $names " "]
}
puts "output_chopper: switches from left to right [join $order { | }]"

# Metal2 tracks over the row: inner drains, outer drains and the gate-side nets
set levels [dict create]
foreach {level fraction} {inner 0.25 outer 0.50 gate 0.75} {
    set middle [expr {$n_y0 + $fraction * $finger_w}]
    dict set levels $level [list [expr {$middle - $track_h / 2.0}] [expr {$middle + $track_h / 2.0}]]
}

# Clock lines below the row, the inner switches' on the near line
set far_in [expr {$line_first + $line_w + $line_gap}]
set lines [dict create \
    PM1 [band $n_y0 bottom $line_first [expr {$line_first + $line_w}]] \
    PM2 [band $n_y0 bottom $far_in [expr {$far_in + $line_w}]]]

# Substrate tap row beyond the clock lines
set tap_in [expr {$far_in + $line_w + $tap_gap}]
lassign [band $n_y0 bottom $tap_in [expr {$tap_in + $tap_w}]] vss_y0 vss_y1
set tap_x1 [expr {-$end - $tap_side}]
set tap_x2 [expr {$span + $end + $tap_side}]

# Inverter rows below the tap row, the pfets in the n-well over the n-tap row
set inverter_n_y1 [expr {$vss_y0 - $inverter_tap_gap}]
set inverter_n_y0 [expr {$inverter_n_y1 - $inverter_nfet_w}]
set inverter_p_y1 [expr {$inverter_n_y0 - $inverter_row_gap}]
set inverter_p_y0 [expr {$inverter_p_y1 - $inverter_pfet_w}]
set inverter_mid [expr {($inverter_p_y1 + $inverter_n_y0) / 2.0}]
set vdd_y1 [expr {$inverter_p_y0 - $inverter_tap_gap}]
set vdd_y0 [expr {$vdd_y1 - $tap_w}]

# Draw both halves of the switches
puts "output_chopper: drawing the switches"
foreach half {left right} {
    set half_slots [dict get $slots $half]

    # Diffusion and gates
    rect ndiff [column_x $half [expr {-$end}]] $n_y0 [column_x $half [expr {$half_length + $end}]] $n_y1
    for {set g 0} {$g < $half_strips} {incr g} {
        set u [expr {($g + 0.5) * $pitch}]
        set xa [column_x $half [expr {$u - $switch_l / 2.0}]]
        set xb [column_x $half [expr {$u + $switch_l / 2.0}]]
        rect nfetlvt $xa $n_y0 $xb $n_y1
        lassign [band $n_y0 bottom 0 $channel_li_out] pa pb
        rect poly $xa $pa $xb $pb
        rect poly $xa $n_y1 $xb [expr {$n_y1 + $endcap}]
    }

    # Source and drain contacts
    for {set s 0} {$s <= $half_strips} {incr s} {
        contact_column ndiffc [column_x $half [expr {$s * $pitch}]] $n_y0 $n_y1
    }

    # Gate straps on a poly bar, down to the clock lines
    for {set slot 0} {$slot < 2} {incr slot} {
        set clock [lindex $half_slots $slot 1]
        set first_u [expr {($slot * $fingers + 0.5) * $pitch - $switch_l / 2.0}]
        set last_u [expr {(($slot + 1) * $fingers - 0.5) * $pitch + $switch_l / 2.0}]
        set xa [column_x $half $first_u]
        set xb [column_x $half $last_u]
        set ca [column_x $half [expr {$first_u + 0.1}]]
        set cb [column_x $half [expr {$last_u - 0.1}]]
        set ma [column_x $half [expr {$first_u + 0.04}]]
        set mb [column_x $half [expr {$last_u - 0.04}]]
        lassign [band $n_y0 bottom $channel_li_in $channel_li_out] la lb
        rect poly $xa $la $xb $lb
        rect locali $ca $la $cb $lb
        lassign [band $n_y0 bottom $channel_contact_in $channel_contact_out] pa pb
        rect polycont $ca $pa $cb $pb
        rect viali $ca $pa $cb $pb
        lassign [band $n_y0 bottom $channel_m1_in $channel_m1_out] fa fb
        rect metal1 $ma $fa $mb $fb

        lassign [dict get $lines $clock] ya yb
        set stub [column_x $half [expr {($slot * $fingers + $fingers / 2.0) * $pitch}]]
        set sa [expr {$stub - $via / 2.0}]
        set sb [expr {$stub + $via / 2.0}]
        rect metal1 $sa $ya $sb $fb
        set va [expr {($ya + $yb - $via) / 2.0}]
        rect via1 $sa $va $sb [expr {$va + $via}]
    }

    # Vias from the strips to their tracks
    for {set s 0} {$s <= $half_strips} {incr s} {
        set x [column_x $half [expr {$s * $pitch}]]
        if {$s % 2 == 0} {
            set level gate
        } elseif {$s < $fingers} {
            set level outer
        } else {
            set level inner
        }
        lassign [dict get $levels $level] ta tb
        rect via1 [expr {$x - $via / 2.0}] [expr {$ta + 0.06}] [expr {$x + $via / 2.0}] [expr {$tb - 0.06}]
    }
}

# Gate-side tracks, MG and SG each over its own half
lassign [dict get $levels gate] ta tb
foreach half {left right} {
    rect metal2 [column_x $half $tap_x1] $ta [column_x $half [expr {$half_length + $end}]] $tb
}

# Drain tracks with a crossing at the centre
# A takes the inner level on the left and the outer level on the right, B the reverse, so both
# nets have the same length at each distance from the clock lines. B steps down on metal2 and A
# climbs over it on metal3: the crossing is the one place where the halves differ.
puts "output_chopper: drawing the drain tracks and their crossing"
lassign [dict get $levels inner] inner_y0 inner_y1
lassign [dict get $levels outer] outer_y0 outer_y1
set inner_y [expr {($inner_y0 + $inner_y1) / 2.0}]
set outer_y [expr {($outer_y0 + $outer_y1) / 2.0}]
set a_left_x [expr {$centre - $cross_reach}]
set a_right_x [expr {$centre + $cross_reach}]
set half_via2 [expr {$via2 / 2.0}]
set half_m3 [expr {$m3_w / 2.0}]
set half_step [expr {$cross_m2 / 2.0}]

# A on metal2, its ends under the vias to metal3
rect metal2 $tap_x1 $inner_y0 [expr {$a_left_x + $half_via2}] $inner_y1
rect metal2 [expr {$a_right_x - $half_via2}] $outer_y0 $tap_x2 $outer_y1

# B on metal2, stepping down at the centre
rect metal2 $tap_x1 $outer_y0 [expr {$centre + $half_step}] $outer_y1
rect metal2 [expr {$centre - $half_step}] $inner_y0 [expr {$centre + $half_step}] $outer_y1
rect metal2 [expr {$centre - $half_step}] $inner_y0 $tap_x2 $inner_y1

# A over the step on metal3
rect via2 [expr {$a_left_x - $half_via2}] [expr {$inner_y - $half_via2}] [expr {$a_left_x + $half_via2}] [expr {$inner_y + $half_via2}]
rect via2 [expr {$a_right_x - $half_via2}] [expr {$outer_y - $half_via2}] [expr {$a_right_x + $half_via2}] [expr {$outer_y + $half_via2}]
rect metal3 [expr {$a_left_x - $half_m3}] [expr {$inner_y - $half_m3}] [expr {$centre + $half_m3}] [expr {$inner_y + $half_m3}]
rect metal3 [expr {$centre - $half_m3}] [expr {$inner_y - $half_m3}] [expr {$centre + $half_m3}] [expr {$outer_y + $half_m3}]
rect metal3 [expr {$centre - $half_m3}] [expr {$outer_y - $half_m3}] [expr {$a_right_x + $half_m3}] [expr {$outer_y + $half_m3}]

# Clock lines, past both halves
dict for {net span_y} $lines {
    lassign $span_y ya yb
    rect metal2 $tap_x1 $ya $tap_x2 $yb
}

# Phase inverters, PH1 on the left and PH2 mirrored on the right
# Sources face the cell's side, drains face the centre and the input pad sits in the row gap.
puts "output_chopper: drawing the phase inverters"
set pfet_source_u 0.0
set gate_u [expr {$pfet_source_u + ($inverter_pfet_l + $sd) / 2.0}]
set pfet_drain_u [expr {$gate_u + ($inverter_pfet_l + $sd) / 2.0}]
set nfet_source_u [expr {$gate_u - ($inverter_nfet_l + $sd) / 2.0}]
set nfet_drain_u [expr {$gate_u + ($inverter_nfet_l + $sd) / 2.0}]
set inverters [dict create left {PH1 PH1B} right {PH2 PH2B}]
set half_contact [expr {$contact / 2.0}]
set half_strip [expr {$strip_m1 / 2.0}]
set half_pad [expr {$inverter_pad / 2.0}]
set pad_poly [expr {$half_contact + 0.08}]
foreach half {left right} {

    # Diffusion and gates
    rect pdiff [column_x $half [expr {$pfet_source_u - $end}]] $inverter_p_y0 [column_x $half [expr {$pfet_drain_u + $end}]] $inverter_p_y1
    rect ndiff [column_x $half [expr {$nfet_source_u - $end}]] $inverter_n_y0 [column_x $half [expr {$nfet_drain_u + $end}]] $inverter_n_y1
    set pa [column_x $half [expr {$gate_u - $inverter_pfet_l / 2.0}]]
    set pb [column_x $half [expr {$gate_u + $inverter_pfet_l / 2.0}]]
    set na [column_x $half [expr {$gate_u - $inverter_nfet_l / 2.0}]]
    set nb [column_x $half [expr {$gate_u + $inverter_nfet_l / 2.0}]]
    rect pfetlvt $pa $inverter_p_y0 $pb $inverter_p_y1
    rect nfetlvt $na $inverter_n_y0 $nb $inverter_n_y1

    # Join the gates in the row gap, the long pfet gate stopping short of the nfet
    rect poly $pa [expr {$inverter_p_y0 - $endcap}] $pb [expr {$inverter_mid + $pad_poly}]
    rect poly $na [expr {$inverter_mid - $pad_poly}] $nb [expr {$inverter_n_y1 + $endcap}]

    # Input pad beside the gate, up to metal2
    set pad_x [column_x $half $inverter_pad_x]
    rect poly [column_x $half [expr {$inverter_pad_x - $pad_poly}]] [expr {$inverter_mid - $pad_poly}] [column_x $half $gate_u] [expr {$inverter_mid + $pad_poly}]
    foreach layer {polycont viali} {
        rect $layer [expr {$pad_x - $half_contact}] [expr {$inverter_mid - $half_contact}] [expr {$pad_x + $half_contact}] [expr {$inverter_mid + $half_contact}]
    }
    rect locali [expr {$pad_x - $pad_poly}] [expr {$inverter_mid - $pad_poly}] [expr {$pad_x + $pad_poly}] [expr {$inverter_mid + $pad_poly}]
    rect metal1 [expr {$pad_x - $half_pad}] [expr {$inverter_mid - $half_pad}] [expr {$pad_x + $half_pad}] [expr {$inverter_mid + $half_pad}]
    rect via1 [expr {$pad_x - $via / 2.0}] [expr {$inverter_mid - $via / 2.0}] [expr {$pad_x + $via / 2.0}] [expr {$inverter_mid + $via / 2.0}]

    # Source and drain contacts
    foreach {u diffc y0 y1} [list \
            $pfet_source_u pdiffc $inverter_p_y0 $inverter_p_y1 $pfet_drain_u pdiffc $inverter_p_y0 $inverter_p_y1 \
            $nfet_source_u ndiffc $inverter_n_y0 $inverter_n_y1 $nfet_drain_u ndiffc $inverter_n_y0 $inverter_n_y1] {
        contact_column $diffc [column_x $half $u] $y0 $y1
    }

    # Tie the sources to their tap rows on li1 and metal1
    set x [column_x $half $pfet_source_u]
    rect locali [expr {$x - $half_contact}] $vdd_y1 [expr {$x + $half_contact}] [expr {$inverter_p_y1 - 0.02}]
    rect metal1 [expr {$x - $half_strip}] $vdd_y1 [expr {$x + $half_strip}] [expr {$inverter_p_y1 - 0.09}]
    set x [column_x $half $nfet_source_u]
    rect locali [expr {$x - $half_contact}] [expr {$inverter_n_y0 + 0.02}] [expr {$x + $half_contact}] $vss_y0
    rect metal1 [expr {$x - $half_strip}] [expr {$inverter_n_y0 + 0.09}] [expr {$x + $half_strip}] $vss_y0

    # Join the drains in the row gap
    set pd [column_x $half $pfet_drain_u]
    set nd [column_x $half $nfet_drain_u]
    rect metal1 [expr {$pd - $half_strip}] [expr {$inverter_p_y0 + 0.09}] [expr {$pd + $half_strip}] [expr {$inverter_mid + $half_pad}]
    rect metal1 [expr {$nd - $half_strip}] [expr {$inverter_mid - $half_pad}] [expr {$nd + $half_strip}] [expr {$inverter_n_y1 - 0.09}]
    rect metal1 [expr {$nd - $half_strip}] [expr {$inverter_mid - $half_pad}] [expr {$pd + $half_strip}] [expr {$inverter_mid + $half_pad}]

    # Output via over the pfet row
    set output_y [expr {($inverter_p_y0 + $inverter_p_y1) / 2.0}]
    rect via1 [expr {$pd - $via / 2.0}] [expr {$output_y - $via / 2.0}] [expr {$pd + $via / 2.0}] [expr {$output_y + $via / 2.0}]

    # Input and output tracks out to the cell's side
    set half_track [expr {$inverter_track_h / 2.0}]
    rect metal2 [column_x $half $tap_x1] [expr {$inverter_mid - $half_track}] [column_x $half [expr {$inverter_pad_x + $half_pad}]] [expr {$inverter_mid + $half_track}]
    rect metal2 [column_x $half $tap_x1] [expr {$output_y - $half_track}] [column_x $half [expr {$pfet_drain_u + $half_pad}]] [expr {$output_y + $half_track}]
}

# Tap rows with contacts, li1, mcon and metal1
foreach {tap tapc y0 y1} [list psubdiff psubdiffcont $vss_y0 $vss_y1 nsubdiff nsubdiffcont $vdd_y0 $vdd_y1] {
    set ca [expr {($y0 + $y1 - $contact) / 2.0}]
    set cb [expr {$ca + $contact}]
    rect $tap $tap_x1 $y0 $tap_x2 $y1
    rect locali $tap_x1 $y0 $tap_x2 $y1
    rect metal1 $tap_x1 $y0 $tap_x2 $y1
    rect $tapc [expr {$tap_x1 + 0.2}] $ca [expr {$tap_x2 - 0.2}] $cb
    rect viali [expr {$tap_x1 + 0.2}] $ca [expr {$tap_x2 - 0.2}] $cb
}

# N-well over the pfet row and its tap row
rect nwell [expr {$tap_x1 - $well_over}] [expr {$vdd_y0 - $well_over}] [expr {$tap_x2 + $well_over}] [expr {$inverter_p_y1 + $well_below}]

# Ports on metal, each at the side of the half that it belongs to
set label_w 0.40
set index 1
foreach {net level half} {A inner left B inner right MG gate left SG gate right} {
    lassign [dict get $levels $level] ta tb
    set xa [column_x $half $tap_x1]
    set xb [column_x $half [expr {$tap_x1 + $label_w}]]
    port_label $net metal2 $index [expr {min($xa, $xb)}] $ta [expr {max($xa, $xb)}] $tb
    incr index
}
foreach net {PM1 PM2} {
    lassign [dict get $lines $net] ya yb
    port_label $net metal2 $index $tap_x1 $ya [expr {$tap_x1 + $label_w}] $yb
    incr index
}
set half_track [expr {$inverter_track_h / 2.0}]
foreach {net y half} [list PH1 $inverter_mid left PH2 $inverter_mid right \
        PH1B [expr {($inverter_p_y0 + $inverter_p_y1) / 2.0}] left PH2B [expr {($inverter_p_y0 + $inverter_p_y1) / 2.0}] right] {
    set xa [column_x $half $tap_x1]
    set xb [column_x $half [expr {$tap_x1 + $label_w}]]
    port_label $net metal2 $index [expr {min($xa, $xb)}] [expr {$y - $half_track}] [expr {max($xa, $xb)}] [expr {$y + $half_track}]
    incr index
}
foreach net {VDD VSS} y0 [list $vdd_y0 $vss_y0] y1 [list $vdd_y1 $vss_y1] {
    port_label $net metal1 $index [expr {$centre - $label_w / 2.0}] $y0 [expr {$centre + $label_w / 2.0}] $y1
    incr index
}

write_cell output_chopper $root
quit -noprompt
