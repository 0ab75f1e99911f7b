# Op-amp pfets layout

set layout_dir [file dirname [file normalize [info script]]]
set root [file dirname $layout_dir]
source [file join $layout_dir sizes.tcl]
source [file join $layout_dir paint.tcl]
source [file join $layout_dir rows.tcl]

# Sizes of every group of the cell
set sizing [file join $root sizing core_cells.toml]
set groups {top {M3A M3B} pcas {M4A M4B} load2 M8 bias_p MB3 vbn_src MB4 vbp MB7}
dict for {group devices} $groups {
    set values [sizes::load $sizing $group]
    if {[sizes::get $values device] ne "sky130_fd_pr__pfet_01v8_lvt"} {
        error "opamp_p: group $group is [sizes::get $values device]; the generator draws only sky130_fd_pr__pfet_01v8_lvt"
    }
    if {[sizes::get $values devices] ne $devices} {
        error "opamp_p: group $group holds [sizes::get $values devices], not $devices"
    }
    set w($group) [sizes::get $values finger_w]
    set l($group) [sizes::get $values l]
    set n($group) [expr {int([sizes::get $values fingers])}]
    puts "opamp_p: $group ($devices) $n($group) fingers of $w($group) um / $l($group) um"
}

# Start the cell
# Remove the old GDS first, so that a failed run leaves none behind for make to accept.
file delete -force [file join $root build gds opamp_p.gds]
drc off
units microns
snap internal
cellname create opamp_p
load opamp_p
box values 0 0 0 0

# Top sources in rows of ABBA and BAAB, units of two fingers on a shared drain
if {$n(top) % 4 != 0} {
    error "opamp_p: $n(top) fingers of a top source do not fill ABBA rows of two-finger units"
}
set unit_a [rows::fingers FA PB VDD 2]
set unit_b [rows::fingers FB PB VDD 2]
set rows {}
for {set row 0} {$row < $n(top) / 4} {incr row} {
    if {$row % 2 == 0} {
        set run [rows::chain $unit_a $unit_b $unit_b $unit_a]
        set order ABBA
    } else {
        set run [rows::chain $unit_b $unit_a $unit_a $unit_b]
        set order BAAB
    }
    puts "opamp_p: top source row $row $order"
    lappend rows [list p [list [rows::island $w(top) $l(top) [rows::dummied $run]]]]
}

# Second-stage load and the bias diodes
lappend rows [list p [list \
    [rows::island $w(load2) $l(load2) [rows::fingers OUT PB VDD $n(load2)]] \
    [rows::island $w(bias_p) $l(bias_p) [rows::fingers PB PB VDD $n(bias_p)]] \
    [rows::island $w(vbn_src) $l(vbn_src) [rows::fingers VBN PB VDD $n(vbn_src)]]]]

# Cascodes
lappend rows [list p [list \
    [rows::island $w(pcas) $l(pcas) [rows::fingers A VBP FA $n(pcas)]] \
    [rows::island $w(pcas) $l(pcas) [rows::fingers B VBP FB $n(pcas)]] \
    [rows::island $w(vbp) $l(vbp) [rows::fingers VBP VBP VDD $n(vbp)]]]]

set geometry [rows::build opamp_p $rows ports {FA FB A B OUT PB VBP VBN VDD}]

write_cell opamp_p $root
quit -noprompt
