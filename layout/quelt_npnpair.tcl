# npn pair cell
source [file join [file dirname [info script]] setup.tcl]

quelt::start quelt_npnpair
quelt::npnpair {*}[dict get $quelt::sizes quelt_npnpair]
quelt::finish
quit -noprompt
