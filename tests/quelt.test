# Quelt package tests
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require quelt

# Centroid of one device's units over all rows
proc centroid {rows device} {
    set sum_x 0.0
    set sum_y 0.0
    set count 0
    set y 0
    foreach row $rows {
        set x 0
        foreach unit $row {
            if {$unit eq $device} {
                set sum_x [expr {$sum_x + $x}]
                set sum_y [expr {$sum_y + $y}]
                incr count
            }
            incr x
        }
        incr y
    }
    return [list $count [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
}

test pattern-abba "four units give ABBA over BAAB" -body {
    quelt::ccpair::pattern 4 2
} -result {{A B B A} {B A A B}}

foreach count {2 4 6 10 20} {
    test pattern-centroid-$count "A and B share a centroid with $count units a row" -body {
        set rows [quelt::ccpair::pattern $count 2]
        expr {[centroid $rows A] eq [centroid $rows B]}
    } -result 1
}

test pattern-odd-rows "an odd row count is refused" -body {
    quelt::ccpair::pattern 4 3
} -returnCodes error -match glob -result "*even number of rows*"

test pattern-odd-count "an odd unit count a row is refused" -body {
    quelt::ccpair::pattern 5 2
} -returnCodes error -match glob -result "*even number of units*"

test nets-cross "each gate is the other drain" -body {
    list [quelt::ccpair::nets A] [quelt::ccpair::nets B]
} -result {{LP LN} {LN LP}}

# Subcircuit of a pair, one line a device after the header lines
proc ccpair_lines {args} {
    quelt::netlist::begin ccpair
    quelt::ccpair::subcircuit $args
    return [lrange [split [string trim [quelt::netlist::text]] \n] 2 end-1]
}

# Names of the plan's values that lie off the 5 nm grid
proc off_grid {values} {
    set off {}
    foreach {name value} $values {
        foreach number $value {
            if {abs(round($number / 0.005) * 0.005 - $number) > 1e-6} {
                lappend off $name
            }
        }
    }
    return $off
}

test ccpair-ports "the pair's ports come in the order LP LN VSS" -body {
    quelt::netlist::begin ccpair
    quelt::ccpair::subcircuit {width 8 fingers 8}
    lindex [split [quelt::netlist::text] \n] 1
} -result ".subckt ccpair LP LN VSS"

test ccpair-devices "20 fingers a device on two rows give ten two-finger units of each device" -body {
    set lines [ccpair_lines width 122.5 length 0.13 fingers 20 rows 2]
    list [llength $lines] [llength [lsearch -all $lines "XMa* LP LN VSS VSS sg13_lv_nmos w=12.25u l=0.13u ng=2"]] \
        [llength [lsearch -all $lines "XMb* LN LP VSS VSS sg13_lv_nmos w=12.25u l=0.13u ng=2"]]
} -result {20 10 10}

test ccpair-order "units are written row by row in ABBA over BAAB order" -body {
    set names {}
    foreach line [ccpair_lines width 8 fingers 8] {
        lappend names [lindex $line 0]
    }
    set names
} -result {XMa1 XMb1 XMb2 XMa2 XMb3 XMa3 XMa4 XMb4}

test ccpair-no-multiplier "no device of the pair carries m=" -body {
    lsearch -all [ccpair_lines width 122.5 fingers 20] *m=*
} -result {}

test ccpair-chosen "the sizes of both cells are accepted with fingers of 5.5 and 1.25 um" -body {
    namespace eval ::quelt {variable sizes [dict create]}
    source [file join [file dirname [file dirname [file normalize [info script]]]] layout sizes.tcl]
    list [dict get [quelt::ccpair::derive [dict get $quelt::sizes quelt_ccpair]] finger] \
        [dict get [quelt::ccpair::derive [dict get $quelt::sizes quelt_ccpair_small]] finger]
} -result {5.500 1.250}

test ccpair-grid "every derived position lies on the 5 nm grid" -body {
    set plan [quelt::ccpair::derive {width 14.82 length 0.165 fingers 12 rows 2 rail 0.735 strap 1.105 x 0.005 y 0.015}]
    set values [list pitch [dict get $plan pitch] zone [dict get $plan zone] first_strip [dict get $plan first_strip] \
        diffusion [dict get $plan diffusion] box [dict get $plan box]]
    foreach row [dict get $plan rows] {
        lappend values bottom [dict get $row bottom] top [dict get $row top] bus [dict get $row bus]
    }
    foreach net {LP LN} {
        dict for {name value} [dict get $plan wiring $net] {
            lappend values $net-$name [join $value]
        }
    }
    off_grid $values
} -result {}

test ccpair-rails "each row has its LP rail below and its LN rail above, clear of the fingers and the bus" -body {
    set plan [quelt::ccpair::derive {width 48 length 0.2 fingers 16 rows 4 rail 1.0 strap 1.5}]
    set faults {}
    set index 0
    foreach row [dict get $plan rows] lp [dict get $plan wiring LP rails] ln [dict get $plan wiring LN rails] {
        lassign $lp lp_low lp_high
        lassign $ln ln_low ln_high
        lassign [dict get $row bus] bus_low bus_high
        if {$lp_high >= [dict get $row bottom] || $ln_low <= [dict get $row top]} {
            lappend faults "row $index over its fingers"
        }
        foreach {low high} [list $lp_low $lp_high $ln_low $ln_high] {
            if {$high > $bus_low && $low < $bus_high} {
                lappend faults "row $index over its bus"
            }
            if {abs($high - $low - 1.0) > 1e-6} {
                lappend faults "row $index rail of [expr {$high - $low}] um"
            }
        }
        incr index
    }
    set faults
} -result {}

test ccpair-exits "rows pair up about their bus, the lower row of a pair leaving at its top" -body {
    set plan [quelt::ccpair::derive {width 48 length 0.2 fingers 16 rows 4 rail 1.0 strap 1.5}]
    set rows [dict get $plan rows]
    set exits {}
    foreach row $rows {
        lappend exits [dict get $row exit]
    }
    set first [lindex $rows 0]
    set second [lindex $rows 1]
    list $exits [expr {[dict get $first bus] eq [dict get $second bus]}] \
        [expr {[lindex [dict get $first bus] 0] > [dict get $first top] && [lindex [dict get $first bus] 1] < [dict get $second bottom]}]
} -result {{top bottom top bottom} 1 1}

test ccpair-straps "no rail reaches the other net's strap, and the LP and LN rails are equally long" -body {
    set plan [quelt::ccpair::derive {width 122.5 length 0.13 fingers 20 rows 2 rail 1.6 strap 2.0}]
    set strap [dict get $plan strap]
    lassign [dict get $plan wiring LP span] lp_left lp_right
    lassign [dict get $plan wiring LN span] ln_left ln_right
    set lp_strap [dict get $plan wiring LP strap]
    set ln_strap [dict get $plan wiring LN strap]
    list [expr {$lp_left == $lp_strap && $lp_right < $ln_strap}] \
        [expr {$ln_right == $ln_strap + $strap && $ln_left > $lp_strap + $strap}] \
        [expr {abs(($lp_right - $lp_left) - ($ln_right - $ln_left)) < 1e-6}]
} -result {1 1 1}

test ccpair-cut-off-grid "a via region with an edge between grid points is refused" -body {
    quelt::ccpair::cut via1 0 0 0.2025 0.2
} -returnCodes error -result "ccpair: via1 edge at 0.2025 um is off the 5 nm grid"

foreach {name options pattern} {
    unknown-option {widht 10} "*unknown option 'widht'*"
    rows-odd {rows 3 fingers 12} "*rows 3 must be even*"
    rows-zero {rows 0} "*rows '0' is not a positive count*"
    fingers-fill {width 12 fingers 6 rows 2} "*fingers 6 must fill 2 rows with an even number of two-finger units*"
    fingers-text {fingers many} "*fingers 'many' is not a positive count*"
    width-text {width wide} "*width 'wide' is not a positive size*"
    width-negative {width -10 fingers 8} "*width '-10' is not a positive size*"
    width-off-grid {width 10.0025 fingers 8} "*width 10.0025 um is off the 5 nm grid*"
    finger-off-grid {width 10.01 fingers 8} "*finger width 1.25125 um is off the 5 nm grid*"
    length-off-grid {length 0.1325} "*length 0.1325 um is off the 5 nm grid*"
    length-short {length 0.125} "*length 0.125 um is outside 0.13 to 1.0 um*"
    length-long {length 1.005} "*length 1.005 um is outside 0.13 to 1.0 um*"
    finger-narrow {width 5.08 fingers 8} "*finger width 0.635 um is outside 0.64 to 20 um*"
    finger-wide {width 160.08 fingers 8} "*finger width 20.01 um is outside 0.64 to 20 um*"
    rail-thin {rail 0.295} "*rail 0.295 um is outside 0.3 to 5 um*"
    rail-wide {rail 5.005} "*rail 5.005 um is outside 0.3 to 5 um*"
    strap-thin {strap 0.295} "*strap 0.295 um is outside 0.3 to 5 um*"
    strap-wide {strap 5.005} "*strap 5.005 um is outside 0.3 to 5 um*"
} {
    test ccpair-refuse-$name "the pair refuses $name" -body {
        quelt::ccpair::derive $options
    } -returnCodes error -match glob -result $pattern
}

test ccpair-range "sizes at each limit are accepted" -body {
    set accepted 0
    foreach size {
        {width 5.12 fingers 8}
        {width 160 fingers 8}
        {length 0.13}
        {length 1.0}
        {rail 0.3}
        {rail 5}
        {strap 0.3}
        {strap 5}
        {width 16 fingers 16 rows 4}
        {width 4 fingers 4 rows 2}
    } {
        quelt::ccpair::derive $size
        incr accepted
    }
    set accepted
} -result 10

test netlist-text "writer gives ports, devices and sizes in microns" -body {
    quelt::netlist::begin cell_a
    quelt::netlist::port LP LN VSS LP
    quelt::netlist::device M1 sg13_lv_nmos {LP LN VSS VSS} {w 7.5 l 0.13 ng 2}
    quelt::netlist::text
} -result "* cell_a, written by the quelt package from its layout parameters
.subckt cell_a LP LN VSS
XM1 LP LN VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=2
.ends cell_a
"

test netlist-no-multiplier "m= on a device is refused" -body {
    quelt::netlist::begin cell_b
    quelt::netlist::device M1 sg13_lv_nmos {D G S B} {w 1 l 0.13 m 2}
} -returnCodes error -match glob -result "*repeat the instance*"

test netlist-no-begin "text without a subcircuit is refused" -body {
    set quelt::netlist::cell ""
    quelt::netlist::text
} -returnCodes error -result "no subcircuit begun"

# Subcircuit of a switched unit, one line a device after the header lines
proc unit_lines {args} {
    quelt::netlist::begin unit
    quelt::capunit::subcircuit $args
    return [lrange [split [string trim [quelt::netlist::text]] \n] 2 end-1]
}

test capunit-ports "the unit's ports come in bank order" -body {
    quelt::netlist::begin unit
    quelt::capunit::subcircuit {}
    lindex [split [quelt::netlist::text] \n] 1
} -result ".subckt unit LP LN EN VB VDD VSS"

test capunit-devices "the unit holds two MIMs, three NMOS, two rppd and one PMOS" -body {
    set models {}
    foreach line [unit_lines] {
        lappend models [lindex [regexp -inline {^X\S+ (?:\S+ )+?(cap_cmim|rppd|sg13_lv_nmos|sg13_lv_pmos) } $line] 1]
    }
    lsort $models
} -result {cap_cmim cap_cmim rppd rppd sg13_lv_nmos sg13_lv_nmos sg13_lv_nmos sg13_lv_pmos}

test capunit-top-plates "each MIM has its top plate on the tank and its bottom plate on a switch node" -body {
    lsearch -all -inline [unit_lines mim 9] *cap_cmim*
} -result {{XCP LP SP cap_cmim w=9u l=9u} {XCN LN SN cap_cmim w=9u l=9u}}

test capunit-switch "the switch joins the two switch nodes in all its fingers" -body {
    lsearch -inline [unit_lines switch 80 fingers 16] XSW*
} -result "XSW SP EN SN VSS sg13_lv_nmos w=80u l=0.13u ng=16"

test capunit-bias "the resistors meet at PU, which the PMOS ties to VB" -body {
    list [lsearch -all -inline [unit_lines resistor 30] *rppd*] [lsearch -inline [unit_lines] XPB*]
} -result {{{XRP SP PU VSS rppd w=0.5u l=30u b=0} {XRN SN PU VSS rppd w=0.5u l=30u b=0}} {XPB PU EN VB VDD sg13_lv_pmos w=1u l=0.13u ng=2}}

test capunit-no-multiplier "no device of the unit carries m=" -body {
    lsearch -all [unit_lines] *m=*
} -result {}

test capunit-pulldown-fits "a pull-down as tall as the plate beside it is accepted" -body {
    dict get [quelt::capunit::derive {mim 5 pulldown 5.65}] plate
} -result 6.2

test capunit-pulldown-tall "a pull-down taller than the plate beside it is refused" -body {
    quelt::capunit::derive {mim 5 pulldown 5.655}
} -returnCodes error -match glob -result "*pulldown 5.655 um does not fit beside the 6.2 um plate*"

test capunit-mim-centre "a MIM whose centre falls between grid points is refused, its neighbour on the 10 nm steps is not" -body {
    list [dict get [quelt::capunit::derive {mim 5.18}] plate] [catch {quelt::capunit::derive {mim 5.175}} message] $message
} -result {6.38 1 {capunit: mim 5.175 um puts its centre off the 5 nm grid; give it in steps of 10 nm}}

test capunit-finger-centre "a switch finger whose centre falls between grid points is refused, its neighbour is not" -body {
    list [dict get [quelt::capunit::derive {switch 24.4 fingers 10}] finger] \
        [catch {quelt::capunit::derive {switch 24.35 fingers 10}} message] $message
} -result {2.44 1 {capunit: switch finger 2.435 um puts its centre off the 5 nm grid; give it in steps of 10 nm}}

test capunit-pmos-grid "a pass device whose source vias fall between grid points is refused" -body {
    list [dict get [quelt::capunit::derive {pmos 1.1}] pass_finger] \
        [catch {quelt::capunit::derive {pmos 1.11}} message] $message
} -result {0.55 1 {capunit: pmos 1.11 um puts its source vias off the 5 nm grid; give it in steps of 20 nm}}

test capunit-edge-grid "a via edge between grid points is refused" -body {
    quelt::capunit::grid 1.0 1.0025
} -returnCodes error -result "capunit: edge at 1.0025 um is off the 5 nm grid"

test capunit-odd-fingers "an odd finger count is refused" -body {
    quelt::capunit::derive {fingers 11 switch 55}
} -returnCodes error -match glob -result "*must be even*"

test capunit-off-grid "a finger off the 5 nm grid is refused" -body {
    quelt::capunit::derive {switch 100 fingers 24}
} -returnCodes error -match glob -result "*off the 5 nm grid*"

test capunit-wide-well "a PMOS that needs an n-well over 3 um is refused" -body {
    quelt::capunit::derive {pmos 5}
} -returnCodes error -match glob -result "*n-well*above 3.0 um*"

test capunit-range "the sizes the bank may take are accepted" -body {
    set accepted 0
    foreach size {
        {mim 5 switch 20 fingers 8 resistor 10}
        {mim 5 switch 120 fingers 40 resistor 40}
        {mim 12 switch 120 fingers 12 resistor 10}
        {mim 12 switch 20 fingers 2 resistor 40}
        {mim 4.9 switch 19.6 fingers 8}
        {mim 6 switch 16 fingers 8}
        {mim 6.5 switch 22 fingers 10}
        {mim 7.5 switch 30 fingers 12}
    } {
        quelt::capunit::derive $size
        incr accepted
    }
    set accepted
} -result 8

test capbank-pattern "three bits give the binary ruler order" -body {
    quelt::capbank::pattern 3
} -result {2 1 2 0 2 1 2}

foreach bits {1 2 3 4} {
    test capbank-counts-$bits "bit k holds 2^k units and sits on the middle unit with $bits bits" -body {
        set order [quelt::capbank::pattern $bits]
        set middle [expr {([llength $order] - 1) / 2.0}]
        set result {}
        for {set bit 0} {$bit < $bits} {incr bit} {
            set positions [lsearch -all $order $bit]
            set sum 0.0
            foreach position $positions {
                set sum [expr {$sum + $position}]
            }
            lappend result [expr {[llength $positions] == (1 << $bit) && $sum / [llength $positions] == $middle}]
        }
        lsort -unique $result
    } -result 1
}

test capbank-bad-bits "a bit count out of range is refused" -body {
    quelt::capbank::pattern 0
} -returnCodes error -match glob -result "*bits must be 1 to 5*"

test capbank-grid "the active row is ringed by dummies" -body {
    set grid [quelt::capbank::grid 2]
    list [llength $grid] [lindex $grid 0] [lindex $grid 1] [lindex $grid 2]
} -result {3 {D D D D D} {D 1 0 1 D} {D D D D D}}

test capbank-subcircuit "the bank repeats the unit, once a unit, with no m=" -body {
    quelt::netlist::begin quelt_capbank3
    quelt::capbank::subcircuit {mim 5.9 switch 28 fingers 8} 3
    set text [quelt::netlist::text]
    list [regexp -all -line {^X[UD][0-9]+ .* quelt_capunit$} $text] [regexp -all -line {^XU[0-9]+ LP LN B2 } $text] \
        [regexp -all -line {^XU[0-9]+ LP LN B0 } $text] [regexp -all -line {^XD[0-9]+ } $text] \
        [regexp -all {m=} $text] [regexp -all {\.subckt quelt_capunit } $text]
} -result {27 4 1 20 0 1}

test netlist-child "a child subcircuit comes first, once, and the parent keeps its ports" -body {
    quelt::netlist::begin parent
    quelt::netlist::port A
    quelt::netlist::child leaf {
        quelt::netlist::port P
        quelt::netlist::device R1 rppd {P Q VSS} {w 0.5 l 2}
    }
    quelt::netlist::child leaf {
        quelt::netlist::port P
        quelt::netlist::device R1 rppd {P Q VSS} {w 0.5 l 2}
    }
    quelt::netlist::device U1 leaf {A} {}
    quelt::netlist::text
} -result "* parent, written by the quelt package from its layout parameters
* leaf, written by the quelt package from its layout parameters
.subckt leaf P
XR1 P Q VSS rppd w=0.5u l=2u
.ends leaf
.subckt parent A
XU1 A leaf
.ends parent
"
# Subcircuit of a mirror, one line a device after the header lines
proc mirror_lines {args} {
    quelt::netlist::begin mirror
    quelt::pmirror::subcircuit $args
    return [lrange [split [string trim [quelt::netlist::text]] \n] 2 end-1]
}

# Mean place of one kind of unit in a row
proc row_centroid {order kind} {
    set sum 0.0
    set count 0
    for {set k 0} {$k < [llength $order]} {incr k} {
        if {[lindex $order $k] eq $kind} {
            set sum [expr {$sum + $k}]
            incr count
        }
    }
    return [expr {$sum / $count}]
}

test pmirror-pattern "a row holds dummies at its ends and the reference at its centre" -body {
    quelt::pmirror::pattern 4
} -result {D O O R O O D}

foreach ratio {2 10 46 80} {
    test pmirror-centroid-$ratio "the reference lies at the centroid of $ratio outputs" -body {
        set order [quelt::pmirror::pattern $ratio]
        list [llength [lsearch -all $order O]] [expr {[row_centroid $order R] == [row_centroid $order O]}]
    } -result [list $ratio 1]
}

test pmirror-ports "the mirror's ports come in the order of the core" -body {
    quelt::netlist::begin mirror
    quelt::pmirror::subcircuit {}
    lindex [split [quelt::netlist::text] \n] 1
} -result ".subckt mirror VDD IBIAS OUT VSS"

test pmirror-units "2 reference and 92 output units of the same size give 46 to 1" -body {
    set lines [mirror_lines ratio 46 reference 2 finger 6 length 0.3 fingers 2]
    list [llength [lsearch -all $lines {XR* IBIAS IBIAS VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2}]] \
        [llength [lsearch -all $lines {XO* OUT IBIAS VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2}]] [llength $lines]
} -result {2 92 94}

test pmirror-one-reference "one reference unit gives one row of outputs" -body {
    set lines [mirror_lines ratio 10 reference 1 finger 4 length 0.5 fingers 4]
    list [lsearch -all -inline $lines XR*] [llength [lsearch -all $lines XO*]]
} -result {{{XR1 IBIAS IBIAS VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4}} 10}

test pmirror-no-multiplier "no device of the mirror carries m=" -body {
    lsearch -all [mirror_lines] *m=*
} -result {}

foreach {name size pattern} {
    odd-ratio {ratio 45} "*ratio 45 must be even*"
    zero-ratio {ratio 0} "*ratio 0 must be even and at least 2*"
    fraction-ratio {ratio 46.5} "*ratio 46.5 must be a whole number*"
    three-references {reference 3} "*reference 3 must be 1 or 2*"
    no-reference {reference 0} "*reference 0 must be 1 or 2*"
    odd-fingers {fingers 3} "*fingers 3 must be even*"
    wide-finger {finger 10.005} "*finger 10.005 um is outside 2.0 to 10.0 um*"
    narrow-finger {finger 1.995} "*finger 1.995 um is outside 2.0 to 10.0 um*"
    short-length {length 0.125} "*length 0.125 um is outside 0.13 to 10.0 um*"
    off-grid-length {length 0.302} "*length 0.302 um is off the 5 nm grid*"
    off-grid-finger {finger 6.001} "*finger 6.001 um is off the 5 nm grid*"
    text-finger {finger wide} "*finger wide is not a number*"
    narrow-strap {strap 0.995} "*strap 0.995 um is outside 1.0 to 10.0 um*"
} {
    test pmirror-refuses-$name "a mirror with $size is refused" -body {
        quelt::pmirror::derive $size
    } -returnCodes error -match glob -result $pattern
}

test pmirror-range "sizes at the limits are accepted" -body {
    set accepted 0
    foreach size {
        {ratio 2 reference 1 finger 2.0 length 0.13 fingers 2}
        {ratio 46 reference 2 finger 10.0 length 10.0 fingers 8}
        {ratio 46 reference 2 finger 6 length 0.3 fingers 2}
    } {
        quelt::pmirror::derive $size
        incr accepted
    }
    set accepted
} -result 3

test pmirror-derived "the derived sizes follow the kit's finger pitch" -body {
    set options [quelt::pmirror::derive {ratio 46 reference 2 finger 6 length 0.3 fingers 2}]
    list [expr {[dict get $options pitch] == 0.68}] [dict get $options columns] [dict get $options outputs] \
        [expr {[dict get $options rail] == 2.63}]
} -result {1 49 92 1}
# Subcircuit of the fine array, one line a device after the header lines
proc finecap_lines {args} {
    quelt::netlist::begin finecap
    quelt::finecap::subcircuit $args
    return [lrange [split [string trim [quelt::netlist::text]] \n] 2 end-1]
}

test finecap-ports "the fine array's ports come in block order" -body {
    quelt::netlist::begin finecap
    quelt::finecap::subcircuit {}
    lindex [split [quelt::netlist::text] \n] 1
} -result ".subckt finecap LP LN VTUNE VDD VSS"

test finecap-devices "four elements a side of four varactor instances and a ladder of 20 give 68 devices" -body {
    set models {}
    foreach line [finecap_lines] {
        lappend models [lindex [regexp -inline {^X\S+ (?:\S+ )+?(cap_cmim|rppd|sg13_lv_nmos) } $line] 1]
    }
    list [llength [lsearch -all $models cap_cmim]] [llength [lsearch -all $models rppd]] \
        [llength [lsearch -all $models sg13_lv_nmos]]
} -result {8 28 32}

test finecap-ladder "the ladder runs from VSS to VDD through every junction" -body {
    set lines [finecap_lines ladder 4 unit 40 taps {1 2 3 3}]
    lsearch -all -inline $lines XL*
} -result {{XL1 VSS T1 VSS rppd w=0.5u l=40u b=0} {XL2 T1 T2 VSS rppd w=0.5u l=40u b=0} {XL3 T2 T3 VSS rppd w=0.5u l=40u b=0} {XL4 T3 VDD VSS rppd w=0.5u l=40u b=0}}

test finecap-taps "each element's resistor meets its own junction, the same on both sides" -body {
    set lines [finecap_lines]
    list [lsearch -all -inline $lines XRP*] [lsearch -all -inline $lines XRN4*]
} -result {{{XRP1 GP1 T19 VSS rppd w=0.5u l=20u b=0} {XRP2 GP2 T19 VSS rppd w=0.5u l=20u b=0} {XRP3 GP3 T14 VSS rppd w=0.5u l=20u b=0} {XRP4 GP4 T12 VSS rppd w=0.5u l=20u b=0}} {{XRN4 GN4 T12 VSS rppd w=0.5u l=20u b=0}}}

test finecap-element "the MIM's top plate is on the tank and the varactor's gate on its bottom plate" -body {
    set lines [finecap_lines]
    list [lsearch -inline $lines XCN2*] [lsearch -inline $lines XMN2*]
} -result {{XCN2 LN GN2 cap_cmim w=10u l=10u} {XMN2_1 VTUNE GN2 VTUNE VSS sg13_lv_nmos w=2u l=0.2u ng=2}}

test finecap-instances "each element writes one line a varactor instance, at the drawn size of one instance" -body {
    set lines [finecap_lines elements 1 taps {10} width 3 length 0.165 fingers 3 devices 3]
    list [lsearch -all -inline $lines XMP1_*] [lsearch -all -inline $lines XMN1_*]
} -result {{{XMP1_1 VTUNE GP1 VTUNE VSS sg13_lv_nmos w=3u l=0.165u ng=3} {XMP1_2 VTUNE GP1 VTUNE VSS sg13_lv_nmos w=3u l=0.165u ng=3} {XMP1_3 VTUNE GP1 VTUNE VSS sg13_lv_nmos w=3u l=0.165u ng=3}} {{XMN1_1 VTUNE GN1 VTUNE VSS sg13_lv_nmos w=3u l=0.165u ng=3} {XMN1_2 VTUNE GN1 VTUNE VSS sg13_lv_nmos w=3u l=0.165u ng=3} {XMN1_3 VTUNE GN1 VTUNE VSS sg13_lv_nmos w=3u l=0.165u ng=3}}}

test finecap-instance-count "one to eight instances give one to eight lines an element" -body {
    set counts {}
    foreach devices {1 2 5 8} {
        lappend counts [llength [lsearch -all [finecap_lines devices $devices] XMP3_*]]
    }
    set counts
} -result {1 2 5 8}

test finecap-stack "instances pair up about shared gate bands, with a VTUNE bar below and above each pair" -body {
    set even [quelt::finecap::stack 1 4]
    set odd [quelt::finecap::stack 0.505 3]
    list [llength [dict get $even bands]] [llength [dict get $even bars]] [dict get $even height] \
        [llength [dict get $odd bands]] [llength [dict get $odd bars]] [dict get $odd height] \
        [lsearch -all -inline -index 2 [dict get $odd instances] down]
} -result {2 3 7.940 2 2 4.975 {{2.095 2.600 down}}}

test finecap-grid "every derived size and position lies on the 5 nm grid at odd multiples of 5 nm" -body {
    set options [quelt::finecap::derive {width 3.015 length 0.165 fingers 3 devices 7 mim 9.84 elements 3 taps {19 15 9}}]
    set off {}
    foreach name {finger finger_pitch half head_inner head_outer tie_inner plate plate_inner plate_outer lane_first content tie_bottom} {
        set value [dict get $options $name]
        if {abs(round($value / 0.005) * 0.005 - $value) > 1e-6} {
            lappend off $name
        }
    }
    foreach entry [dict get $options rows] {
        dict for {name value} $entry {
            if {abs(round($value / 0.005) * 0.005 - $value) > 1e-6} {
                lappend off $name
            }
        }
    }
    set off
} -result {}

test finecap-cut-off-grid "a contact region with an edge between grid points is refused" -body {
    quelt::finecap::cut ndiffc 0 0 0.1625 0.3
} -returnCodes error -result "finecap: ndiffc edge at 0.1625 um is off the 5 nm grid"

test finecap-stack-off-grid "a gate via stack with an edge between grid points is refused before anything is painted" -body {
    quelt::finecap::gate_stack 0 0 1.0125 0.61
} -returnCodes error -result "finecap: via1 edge at 1.0125 um is off the 5 nm grid"

test finecap-band-holds-stack "a gate band 5 nm too short for the via stack's Metal1 is refused" -setup {
    set saved $quelt::finecap::gate_band
    set quelt::finecap::gate_band 1.105
} -body {
    quelt::finecap::derive {}
} -cleanup {
    set quelt::finecap::gate_band $saved
} -returnCodes error -result "finecap: a 1.105 um gate band does not hold the via stack's Metal1"

test finecap-band-fits-stack "a gate band that just holds the via stack's Metal1 is accepted" -body {
    dict get [quelt::finecap::derive {}] stack_height
} -result 0.610

test finecap-no-multiplier "no device of the fine array carries m=" -body {
    lsearch -all [finecap_lines] *m=*
} -result {}

test finecap-chosen "the chosen sizes are accepted and draw 14.4 uA by the sheet resistance" -body {
    namespace eval ::quelt {variable sizes [dict create]}
    source [file join [file dirname [file dirname [file normalize [info script]]]] layout sizes.tcl]
    set options [quelt::finecap::derive [dict get $quelt::sizes quelt_finecap]]
    format %.2f [expr {[dict get $options current] * 1e6}]
} -result 14.42

foreach {name options pattern} {
    elements-zero {elements 0 taps {}} "*elements '0' is not a positive count*"
    elements-text {elements four} "*elements 'four' is not a positive count*"
    fingers-fraction {fingers 1.5} "*fingers '1.5' is not a positive count*"
    ladder-one {ladder 1 taps {1 1 1 1}} "*ladder of 1 units gives no tap*"
    taps-short {taps {19 19 14}} "*3 taps for 4 elements a side*"
    tap-at-vdd {taps {19 19 14 20}} "*tap '20' is no junction of a ladder of 20 units*"
    tap-at-vss {taps {0 19 14 12}} "*tap '0' is no junction of a ladder of 20 units*"
    tap-text {taps {19 19 14 top}} "*tap 'top' is no junction*"
    mim-off-grid {mim 16.002} "*mim 16.002 um is off the 5 nm grid*"
    unit-off-grid {unit 8.001} "*unit 8.001 um is off the 5 nm grid*"
    finger-off-grid {width 2 fingers 3} "*varactor finger 0.6667 um is off the 5 nm grid*"
    finger-narrow {width 0.99 fingers 2} "*varactor finger 0.495 um is outside 0.5 to 4 um*"
    finger-wide {width 8.01 fingers 2} "*varactor finger 4.005 um is outside 0.5 to 4 um*"
    fingers-many {width 5 fingers 5} "*fingers 5 is outside 1 to 4*"
    devices-zero {devices 0} "*devices '0' is not a positive count*"
    devices-many {devices 9} "*devices 9 is outside 1 to 8*"
    devices-text {devices two} "*devices 'two' is not a positive count*"
    mim-small {mim 2.99} "*mim 2.99 um is outside 3 to 16 um*"
    mim-large {mim 16.01} "*mim 16.01 um is outside 3 to 16 um*"
    mim-odd {mim 9.835} "*mim 9.835 um is an odd multiple of the 5 nm grid*"
    resistor-odd {resistor 60.005} "*resistor 60.005 um is an odd multiple of the 5 nm grid*"
    unit-odd {unit 8.005} "*unit 8.005 um is an odd multiple of the 5 nm grid*"
    resistor-short {resistor 0.49} "*resistor 0.49 um or ladder unit 8 um is below the kit's 0.5 um*"
    length-off-grid {length 0.2025} "*length 0.2025 um is off the 5 nm grid*"
    length-short {length 0.125} "*length 0.125 um is outside 0.13 to 0.5 um*"
    length-long {length 0.505} "*length 0.505 um is outside 0.13 to 0.5 um*"
    ladder-current {unit 5.76} "*ladder draws 20.0 uA at 1.2 V, above 20 uA*"
    taps-crowded {elements 5 ladder 40 unit 4 taps {10 15 20 25 30}} "*5 distinct taps do not fit across a ladder unit of 4 um*"
} {
    test finecap-refuse-$name "the fine array refuses $name" -body {
        quelt::finecap::derive $options
    } -returnCodes error -match glob -result $pattern
}

test finecap-range "sizes just inside each limit are accepted" -body {
    set accepted 0
    foreach size {
        {unit 5.77}
        {mim 3}
        {mim 16}
        {resistor 0.5}
        {length 0.13}
        {length 0.135}
        {length 0.5}
        {width 1 fingers 2}
        {width 1.005 fingers 1}
        {width 16 fingers 4}
        {width 4 fingers 1}
        {devices 1}
        {devices 8}
        {elements 4 ladder 40 unit 4 taps {10 15 20 25}}
        {elements 1 ladder 2 unit 60 taps {1}}
        {ladder 60 unit 3 taps {59 59 30 30}}
    } {
        quelt::finecap::derive $size
        incr accepted
    }
    set accepted
} -result 16

# Subcircuit of an npn pair, one line a device after the header lines
proc npnpair_lines {args} {
    quelt::netlist::begin npnpair
    quelt::npnpair::subcircuit $args
    return [lrange [split [string trim [quelt::netlist::text]] \n] 2 end-1]
}

test npnpair-subcircuit "the pair writes two kit npn13G2 on their own collectors and bases, with one emitter net" -body {
    quelt::netlist::begin quelt_npnpair
    quelt::npnpair::subcircuit {Nx 5 le 0.9 current 7}
    quelt::netlist::text
} -result "* quelt_npnpair, written by the quelt package from its layout parameters
.subckt quelt_npnpair C1 C2 B1 B2 E VSS
XQ1 C1 B1 E VSS npn13G2 Nx=5 le=0.9u
XQ2 C2 B2 E VSS npn13G2 Nx=5 le=0.9u
.ends quelt_npnpair
"

test npnpair-one-emitter "one emitter a device is written as Nx=1" -body {
    npnpair_lines Nx 1 current 1.5
} -result {{XQ1 C1 B1 E VSS npn13G2 Nx=1 le=0.9u} {XQ2 C2 B2 E VSS npn13G2 Nx=1 le=0.9u}}

test npnpair-no-multiplier "no device of the pair carries m=" -body {
    lsearch -all [npnpair_lines Nx 10 current 15] *m=*
} -result {}

test netlist-emitter-microns "le and we are written in microns" -body {
    quelt::netlist::begin cell_c
    quelt::netlist::device Q1 npn13G2 {C B E VSS} {Nx 2 le 0.9 we 0.07}
    lindex [split [quelt::netlist::text] \n] 2
} -result "XQ1 C B E VSS npn13G2 Nx=2 le=0.9u we=0.07u"

foreach {name size pattern} {
    no-emitter {Nx 0} "*Nx 0 is outside the PCell's 1 to 10 emitters*"
    eleven-emitters {Nx 11} "*Nx 11 is outside the PCell's 1 to 10 emitters*"
    fraction-emitters {Nx 2.5} "*Nx 2.5 must be a whole number*"
    text-emitters {Nx five} "*Nx five must be a whole number*"
    hex-emitters {Nx 0x5} "*Nx 0x5 must be a whole number*"
    negative-emitters {Nx -1} "*Nx -1 must be a whole number*"
    long-emitter {le 0.905} "*le 0.905 um is not the 0.9 um emitter*"
    short-emitter {le 0.895} "*le 0.895 um is not the 0.9 um emitter*"
    off-grid-emitter {le 0.9001} "*le 0.9001 um is off the 5 nm grid*"
    text-emitter {le long} "*le long is not a number*"
    high-current {Nx 5 current 7.55} "*current 7.55 mA is outside 0 to 7.5 mA, which 5 emitters carry at V_CE 0.5 V*"
    high-current-small {Nx 1 current 1.55} "*current 1.55 mA is outside 0 to 1.5 mA*"
    no-current {current 0} "*current 0 mA is outside 0 to 7.5 mA*"
    text-current {current 7mA} "*current 7mA is not a number*"
    text-ring {ring wide} "*ring wide is not a number*"
    text-part {part yes} "*part yes must be 0 or 1*"
    two-part {part 2} "*part 2 must be 0 or 1*"
    unknown-option {nx 5} "*unknown option nx*"
} {
    test npnpair-refuses-$name "a pair with $size is refused" -body {
        quelt::npnpair::derive $size
    } -returnCodes error -match glob -result $pattern
}

test npnpair-decimal "a count with a leading zero is read as decimal" -body {
    npnpair_lines Nx 010 current 15
} -result {{XQ1 C1 B1 E VSS npn13G2 Nx=10 le=0.9u} {XQ2 C2 B2 E VSS npn13G2 Nx=10 le=0.9u}}

test npnpair-range "sizes at the limits are accepted" -body {
    set accepted 0
    foreach size {
        {Nx 1 le 0.9 current 1.5}
        {Nx 10 le 0.9 current 15}
        {Nx 5 le 0.9 current 7.5}
        {Nx 5 le 0.9 current 0.05}
    } {
        quelt::npnpair::derive $size
        incr accepted
    }
    set accepted
} -result 4

test npnpair-derived "7 mA gives a 3.5 um wire, and the collector straps span their strips" -body {
    set options [quelt::npnpair::derive {Nx 5 le 0.9 current 7}]
    set small [quelt::npnpair::derive {Nx 1 le 0.9 current 1.5}]
    list [dict get $options wire] [dict get $options collector_width] [dict get $options base_width] \
        [expr {[dict get $options device_width] == 14.1}] [dict get $small wire] [dict get $small collector_width]
} -result {3.500 9.250 9.350 1 0.750 1.850}

test npnpair-chosen "the chosen sizes are accepted" -body {
    namespace eval ::quelt {variable sizes [dict create]}
    source [file join [file dirname [file dirname [file normalize [info script]]]] layout sizes.tcl]
    list [dict get [quelt::npnpair::derive [dict get $quelt::sizes quelt_npnpair]] wire] \
        [dict get [quelt::npnpair::derive [dict get $quelt::sizes quelt_npnpair_small]] wire]
} -result {3.500 0.750}

# Subcircuit of a divider, one line a device after the header lines
proc divider_lines {args} {
    quelt::netlist::begin divider
    quelt::divider::subcircuit $args
    return [lrange [split [string trim [quelt::netlist::text]] \n] 2 end-1]
}

test divider-ports "the divider's ports come in the order VDD VB VSS" -body {
    quelt::netlist::begin divider
    quelt::divider::subcircuit {}
    lindex [split [quelt::netlist::text] \n] 1
} -result ".subckt divider VDD VB VSS"

test divider-chain "units run from VSS through VB to VDD, VB after the lower units" -body {
    divider_lines lower 3 upper 1 resistor 40
} -result {{XR1 VSS D1 VSS rppd w=0.5u l=40u b=0} {XR2 D1 D2 VSS rppd w=0.5u l=40u b=0} {XR3 D2 VB VSS rppd w=0.5u l=40u b=0} {XR4 VB VDD VSS rppd w=0.5u l=40u b=0}}

test divider-chosen "the core's divider gives 0.75 of VDD and draws 10.0 uA at 1.2 V by the sheet resistance" -body {
    namespace eval ::quelt {variable sizes [dict create]}
    source [file join [file dirname [file dirname [file normalize [info script]]]] layout sizes.tcl]
    set core [dict get $quelt::sizes quelt_vco_core]
    set options [quelt::divider::derive [list lower [dict get $core lower] upper [dict get $core upper] \
        resistor [dict get $core resistor]]]
    list [dict get $options share] [format %.2f [expr {[dict get $options current] * 1e6}]] \
        [llength [divider_lines {*}[dict filter $options key lower upper resistor]]] [lsearch -all [divider_lines] *m=*]
} -result {0.75 9.99 12 {}}

test divider-current-limit "a divider 5 nm too short for 20 uA is refused, its neighbour 5 nm longer is not" -body {
    set accepted [dict get [quelt::divider::derive {resistor 9.46}] current]
    list [expr {$accepted < 20e-6}] [catch {quelt::divider::derive {resistor 9.45}} message] \
        [string match "*20.0 uA at 1.2 V is above 20 uA*" $message]
} -result {1 1 1}

foreach {name options pattern} {
    lower-zero {lower 0} "*lower '0' is not a positive count of units*"
    upper-text {upper three} "*upper 'three' is not a positive count of units*"
    resistor-off-grid {resistor 19.202} "*resistor 19.202 um is off the 5 nm grid*"
    resistor-odd {resistor 19.205} "*resistor 19.205 um is an odd multiple of the 5 nm grid*"
    resistor-short {resistor 0.49} "*resistor 0.49 um is below the kit's 0.5 um*"
    x-off-grid {x 0.002} "*x 0.002 um is off the 5 nm grid*"
    flip-two {flip 2} "*flip '2' is not 0 or 1*"
    part-text {part yes} "*part 'yes' is not 0 or 1*"
    unknown {width 1} "*unknown option 'width'*"
} {
    test divider-refuse-$name "the divider refuses $name" -body {
        quelt::divider::derive $options
    } -returnCodes error -match glob -result $pattern
}

test divider-box "the box holds the units at their pitch with a margin for the ring" -body {
    dict get [quelt::divider::derive {lower 9 upper 3 resistor 19.2 x 1.0 y 2.0}] box
} -result {1.0 2.0 17.800 24.060}

foreach {name command} {
    ccpair {quelt::ccpair::derive {width 8 fingers 8 part 2}}
    pmirror {quelt::pmirror::derive {part 2}}
    finecap {quelt::finecap::derive {part 2}}
} {
    test $name-part "a part flag other than 0 or 1 is refused by $name" -body {
        eval $command
    } -returnCodes error -match glob -result "*part '2' is not 0 or 1*"
}

test part-accepted "each primitive that a block places takes part 1 and a prefix where it names kit devices" -body {
    list [dict get [quelt::ccpair::derive {width 8 fingers 8 part 1}] part] \
        [dict get [quelt::pmirror::derive {part 1 prefix mirror_}] prefix] \
        [dict get [quelt::finecap::derive {part 1 prefix fine_}] prefix]
} -result {1 mirror_ fine_}

test pmirror-box "the derived box is the chosen mirror's 79.42 um by 17.42 um, and a one-row mirror's 20.6 um by 7.02 um" -body {
    set two [quelt::pmirror::derive {ratio 44 reference 2 finger 6 length 0.3 fingers 2}]
    set one [quelt::pmirror::derive {ratio 2 reference 1 finger 2.0 length 0.13 fingers 2}]
    list [dict get $two width] [dict get $two height] [dict get $one width] [dict get $one height]
} -result {79.420 17.420 20.600 7.020}

test finecap-box "the derived half width and height are the chosen array's" -body {
    namespace eval ::quelt {variable sizes [dict create]}
    source [file join [file dirname [file dirname [file normalize [info script]]]] layout sizes.tcl]
    set options [quelt::finecap::derive [dict get $quelt::sizes quelt_finecap]]
    list [dict get $options core_half] [dict get $options height]
} -result {29.120 123.195}

test snap-grid "coordinates snap to 5 nm" -body {
    list [quelt::snap 1.0024] [quelt::snap 1.0026] [quelt::snap -0.0074]
} -result {1.000 1.005 -0.005}

cleanupTests
if {$::tcltest::numTests(Failed) > 0} {
    exit 1
}
