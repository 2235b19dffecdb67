# Quelt layout package
package provide quelt 0.1

namespace eval quelt {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {netlist draw ring ccpair capunit capbank finecap pmirror npnpair divider} {
    source [file join $quelt::home $part.tcl]
}
