# Cross-coupled pair cell
source [file join [file dirname [info script]] setup.tcl]

quelt::start quelt_ccpair
set core [quelt::ccpair {*}[dict get $quelt::sizes quelt_ccpair]]
quelt::ring $core
quelt::finish
quit -noprompt
