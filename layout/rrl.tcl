# Ripple-reduction loop layout

set layout_dir [file dirname [file normalize [info script]]]
set root [file dirname $layout_dir]
source [file join $layout_dir sizes.tcl]
source [file join $layout_dir paint.tcl]
source [file join $layout_dir passives.tcl]
source [file join $layout_dir rows.tcl]

# Sizes that padim rrl writes
set design [sizes::load [file join $root sizing rrl.toml] design]
set cs_side [sizes::get $design cs_side]
set cint_side [sizes::get $design cint_side]
set pair_fingers [expr {int([sizes::get $design pair_fingers])}]
set correction_fingers [expr {int([sizes::get $design correction_fingers])}]
set load_stack [expr {int([sizes::get $design load_stack])}]
puts "rrl: Cs $cs_side um, Cint $cint_side um, integrator pair $pair_fingers fingers, correction pair $correction_fingers, loads of $load_stack in series"
if {$pair_fingers % 2 != 0} {
    error "rrl: $pair_fingers integrator fingers do not make units of two on a shared drain"
}
if {$correction_fingers != 1} {
    error "rrl: the generator draws a correction pair of one finger each, not $correction_fingers"
}

# Sizes of netlist/rrl.spice that padim does not size
set co_side 27
set long 8
set cmfb_l 4
set switch_nl 0.5
set switch_pl 0.35

# Start the cell
# Remove the old GDS first, so that a failed run leaves none behind for make to accept.
file delete -force [file join $root build gds rrl.gds]
drc off
units microns
snap internal
cellname create rrl
load rrl
box values 0 0 0 0

# Integrator pair in two rows of alternating units, the second row starting with the other device
set unit_a [rows::fingers ON IP T 2]
set unit_b [rows::fingers OP IN T 2]
set rows {}
foreach first {a b} {
    set units {}
    for {set unit 0} {$unit < $pair_fingers / 2} {incr unit} {
        lappend units [expr {($unit % 2 == 0) == ($first eq "a") ? $unit_a : $unit_b}]
    }
    lappend rows [list n [list [rows::island 5 $long [rows::dummied [rows::chain {*}$units]]]]]
}

# Integrator tail, load bias, CMFB tails and reference
set tail [rows::chain [rows::fingers T IBIAS VSS 3] [list ND {T VSS}]]
lappend rows [list n [list \
    [rows::island 5 $long $tail] \
    [rows::island 5 $long [rows::fingers PL IBIAS VSS 2]] \
    [rows::island 5 $long [rows::chain [list IBIAS {CA VSS}] [list IBIAS {VSS CB}]]] \
    [rows::island 5 $long [rows::fingers ND ND VSS 1]] \
    [rows::island 1 $long [rows::fingers VREF VREF VSS 1]]]]

# Correction pair and its tail of two devices in series
set correction_tail [rows::chain [rows::fingers XM IBIAS VSS 5] [list {IBIAS IBIAS IBIAS IBIAS IBIAS} {XM XS XM XS XM XS}]]
lappend rows [list n [list \
    [rows::island 5 $long $correction_tail] \
    [rows::island 5 $cmfb_l [list {OP ON} {FA XS FB}]]]]

# CMFB pairs and the common-mode hold
lappend rows [list n [list \
    [rows::island 5 $cmfb_l [list {OP VREF VREF ON} {NS CA NR CB NS}]] \
    [rows::island 1 $long [list {IP VREF} {HX HA HY}]] \
    [rows::island 1 $long [list {IN VREF} {HX HB HY}]] \
    [rows::island 1 $long [list {IBIAS IBIAS} {HA VSS HB}]] \
    [rows::island 1 $long [rows::chain [rows::fingers HN HN VSS 2] [rows::fingers S HN VSS 1]]]]]

# Demodulator, reset and enable switches
lappend rows [list n [list \
    [rows::island 1 $switch_nl [list {PH1 ENB ENB PH2} {S IP VREF IN S}]] \
    [rows::island 5 $switch_nl [list {ENB ENB ENB} {VREF ON OP VREF}]] \
    [rows::island 1 $switch_nl [rows::fingers ENB RRL_EN VSS 1]]]]

# Loads of the integrator and of the reference, each pair of stacks back to back on VDD
proc load_run {left_out left_prefix right_prefix right_out} {
    global load_stack
    set strips [list $left_out]
    for {set index [expr {$load_stack - 1}]} {$index >= 1} {incr index -1} {
        lappend strips $left_prefix$index
    }
    lappend strips VDD
    for {set index 1} {$index < $load_stack} {incr index} {
        lappend strips $right_prefix$index
    }
    lappend strips $right_out
    return [rows::stack PL $strips]
}
lappend rows [list p [list \
    [rows::island 5 $long [load_run ON LN LP OP]] \
    [rows::island 5 $long [list {NS NS} {NS VDD ND}]] \
    [rows::island 5 $long [rows::fingers NR NR VDD 1]]]]
lappend rows [list p [list \
    [rows::island 5 $long [load_run PL LR LV VREF]] \
    [rows::island 1 $long [rows::chain [rows::fingers HX HX VDD 2] [rows::fingers HN HX VDD 2]]]]]

# Common-mode hold pfets and the switches' pfets
lappend rows [list p [list \
    [rows::island 1 $long [rows::chain [rows::fingers HY HY VDD 2] [rows::fingers S HY VDD 1]]] \
    [rows::island 1 $switch_pl [list {PH1B RRL_EN RRL_EN PH2B} {S IP VREF IN S}]] \
    [rows::island 5 $switch_pl [list {RRL_EN RRL_EN RRL_EN} {VREF ON OP VREF}]] \
    [rows::island 2 1 [rows::fingers ENB RRL_EN VDD 1]]]]

set ports {OUT FA FB IBIAS PH1 PH1B PH2 PH2B RRL_EN VDD VSS}
set geometry [rows::build rrl $rows ports $ports order [concat $ports {S IP IN ON OP}] edge bottom]
set trunks [dict get $geometry trunks]

# Capacitors in a column right of the trunks, bottom plate and then top plate of each
# Every plate reaches its trunk on a metal4 strap within the capacitor's own height, so no two
# straps cross. A bottom plate reaches its strap through a metal3 tab and a via3.
set caps [list XCO1 $co_side ON VSS XCI1 $cint_side IP ON XCS $cs_side S OUT XCI2 $cint_side IN OP XCO2 $co_side OP VSS]
set cap_x [expr {[dict get $geometry width] + 4.0}]
set cap_gap 2.0
set strap_w 1.0
set via3 0.32
set tab 3.0
set y 0.0
set top_of_caps 0.0
proc strap {net x_to y_mid} {
    global trunks strap_w via3
    lassign [dict get $trunks $net] ta tb
    set tx [expr {($ta + $tb) / 2.0}]
    rect metal4 [expr {$tx - 0.3}] [expr {$y_mid - $strap_w / 2.0}] $x_to [expr {$y_mid + $strap_w / 2.0}]
    rect via3 [expr {$tx - $via3 / 2.0}] [expr {$y_mid - $via3 / 2.0}] [expr {$tx + $via3 / 2.0}] [expr {$y_mid + $via3 / 2.0}]
    return $tx
}
foreach {name side top_net bottom_net} $caps {
    set y0 [expr {$y + 0.14}]
    lassign [mim_cap $cap_x $y0 $side $side] bottom top
    puts "rrl: $name $side um x $side um, top plate $top_net, bottom plate $bottom_net"

    # Bottom plate through its tab
    set tab_mid [expr {$y0 + $side * 0.3}]
    set tab_x [expr {[lindex $bottom 0] - $tab}]
    rect metal3 $tab_x [expr {$tab_mid - 0.6}] [lindex $bottom 0] [expr {$tab_mid + 0.6}]
    set via_x [expr {$tab_x + 0.4}]
    rect via3 $via_x [expr {$tab_mid - $via3 / 2.0}] [expr {$via_x + $via3}] [expr {$tab_mid + $via3 / 2.0}]
    strap $bottom_net [expr {$via_x + $via3 + 0.1}] $tab_mid

    # Top plate
    set top_mid [expr {$y0 + $side * 0.7}]
    strap $top_net [expr {[lindex $top 0] + 0.5}] $top_mid

    foreach net [list $top_net $bottom_net] mid [list $top_mid $tab_mid] {
        dict lappend reach $net $mid
    }
    set y [expr {$y0 + $side + 0.14 + $cap_gap}]
}

# Trunks on to the straps of their net
dict for {net mids} $reach {
    lassign [dict get $trunks $net] ta tb low high
    set highest [expr {[tcl::mathfunc::max {*}$mids] + 0.8}]
    set lowest [expr {[tcl::mathfunc::min {*}$mids] - 0.8}]
    if {$highest > $high} {
        rect metal3 $ta $high $tb $highest
    }
    if {$lowest < $low} {
        rect metal3 $ta $lowest $tb $low
    }
}

write_cell rrl $root
quit -noprompt
