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

test snap-grid "coordinates snap to 5 nm" -body {
    list [quelt::snap 1.0024] [quelt::snap 1.0026] [quelt::snap -0.0074]
} -result {1.000 1.005 -0.005}

cleanupTests
if {$::tcltest::numTests(Failed) > 0} {
    exit 1
}
