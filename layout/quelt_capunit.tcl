# Switched MIM unit cell
source [file join [file dirname [info script]] setup.tcl]

quelt::start quelt_capunit
set ring 0.7
set core [quelt::capunit {*}[dict get $quelt::sizes quelt_capunit] ring $ring]
quelt::ring $core $ring
quelt::finish
quit -noprompt
