# Drawing helpers for Magic

namespace eval quelt {
    variable cell ""
    variable build build
    variable grid 0.005
}

# Snap a coordinate to the manufacturing grid
proc quelt::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Start a cell and its subcircuit
proc quelt::start {name {folder ""}} {
    variable cell $name
    variable build
    if {$folder ne ""} {
        set build $folder
    }
    quelt::netlist::begin $name
    drc off
    load ${name}_draw -silent
    box values 0 0 0 0
}

# Paint one rectangle
proc quelt::rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    if {$left >= $right || $bottom >= $top} {
        error "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values $left $bottom $right $top
    paint $layer
}

# Paint a via stack with metal around each cut
proc quelt::via {x1 y1 x2 y2 from to} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set cuts {via1 via2 via3 via4}
    set first [lsearch $metals $from]
    set last [lsearch $metals $to]
    if {$first < 0 || $last <= $first} {
        error "no via stack from $from to $to"
    }

    # Keep 0.05 um of metal on every side so that both enclosure rules hold
    for {set level $first} {$level <= $last} {incr level} {
        rect [lindex $metals $level] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] \
            [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    }
    for {set level $first} {$level < $last} {incr level} {
        rect [lindex $cuts $level] $x1 $y1 $x2 $y2
    }
}

# Label a port on metal
proc quelt::label {name layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]

    # Run Magic's label at global level, because inside a procedure it returns an empty error
    uplevel #0 [list label $name c $layer]
    uplevel #0 [list port make]
    quelt::netlist::port $name
}

# Place a kit MOS device centred on a point
proc quelt::mos {model name x y parameters} {
    box values 0 0 0 0
    magic::gencell sg13g2::$model $name {*}$parameters
    select cell $name
    lassign [box values] left bottom right top
    set width [expr {$right - $left}]
    set height [expr {$top - $bottom}]
    move to [snap [expr {$x - $width / 2.0}]] [snap [expr {$y - $height / 2.0}]]
    select clear
    return [list $width $height]
}

# Place a kit device with the lower left corner of its box on a point
proc quelt::place {model name parameters x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::$model $name {*}$parameters
    select cell $name
    move to [snap $x] [snap $y]
    select clear
}

# Flatten and write the layout and, unless a schematic gives it, the subcircuit
proc quelt::finish {{subcircuit 1}} {
    variable cell
    variable build
    load ${cell}_draw
    select top cell

    # Keep cells read with gds readonly as they are, because flattening redraws them from Magic's layers
    flatten -novendor $cell
    load $cell
    set children [cellname list children $cell]
    foreach folder {mag gds spice} {
        file mkdir [file join $build $folder]
    }

    # Write GDS first, because a save to another folder renames the cell
    gds write [file join $build gds $cell.gds]
    save [file join $build mag $cell]

    # Save the subcells that stay, so that the saved cell loads whole
    foreach child $children {
        load $child
        save [file join $build mag $child]
    }
    if {$subcircuit} {
        quelt::netlist::write [file join $build spice $cell.spice]
    }
    puts "quelt: wrote $cell"
}
