# Op-amp nfets layout

set layout_dir [file dirname [file normalize [info script]]]
set root [file dirname $layout_dir]
source [file join $layout_dir sizes.tcl]
source [file join $layout_dir paint.tcl]
source [file join $layout_dir rows.tcl]

# Sizes of every group of the cell
set sizing [file join $root sizing core_cells.toml]
set groups {tail MT ncas {M5A M5B} mirror {M6A M6B} stage2 M7 bias_n MB1 bias_pn MB2 vbn MB5 vbp_sink MB6}
dict for {group devices} $groups {
    set values [sizes::load $sizing $group]
    if {[sizes::get $values device] ne "sky130_fd_pr__nfet_01v8_lvt"} {
        error "opamp_n: group $group is [sizes::get $values device]; the generator draws only sky130_fd_pr__nfet_01v8_lvt"
    }
    if {[sizes::get $values devices] ne $devices} {
        error "opamp_n: group $group holds [sizes::get $values devices], not $devices"
    }
    set w($group) [sizes::get $values finger_w]
    set l($group) [sizes::get $values l]
    set n($group) [expr {int([sizes::get $values fingers])}]
    puts "opamp_n: $group ($devices) $n($group) fingers of $w($group) um / $l($group) um"
}

# Start the cell
# Remove the old GDS first, so that a failed run leaves none behind for make to accept.
file delete -force [file join $root build gds opamp_n.gds]
drc off
units microns
snap internal
cellname create opamp_n
load opamp_n
box values 0 0 0 0

# Tail rows of drain-sharing finger pairs, at most 12 fingers a row
set tail_rows 0
for {set count 1} {$count <= $n(tail)} {incr count} {
    set per_row [expr {$n(tail) / $count}]
    if {$n(tail) % $count == 0 && $per_row % 2 == 0 && $per_row <= 12} {
        set tail_rows $count
        break
    }
}
if {!$tail_rows} {
    error "opamp_n: $n(tail) tail fingers do not split into rows of an even count up to 12"
}
set rows {}
for {set row 0} {$row < $tail_rows} {incr row} {
    lappend rows [list n [list [rows::island $w(tail) $l(tail) [rows::dummied [rows::fingers TAIL IBIAS VSS [expr {$n(tail) / $tail_rows}]]]]]]
}

# Bias row
set bias {}
foreach group {bias_n bias_pn vbp_sink vbn} drain {IBIAS PB VBP VBN} gate {IBIAS IBIAS IBIAS VBN} {
    lappend bias [rows::island $w($group) $l($group) [rows::fingers $drain $gate VSS $n($group)]]
}
lappend rows [list n $bias]

# Mirror mains in two rows crossed, with the cascodes and the second stage beside them
# Each main of one finger is drawn as two fingers of half its width, one in each row, so that the
# pair can be crossed. The two devices share their source in the middle of a row, so the drains
# stand at the ends and each dummy is tied to the drain beside it.
if {$n(mirror) != 1} {
    error "opamp_n: the generator draws mirror mains of one finger each, not $n(mirror)"
}
set mirror_w [expr {$w(mirror) / 2.0}]
proc mirror_run {first second} {
    set one [rows::fingers X$first MG VSS 1]
    set two [rows::fingers X$second MG VSS 1]
    return [rows::dummied [rows::chain [list [lindex $one 0] [lreverse [lindex $one 1]]] $two]]
}
set cascode_a [rows::island $w(ncas) $l(ncas) [rows::fingers A VBN XA $n(ncas)]]
set cascode_b [rows::island $w(ncas) $l(ncas) [rows::fingers B VBN XB $n(ncas)]]
set stage [rows::island $w(stage2) $l(stage2) [rows::fingers OUT SG VSS $n(stage2)]]
lappend rows [list n [list [rows::island $mirror_w $l(mirror) [mirror_run A B]] $cascode_a $cascode_b]]
lappend rows [list n [list [rows::island $mirror_w $l(mirror) [mirror_run B A]] $stage]]

set geometry [rows::build opamp_n $rows ports {TAIL IBIAS A B MG SG OUT PB VBN VBP VSS} labels {XA XB}]

write_cell opamp_n $root
quit -noprompt
