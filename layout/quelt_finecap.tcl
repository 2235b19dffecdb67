# Fine-tuning array cell
source [file join [file dirname [info script]] setup.tcl]

quelt::start quelt_finecap
set ring 0.7
set core [quelt::finecap {*}[dict get $quelt::sizes quelt_finecap]]
quelt::ring $core $ring
quelt::finish
quit -noprompt
