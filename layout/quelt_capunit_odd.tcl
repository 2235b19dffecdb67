# Switched MIM unit at the probe's odd sizes, nearest accepted: mim 5.18 um, switch 24.4 um
source [file join [file dirname [info script]] setup.tcl]

# Round the probe's 5.175 um MIM and 24.35 um switch up to the next 10 nm step, because the unit
# refuses a MIM or a switch finger that is an odd multiple of 5 nm
quelt::start quelt_capunit_odd
set ring 0.7
set core [quelt::capunit mim 5.18 switch 24.4 fingers 10 pulldown 1.0 resistor 20 pmos 1.0 ring $ring]
quelt::ring $core $ring
quelt::finish
quit -noprompt
