# Drawing helpers for Magic

namespace eval quelt {
    variable cell ""
    variable build build
    variable grid 0.005

    # Cut layers, whose edges must lie on the grid
    variable cuts {ndiffc pdiffc nsc psc polycont via1 via2 via3 via4 via5 via6}

    # Sizes that the kit's generators draw as given, from their checks
    # A generator clamps a size outside these limits without an error, and it draws an odd multiple
    # of 5 nm 5 nm larger, so both are refused.
    variable generated {
        sg13_lv_nmos {w {0.15 {}} l {0.13 {}}}
        sg13_lv_pmos {w {0.15 {}} l {0.13 {}}}
        rppd {w {0.5 {}} l {0.5 {}}}
        cap_cmim {w {2.0 30.0} l {2.0 30.0}}
    }
}

# Snap a coordinate to the manufacturing grid
proc quelt::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Refuse a value off the 5 nm grid
proc quelt::on_grid {what args} {
    foreach value $args {
        if {abs([snap $value] - $value) > 1e-6} {
            error "$what $value um is off the 5 nm grid"
        }
    }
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
# Refuse a cut layer's edge off the grid rather than snap it, because snapping both edges of a region
# can leave it too narrow for a cut in GDS output, and DRC does not flag a missing cut.
proc quelt::rect {layer x1 y1 x2 y2} {
    variable cuts
    if {$layer in $cuts} {
        on_grid "rect: $layer edge at" $x1 $y1 $x2 $y2
    }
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
    on_grid "via: edge at" $x1 $y1 $x2 $y2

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

# Refuse a size that the kit's generator would not draw as given
proc quelt::generated {model parameters} {
    variable generated
    variable grid
    if {![dict exists $generated $model]} {
        error "generate: no size check for the kit's $model"
    }
    dict for {name limits} [dict get $generated $model] {
        if {![dict exists $parameters $name]} {
            continue
        }
        set value [dict get $parameters $name]
        if {![string is double -strict $value]} {
            error "generate: $model $name $value is not a number"
        }
        if {abs([snap $value] - $value) > 1e-6} {
            error "generate: $model $name $value um is off the 5 nm grid"
        }
        if {round($value / $grid) % 2} {
            error "generate: $model $name $value um is an odd multiple of the 5 nm grid, which the kit's\
                generator draws 5 nm larger; use a multiple of 10 nm"
        }
        lassign $limits least most
        if {$value < $least - 1e-9 || ($most ne "" && $value > $most + 1e-9)} {
            set range [expr {$most eq "" ? "at least $least um" : "$least to $most um"}]
            error "generate: $model $name $value um is outside the kit generator's $range"
        }
    }

    # Refuse a MOS device that the generator narrows to 29 um, which it does when both sides exceed 28 um
    if {[string match *mos $model] && [dict exists $parameters w] && [dict exists $parameters l]
        && [dict get $parameters w] > 28 && [dict get $parameters l] > 28} {
        error "generate: $model w [dict get $parameters w] um and l [dict get $parameters l] um are both above\
            28 um, where the kit's generator narrows the device to 29 um"
    }
}

# Draw a kit device as a subcell with its box at the origin, and return the box's size
proc quelt::generate {model name parameters} {
    generated $model $parameters
    box values 0 0 0 0
    magic::gencell sg13g2::$model $name {*}$parameters
    select cell $name
    lassign [box values] left bottom right top
    return [list [expr {$right - $left}] [expr {$top - $bottom}]]
}

# Place a kit MOS device centred on a point
proc quelt::mos {model name x y parameters} {
    on_grid "mos: $model centre at" $x $y
    lassign [generate $model $name $parameters] width height
    on_grid "mos: $model corner at" [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}]
    move to [snap [expr {$x - $width / 2.0}]] [snap [expr {$y - $height / 2.0}]]
    select clear
    return [list $width $height]
}

# Place a kit device with the lower left corner of its box on a point
proc quelt::place {model name parameters x y} {
    on_grid "place: $model corner at" $x $y
    generate $model $name $parameters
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
