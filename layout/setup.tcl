# Build script setup
set layout [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $layout] tcl]
package require quelt

namespace eval quelt {
    variable sizes [dict create]
}
source [file join $layout sizes.tcl]

# Write into the project's build folder from build/work/CELL
set quelt::build ../..
