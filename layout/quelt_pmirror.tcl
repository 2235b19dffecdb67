# Top current mirror cell
source [file join [file dirname [info script]] setup.tcl]

quelt::start quelt_pmirror
set core [quelt::pmirror {*}[dict get $quelt::sizes quelt_pmirror]]
quelt::ring $core
quelt::finish
quit -noprompt
