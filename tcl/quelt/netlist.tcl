# SPICE subcircuit writer

namespace eval quelt::netlist {
    variable cell ""
    variable ports {}
    variable devices {}
    variable children {}
}

# Start a subcircuit
proc quelt::netlist::begin {cell} {
    variable ports {}
    variable devices {}
    variable children {}
    set quelt::netlist::cell $cell
}

# Write another cell's subcircuit ahead of this one
proc quelt::netlist::child {cell command} {
    variable ports
    variable devices
    variable children
    set saved [list $::quelt::netlist::cell $ports $devices $children]
    begin $cell
    uplevel 1 $command
    set child [text]
    lassign $saved ::quelt::netlist::cell ports devices children
    if {$child ni $children} {
        lappend children $child
    }
}

# Add ports in order, once each
proc quelt::netlist::port {args} {
    variable ports
    foreach name $args {
        if {$name ni $ports} {
            lappend ports $name
        }
    }
}

# Add one device instance
proc quelt::netlist::device {name model nodes parameters} {
    variable devices
    if {[dict exists $parameters m]} {
        error "device $name: repeat the instance instead of m="
    }
    lappend devices [list $name $model $nodes $parameters]
}

# Format a length in microns
proc quelt::netlist::microns {value} {
    return "[format %.6g $value]u"
}

# Build the subcircuit text
proc quelt::netlist::text {} {
    variable cell
    variable ports
    variable devices
    if {$cell eq ""} {
        error "no subcircuit begun"
    }
    variable children
    set lines [list "* $cell, written by the quelt package from its layout parameters"]
    foreach child $children {
        lappend lines {*}[split [string trimright $child \n] \n]
    }
    lappend lines ".subckt $cell [join $ports]"
    foreach device $devices {
        lassign $device name model nodes parameters
        set words [list X$name {*}$nodes $model]
        dict for {key value} $parameters {
            if {$key in {w l le we}} {
                set value [microns $value]
            }
            lappend words "$key=$value"
        }
        lappend lines [join $words]
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

# Write the subcircuit to a file
proc quelt::netlist::write {path} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [text]
    close $channel
}
