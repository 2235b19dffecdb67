# Small cross-coupled pair cell
source [file join [file dirname [info script]] setup.tcl]

quelt::start quelt_ccpair_small
set core [quelt::ccpair {*}[dict get $quelt::sizes quelt_ccpair_small]]
quelt::ring $core
quelt::finish
quit -noprompt
