# npn13G2 differential pair

namespace eval quelt::npnpair {
    variable defaults {Nx 5 le 0.9 current 7 ring 0.7 x 0 y 0 part 0}
    variable last {}

    # Geometry of the kit's npn13G2 PCell, from the first emitter's centre
    variable emitter_step 1.85
    variable outline {-3.35 -3.33 3.35 3.78}
    variable collector_half 0.925
    variable base_half 0.975
    variable base_strip {-1.26 -1.02}
    variable emitter_strip {-0.785 0.77}

    # Model and layout limits of npn13G2
    variable emitter_limits {1 10}
    variable emitter_length 0.9
    variable current_per_emitter 1.5

    # Metal2 space beside a line wider than 0.39 um over a run of more than 1 um (rule Mn.e)
    variable wide_space 0.24

    # Own spacings and wire rules
    variable ring_space 0.6
    variable gap 1.0
    variable pad 1.3
    variable microns_per_milliampere 0.5
}

# Check the sizes and return the derived ones
proc quelt::npnpair::derive {options} {
    variable defaults
    variable emitter_step
    variable outline
    variable collector_half
    variable base_half
    variable emitter_limits
    variable emitter_length
    variable current_per_emitter
    variable microns_per_milliampere
    dict for {name value} $options {
        if {![dict exists $defaults $name]} {
            error "npnpair: unknown option $name"
        }
    }
    set options [dict merge $defaults $options]
    dict with options {}

    # Read the emitter count as decimal, because Tcl reads 010 as octal and 0x5 as hexadecimal
    if {![regexp {^[0-9]+$} $Nx]} {
        error "npnpair: Nx $Nx must be a whole number"
    }
    set Nx [scan $Nx %d]
    dict set options Nx $Nx

    # Emitter count within the PCell's range
    lassign $emitter_limits least most
    if {$Nx < $least || $Nx > $most} {
        error "npnpair: Nx $Nx is outside the PCell's $least to $most emitters"
    }

    # Whole cell or part of a block
    if {$part ni {0 1}} {
        error "npnpair: part $part must be 0 or 1"
    }

    # Plain numbers
    foreach name {le current ring x y} {
        set value [dict get $options $name]
        if {![string is double -strict $value]} {
            error "npnpair: $name $value is not a number"
        }
    }

    # Ring and corner on the grid, since the straps and the ring's contacts are placed from them
    foreach name {ring x y} {
        set value [dict get $options $name]
        if {abs([quelt::snap $value] - $value) > 1e-9} {
            error "npnpair: $name $value um is off the 5 nm grid"
        }
    }

    # Emitter length that the kit's LVS and model know
    if {abs([quelt::snap $le] - $le) > 1e-9} {
        error "npnpair: le $le um is off the 5 nm grid"
    }
    if {abs($le - $emitter_length) > 1e-9} {
        error "npnpair: le $le um is not the $emitter_length um emitter that the kit's LVS and model know"
    }

    # Peak current within what the emitters carry at V_CE 0.5 V
    set limit [expr {$current_per_emitter * $Nx}]
    if {$current <= 0 || $current > $limit + 1e-9} {
        error "npnpair: current $current mA is outside 0 to [format %g $limit] mA, which $Nx emitters carry at V_CE 0.5 V"
    }

    # Derived sizes
    set stretch [expr {$emitter_step * ($Nx - 1)}]
    lassign $outline left bottom right top
    set wire [expr {ceil($current * $microns_per_milliampere / 0.05 - 1e-9) * 0.05}]
    dict set options stretch $stretch
    dict set options device_width [expr {$stretch + $right - $left}]
    dict set options wire [quelt::snap $wire]
    dict set options collector_width [quelt::snap [expr {max($stretch + 2 * $collector_half, $wire)}]]
    dict set options base_width [quelt::snap [expr {$stretch + 2 * $base_half}]]
    return $options
}

# Write the pair's devices into the subcircuit
proc quelt::npnpair::subcircuit {options} {
    set options [derive $options]
    dict with options {}

    # Give Nx as the kit's simulation netlists do, and le as its LVS deck extracts it
    set size [list Nx $Nx le $le]

    quelt::netlist::port C1 C2 B1 B2 E VSS
    quelt::netlist::device Q1 npn13G2 {C1 B1 E VSS} $size
    quelt::netlist::device Q2 npn13G2 {C2 B2 E VSS} $size
}

# Write one device with the kit's PCell and read it into Magic
proc quelt::npnpair::generate {options} {
    dict with options {}

    # Name the device after its size, so that it never shadows the kit's npn13G2 subcircuit
    set name npn13G2_nx$Nx

    # Reuse a device that an earlier pair of the same block has read
    if {$name in [cellname list allcells]} {
        return $name
    }
    set path [file join [pwd] $name.gds]
    set script [file normalize [file join $quelt::home .. .. layout npn_pcell.py]]
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "npnpair: set PYTHON_EXE to KLayout's Python"
    }
    exec $::env(PYTHON_EXE) $script $path $Nx $le $name

    # Keep the PCell's layers, because Magic's own npn redraws the device in a form the deck refuses
    gds readonly true
    gds read $path
    return $name
}

# Draw the pair in its guard ring and return the ring's outer box
#
# The wiring is sized at 0.5 um of Metal2 or Metal3 per mA of the peak current, the wire, so 7 mA
# gives 3.5 um. Each collector is a Metal2 strap as wide as its device's collector strip (9.25 um at
# Nx 5), or as the wire if that is wider, straight up over the ring to the top edge. The emitters meet
# on a Metal3 plate at least one wire high over both devices, which leaves the cell on the centre line
# as a Metal3 strap one wire wide. Each base is a Metal2 strap as wide as its base strip (9.35 um at
# Nx 5), straight down over the ring to the bottom edge. Metal1 carries current only from the PCell's
# contacts to the Via1 arrays of the collector and base pads.
proc quelt::npnpair {args} {
    set options [npnpair::derive $args]
    dict with options {}
    namespace upvar ::quelt::npnpair outline outline collector_half collector_half \
        base_strip base_strip emitter_strip emitter_strip \
        ring_space ring_space gap gap pad pad wide_space wide_space
    lassign $outline - outline_bottom - outline_top
    if {!$part} {
        npnpair::subcircuit $args
    }
    set name [npnpair::generate $options]
    set geometry [dict create]

    # Device centres, mirrored about the centre line
    set pitch [expr {$device_width + $gap}]
    set center_x [expr {$x + $ring_space + $device_width + $gap / 2.0}]
    set origin_y [expr {$y + $ring_space - $outline_bottom}]
    set device_x(1) [expr {$center_x - $pitch / 2.0}]
    set device_x(2) [expr {$center_x + $pitch / 2.0}]
    set core_right [expr {2 * $center_x - $x}]
    set core_top [expr {$origin_y + $outline_top + $ring_space}]

    # Place device 1 as drawn and device 2 flipped
    box values 0 0 0 0
    getcell $name child 0 0 parent [quelt::snap [expr {$device_x(1) - $stretch / 2.0}]] [quelt::snap $origin_y]
    box values 0 0 0 0
    getcell $name h child 0 0 parent [quelt::snap [expr {$device_x(2) + $stretch / 2.0}]] [quelt::snap $origin_y]

    # Collector strip height, which the PCell sets by the emitter count
    if {$Nx > 1} {
        set collector_strip {1.02 1.46}
    } else {
        set collector_strip {1.01 1.25}
    }
    lassign $collector_strip collector_bottom collector_top
    lassign $base_strip base_bottom base_top
    lassign $emitter_strip emitter_bottom emitter_top

    # Ring edges, which the straps cross to the cell's outer edge
    set outer_bottom [expr {$y - $ring}]
    set outer_top [expr {$core_top + $ring}]

    foreach device {1 2} {
        set middle $device_x($device)
        set collector_left [expr {$middle - $stretch / 2.0 - $collector_half}]
        set collector_right [expr {$middle + $stretch / 2.0 + $collector_half}]
        set base_left [expr {$middle - $base_width / 2.0}]
        set base_right [expr {$middle + $base_width / 2.0}]

        # Collector pad on Metal1 and strap on Metal2 to the top edge
        set pad_bottom [expr {$origin_y + $collector_bottom}]
        set pad_top [expr {$origin_y + $collector_top + $pad}]
        quelt::rect metal1 $collector_left $pad_bottom $collector_right $pad_top
        quelt::rect via1 [expr {$collector_left + 0.06}] [expr {$pad_bottom + 0.06}] \
            [expr {$collector_right - 0.06}] [expr {$pad_top - 0.06}]
        set strap_left [expr {$middle - $collector_width / 2.0}]
        set strap_right [expr {$middle + $collector_width / 2.0}]
        quelt::rect metal2 $strap_left $pad_bottom $strap_right $outer_top
        if {!$part} {
            quelt::label C$device metal2 $strap_left $core_top $strap_right $outer_top
        }
        dict set geometry collector$device [list $strap_left $pad_bottom $strap_right $outer_top]

        # Base pad on Metal1 and strap on Metal2 to the bottom edge
        # Stop the strap's Metal2 0.24 um under the emitter's Metal2, short of the top of the PCell's base
        # strip, because both are wide lines and the strip's top lies only 0.235 um from the emitter.
        set pad_top [expr {$origin_y + $base_top}]
        set pad_bottom [expr {$origin_y + $base_bottom - $pad}]
        set strap_top [quelt::snap [expr {$origin_y + $emitter_bottom - $wide_space}]]
        quelt::rect metal1 $base_left $pad_bottom $base_right $pad_top
        quelt::rect via1 [expr {$base_left + 0.06}] [expr {$pad_bottom + 0.06}] \
            [expr {$base_right - 0.06}] [expr {$pad_top - 0.06}]
        quelt::rect metal2 $base_left $outer_bottom $base_right $strap_top
        if {!$part} {
            quelt::label B$device metal2 $base_left $outer_bottom $base_right $y
        }
        dict set geometry base$device [list $base_left $outer_bottom $base_right $strap_top]

        # Emitter strip onto the Metal3 plate
        quelt::rect via2 [expr {$collector_left + 0.06}] [expr {$origin_y + $emitter_bottom + 0.06}] \
            [expr {$collector_right - 0.06}] [expr {$origin_y + $emitter_top - 0.06}]
    }

    # Emitter plate over both devices and strap down the centre line
    # Grow the plate from the emitter strips towards the bases only, because Metal3 over the
    # collector straps would load each output with the emitter's capacitance.
    set plate_top [expr {$origin_y + $emitter_top + 0.05}]
    set plate_bottom [expr {$plate_top - max($wire, $emitter_top - $emitter_bottom + 0.1)}]
    set plate_left [expr {$device_x(1) - $stretch / 2.0 - $collector_half - 0.05}]
    set plate_right [expr {2 * $center_x - $plate_left}]
    quelt::rect metal3 $plate_left $plate_bottom $plate_right $plate_top
    set half_wire [expr {$wire / 2.0}]
    quelt::rect metal3 [expr {$center_x - $half_wire}] $outer_bottom [expr {$center_x + $half_wire}] $plate_top
    if {!$part} {
        quelt::label E metal3 [expr {$center_x - $half_wire}] $outer_bottom [expr {$center_x + $half_wire}] $y
    }

    # Keep the geometry for a block
    dict set geometry center $center_x
    dict set geometry plate [list $plate_left $plate_bottom $plate_right $plate_top]
    dict set geometry emitter [list [expr {$center_x - $half_wire}] $outer_bottom [expr {$center_x + $half_wire}] $plate_top]
    set npnpair::last $geometry

    # Guard ring, which is also the devices' substrate tie
    return [quelt::ring [list $x $y $core_right $core_top] $ring [expr {$part ? "" : "VSS"}]]
}
