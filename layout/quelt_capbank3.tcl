# Coarse bank cell
source [file join [file dirname [info script]] setup.tcl]

quelt::start quelt_capbank3
quelt::capbank [dict get $quelt::sizes quelt_capunit] {*}[dict get $quelt::sizes quelt_capbank3]
quelt::finish
quit -noprompt
