# Top mirror at the probe's second short length, nearest accepted: finger 5.49 um, L 0.19 um
source [file join [file dirname [info script]] setup.tcl]

# Round the probe's 5.485 um finger and 0.185 um length up to the 10 nm step that the kit's generator
# draws, because the mirror refuses an odd multiple of 5 nm
quelt::start quelt_pmirror_short2
set core [quelt::pmirror ratio 48 reference 2 finger 5.49 length 0.19 fingers 2]
quelt::ring $core
quelt::finish
quit -noprompt
