# Quelt package index
package ifneeded quelt 0.1 [list source [file join $dir quelt.tcl]]
