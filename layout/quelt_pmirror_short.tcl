# Top mirror at the probe's short length, nearest accepted: finger 7.26 um, L 0.17 um
source [file join [file dirname [info script]] setup.tcl]

# Round the probe's 7.255 um finger and 0.165 um length up to the 10 nm step that the kit's generator
# draws, because the mirror refuses an odd multiple of 5 nm
quelt::start quelt_pmirror_short
set core [quelt::pmirror ratio 20 reference 2 finger 7.26 length 0.17 fingers 2]
quelt::ring $core
quelt::finish
quit -noprompt
