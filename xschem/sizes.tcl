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

# Nothing when a size of layout/sizes.tcl equals the one the schematic draws, an error otherwise
# Use it where a schematic draws a count or a part that layout/sizes.tcl could change without it.
proc quelt::drawn {cell key value} {
    set size [size $cell $key]
    if {$size != $value} {
        error "$cell: the schematic draws $key $value, layout/sizes.tcl gives $size"
    }
    return ""
}
