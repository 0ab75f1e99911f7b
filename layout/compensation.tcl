# Compensation layout

set layout_dir [file dirname [file normalize [info script]]]
set root [file dirname $layout_dir]
source [file join $layout_dir sizes.tcl]
source [file join $layout_dir paint.tcl]
source [file join $layout_dir passives.tcl]

# Sizes
set sizing_file [file join $root sizing core_cells.toml]
set cc [sizes::load $sizing_file cc]
set rz [sizes::load $sizing_file rz]
if {[sizes::get $cc model] ne "sky130_fd_pr__cap_mim_m3_1"} {
    error "compensation: the generator draws Cc only as sky130_fd_pr__cap_mim_m3_1, not [sizes::get $cc model]"
}
if {[sizes::get $rz model] ne "sky130_fd_pr__res_high_po_0p69"} {
    error "compensation: the generator draws Rz only as sky130_fd_pr__res_high_po_0p69, not [sizes::get $rz model]"
}
set cc_w [sizes::get $cc w]
set cc_l [sizes::get $cc l]
set cc_mult [sizes::get $cc mult]
set rz_w [sizes::get $rz w]
set rz_l [sizes::get $rz l]
if {abs($rz_w - $poly_resistor_w) > 1e-6 || [sizes::get $rz mult] != 1} {
    error "compensation: Rz must be one body of w = $poly_resistor_w um, not $rz_w um times [sizes::get $rz mult]"
}
if {$cc_mult < 1 || $cc_mult != int($cc_mult)} {
    error "compensation: Cc mult must be a positive whole number, not $cc_mult"
}
set cc_mult [expr {int($cc_mult)}]

# Cc array shape, filled row by row from the bottom
set rows [expr {max(1, int(sqrt($cc_mult)))}]
set columns [expr {($cc_mult + $rows - 1) / $rows}]
puts "compensation: Cc of $cc_mult units of $cc_w x $cc_l um in $columns columns and $rows rows, Rz l = $rz_l um"

# Dimensions, in um
# The metal3 under the via stack to the top plates is unrelated to the capm, so it keeps
# 1.34 um from it (capm.11), which sets the width of the strip that holds Rz.
set capm_gap 0.84
set capm_clear 1.34
set pad_w 1.10
set via_inset 0.10
set tap_space 0.48
set tap_w 0.60
set tap_contact 0.17
set label_h 0.40
set resistor_x [expr {$pad_w / 2.0 - $poly_resistor_w / 2.0}]
set resistor_y 0.06
set capm_x [expr {$pad_w + $capm_clear}]
set capm_y $mim_bottom_surround
set tap_x1 [expr {$resistor_x + $poly_resistor_w + $tap_space}]
set tap_x2 [expr {$tap_x1 + $tap_w}]
if {$tap_x2 > $capm_x - $mim_bottom_surround} {
    error "compensation: the substrate tap runs into the Cc bottom plate"
}

# Start the cell
# Remove the old GDS first, so that a failed run leaves none behind for make to accept.
file delete -force [file join $root build gds compensation.gds]
drc off
units microns
snap internal
cellname create compensation
load compensation
box values 0 0 0 0

# Cc units
set bottoms {}
set tops {}
for {set k 0} {$k < $cc_mult} {incr k} {
    set row [expr {$k / $columns}]
    set column [expr {$k % $columns}]
    set x [expr {$capm_x + $column * ($cc_w + $capm_gap)}]
    set y [expr {$capm_y + $row * ($cc_l + $capm_gap)}]
    lassign [mim_cap $x $y $cc_w $cc_l] bottom top
    lappend bottoms $bottom
    dict lappend tops $row $top
}

# Bottom plates as one metal3 sheet
set sheet_x1 [tcl::mathfunc::min {*}[lmap box $bottoms {lindex $box 0}]]
set sheet_y1 [tcl::mathfunc::min {*}[lmap box $bottoms {lindex $box 1}]]
set sheet_x2 [tcl::mathfunc::max {*}[lmap box $bottoms {lindex $box 2}]]
set sheet_y2 [tcl::mathfunc::max {*}[lmap box $bottoms {lindex $box 3}]]
rect metal3 $sheet_x1 $sheet_y1 $sheet_x2 $sheet_y2
puts "compensation: bottom plate sheet [on_grid [expr {$sheet_x2 - $sheet_x1}]] x [on_grid [expr {$sheet_y2 - $sheet_y1}]] um"

# Top plates joined along each row and up across the gap to the next
for {set row 0} {$row < $rows} {incr row} {
    set boxes [dict get $tops $row]
    set x1 [lindex $boxes 0 0]
    set y1 [lindex $boxes 0 1]
    set x2 [lindex $boxes end 2]
    set y2 [lindex $boxes 0 3]
    if {$row + 1 < $rows} {
        set y2 [lindex [dict get $tops [expr {$row + 1}]] 0 1]
    }
    rect metal4 $x1 $y1 $x2 $y2
}

# Rz beside the array
set rz_total [expr {$rz_l + 2.0 * $poly_resistor_head - $poly_resistor_extra}]
if {$resistor_y + $rz_total + 0.06 > $sheet_y2} {
    error "compensation: Rz of [on_grid $rz_total] um with its heads is longer than the Cc array; fold it"
}
lassign [poly_resistor $resistor_x $resistor_y $rz_l up] sg_pad cz_pad
puts "compensation: Rz heads at $sg_pad and $cz_pad"

# Via stack from the CZ head up to the top plates
lassign $cz_pad px1 py1 px2 py2
set via_box [list [expr {$px1 + $via_inset}] [expr {$py1 + $via_inset}] [expr {$px2 - $via_inset}] [expr {$py2 - $via_inset}]]
rect metal2 {*}$cz_pad
rect metal3 {*}$cz_pad
foreach layer {via1 via2 via3} {
    rect $layer {*}$via_box
}
set first_top [lindex [dict get $tops 0] 0]
rect metal4 $px1 $py1 [lindex $first_top 0] $py2

# Substrate tap along Rz
set tap_y1 0.0
set tap_y2 [lindex $cz_pad 3]
set half [expr {$tap_contact / 2.0}]
set tap_centre [expr {($tap_x1 + $tap_x2) / 2.0}]
foreach layer {psubdiff locali metal1} {
    rect $layer $tap_x1 $tap_y1 $tap_x2 $tap_y2
}
foreach layer {psubdiffcont viali} {
    rect $layer [expr {$tap_centre - $half}] [expr {$tap_y1 + $tap_w / 2.0 - $half}] \
        [expr {$tap_centre + $half}] [expr {$tap_y2 - $tap_w / 2.0 + $half}]
}

# Ports on the bottom edge
lassign $sg_pad sx1 sy1 sx2
set sg_centre [expr {($sx1 + $sx2) / 2.0}]
port_label SG metal1 1 [expr {$sg_centre - 0.3}] $sy1 [expr {$sg_centre + 0.3}] [expr {$sy1 + $label_h}]
port_label OUT metal3 2 $capm_x $sheet_y1 [expr {$capm_x + 0.6}] [expr {$sheet_y1 + $label_h}]
port_label VSS metal1 3 $tap_x1 $tap_y1 $tap_x2 [expr {$tap_y1 + $label_h}]

write_cell compensation $root
quit -noprompt
