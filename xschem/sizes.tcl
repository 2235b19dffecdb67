# Block sizes for xschem
namespace eval quelt {
    variable sizes [dict create]
}
source [file join [file dirname [file normalize [info script]]] .. layout sizes.tcl]

# One size of a cell from layout/sizes.tcl
proc quelt::size {cell key} {
    variable sizes
    return [dict get $sizes $cell $key]
}
