# Guard ring cell
source [file join [file dirname [info script]] setup.tcl]

quelt::start quelt_ring
set size [dict get $quelt::sizes quelt_ring]
quelt::ring [dict get $size box] [dict get $size width]
quelt::finish
quit -noprompt
