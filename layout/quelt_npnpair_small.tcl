# Small npn pair cell
source [file join [file dirname [info script]] setup.tcl]

quelt::start quelt_npnpair_small
quelt::npnpair {*}[dict get $quelt::sizes quelt_npnpair_small]
quelt::finish
quit -noprompt
