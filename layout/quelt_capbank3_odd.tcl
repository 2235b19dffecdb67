# Coarse bank at the probe's odd unit sizes, nearest accepted: mim 9.84 um, switch 32 um
source [file join [file dirname [info script]] setup.tcl]

# Round the probe's 9.835 um MIM and 31.95 um switch up to the next 10 nm step, because the unit
# refuses a MIM or a switch finger that is an odd multiple of 5 nm
quelt::start quelt_capbank3_odd
quelt::capbank {mim 9.84 switch 32 fingers 10 pulldown 1.0 resistor 20 pmos 1.0} bits 3 ring 0.7
quelt::finish
quit -noprompt
