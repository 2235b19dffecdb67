# Assembled VCO block
source [file join [file dirname [info script]] setup.tcl]
addpath [file join $quelt::build mag]

# Gap between the core and the driver, and the tank wires' TopMetal2 run in it
set gap 10.0
set run_bottom 2.0
set run_top 8.0

# Stacks from TopMetal2 down to Metal5 under the driver's inputs
set stack_bottom 2.5
set stack_top 7.5
set core_ports {VDD VSS IBIAS B0 B1 B2 VTUNE LP LN LCT}
set driver_ports {INP INN OUTP OUTN VCC IBD VSS}

# Read a saved block: its box, every label and every subcell use in microns
# Magic's findlabel gives the first label of a name only, so the block's file is read, and its units are
# taken from a label that the file holds once. The labels are then erased in memory, so that only the top
# cell's labels name nets.
proc read_block {cell} {
    set path [file join $quelt::build mag $cell.mag]
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set labels {}
    set uses {}
    foreach line $lines {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line - layer x1 y1 x2 y2 name]} {
            lappend labels [list $name $layer $x1 $y1 $x2 $y2]
        } elseif {[regexp {^use (\S+) +(\S+)} $line - child instance]} {
            lappend uses [list $child $instance]
        } elseif {[regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line - a b c d e f]} {
            lset uses end [list {*}[lindex $uses end] $a $b $c $d $e $f]
        }
    }
    set names [lmap entry $labels {lindex $entry 0}]

    # Find the units from the first label that is alone of its name and not a point
    load $cell
    select top cell
    set bbox [box values]
    set scale ""
    foreach entry $labels {
        lassign $entry name layer x1 y1 x2 y2
        if {[llength [lsearch -all -exact $names $name]] == 1 && $x2 != $x1} {
            if {[catch {findlabel $name}] || [box values] eq $bbox} {
                error "quelt_vco: Magic finds no $name label in $cell"
            }
            lassign [box values] left - right -
            set scale [expr {($right - $left) / double($x2 - $x1)}]
            break
        }
    }
    if {$scale eq ""} {
        error "quelt_vco: no label of $path gives its units"
    }
    box values {*}$bbox
    erase labels
    set microns {}
    foreach entry $labels {
        lassign $entry name layer x1 y1 x2 y2
        lappend microns [list $name $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] \
            [expr {$y2 * $scale}]]
    }
    set placed {}
    foreach entry $uses {
        if {[llength $entry] != 8} {
            error "quelt_vco: the use [lrange $entry 0 1] of $cell has no transform"
        }
        lassign $entry child instance a b c d e f
        lappend placed [list $child $instance $a $b [expr {$c * $scale}] $d $e [expr {$f * $scale}]]
    }
    return [list $bbox $microns $placed]
}

# Lift a block's subcells into the edit cell, shifted by dy, and delete them from the block in memory
# The blocks' only subcells are the npn13G2 read with gds readonly. quelt::finish keeps such a cell as it
# is only where it is a child of the cell that it flattens, and flattens one a level further down into
# Magic's layers, which then write nBuLay around it.
proc lift_subcells {cell uses dy} {
    set top ${quelt::cell}_draw
    set orientations {{1 1} 0 {-1 1} h {1 -1} v {-1 -1} 180}
    foreach entry $uses {
        lassign $entry child instance a b x d e y
        if {$b != 0 || $d != 0 || ![dict exists $orientations [list $a $e]]} {
            error "quelt_vco: $instance in $cell is turned, which the block does not lift"
        }
        load $cell
        select cell $instance
        delete
        select clear
        load $top
        box values 0 0 0 0
        getcell $child [dict get $orientations [list $a $e]] child 0 0 parent $x [expr {$y + $dy}]
    }
    load $top
}

# The first label of each port of a block
proc block_ports {cell labels names} {
    set ports [dict create]
    foreach entry $labels {
        set name [lindex $entry 0]
        if {$name in $names && ![dict exists $ports $name]} {
            dict set ports $name [lrange $entry 1 end]
        }
    }
    foreach name $names {
        if {![dict exists $ports $name]} {
            error "quelt_vco: $cell has no $name label"
        }
    }
    return $ports
}

# Paint a via region, which Magic fills with cuts
proc cuts {layer x1 y1 x2 y2} {
    box values [quelt::snap $x1] [quelt::snap $y1] [quelt::snap $x2] [quelt::snap $y2]
    paint $layer
}

lassign [read_block quelt_vco_core] core_box core_labels core_uses
lassign [read_block quelt_vco_drv] driver_box driver_labels driver_uses
if {[llength $core_uses] != 0} {
    error "quelt_vco: the core holds subcells, which the block does not lift"
}
set core [block_ports quelt_vco_core $core_labels $core_ports]
set driver [block_ports quelt_vco_drv $driver_labels $driver_ports]
lassign $core_box core_left core_bottom core_right core_top
lassign $driver_box driver_left driver_bottom driver_right driver_top

# Refuse blocks whose tank ports do not face each other across the centre line
foreach {left right owner} [list LP LN $core INP INN $driver] {
    lassign [dict get $owner $left] - left_x1 - left_x2 -
    lassign [dict get $owner $right] - right_x1 - right_x2 -
    if {abs($left_x1 + $right_x2) > 1e-6 || abs($left_x2 + $right_x1) > 1e-6} {
        error "quelt_vco: $left and $right do not lie symmetric about x = 0"
    }
}

quelt::start quelt_vco

# Core at its own origin, driver above it on the same centre line
box values 0 0 0 0
getcell quelt_vco_core child 0 0 parent 0 0
set driver_y [quelt::snap [expr {$core_top + $gap - $driver_bottom}]]
box values 0 0 0 0
getcell quelt_vco_drv child 0 0 parent 0 $driver_y
lift_subcells quelt_vco_drv $driver_uses $driver_y

# Tank wires, each an L of TopMetal2 from the core's bus end to a stack under the driver's input
# The LN wire is the LP wire mirrored about the centre line.
foreach {tank input side} {LP INP -1 LN INN 1} {
    lassign [dict get $core $tank] - tank_x1 - tank_x2 tank_top
    lassign [dict get $driver $input] - input_x1 input_y1 input_x2 -
    set inner [expr {$side < 0 ? $tank_x2 : $tank_x1}]
    set outer [expr {$side < 0 ? $input_x1 : $input_x2}]

    # Rise from the bus end, overlapping it by 1 um
    quelt::rect metal7 $tank_x1 [expr {$core_top - 1.0}] $tank_x2 [expr {$core_top + $run_top}]

    # Run across the gap to the input
    quelt::rect metal7 $inner [expr {$core_top + $run_bottom}] $outer [expr {$core_top + $run_top}]

    # Drop to Metal5 through TopMetal1, clear of the core's and the driver's TopMetal1
    set low [expr {$core_top + $stack_bottom}]
    set high [expr {$core_top + $stack_top}]
    quelt::rect metal6 $input_x1 $low $input_x2 $high
    cuts via6 [expr {$input_x1 + 0.5}] [expr {$low + 0.5}] [expr {$input_x2 - 0.5}] [expr {$high - 0.5}]
    cuts via5 [expr {$input_x1 + 0.42}] [expr {$low + 0.42}] [expr {$input_x2 - 0.42}] [expr {$high - 0.42}]
    quelt::rect metal5 $input_x1 $low $input_x2 [expr {$driver_y + $input_y1 + 0.7}]
}

# Join the core's VSS strap at its top edge to the driver's VSS bus on Metal3
set strap ""
foreach entry $core_labels {
    lassign $entry name layer x1 y1 x2 y2
    if {$name eq "VSS" && $layer eq "metal3" && abs($y2 - $core_top) < 1e-6} {
        set strap [list $x1 $x2]
    }
}
if {$strap eq ""} {
    error "quelt_vco: the core has no VSS label on Metal3 at its top edge"
}
# Keep the strap under 5 um wide, because a wider one would join the core's strap into a wide line that
# lies 0.5 um from the Metal3 below it (M3.f). At 0.5 um for each mA it still carries the driver's 8 mA.
lassign $strap strap_x1 strap_x2
set strap_middle [expr {($strap_x1 + $strap_x2) / 2.0}]
set strap_half [expr {min(2.4, ($strap_x2 - $strap_x1) / 2.0)}]
lassign [dict get $driver VSS] - - bus_y1 - -
quelt::rect metal3 [expr {$strap_middle - $strap_half}] [expr {$core_top - 1.0}] [expr {$strap_middle + $strap_half}] \
    [expr {$driver_y + $bus_y1 + 0.5}]

# Ports in the schematic's order
foreach name {VDD VSS IBIAS B0 B1 B2 VTUNE LP LN LCT} {
    lassign [dict get $core $name] layer x1 y1 x2 y2
    quelt::label $name $layer $x1 $y1 $x2 $y2
}
foreach name {VCC IBD OUTP OUTN} {
    lassign [dict get $driver $name] layer x1 y1 x2 y2
    quelt::label $name $layer $x1 [expr {$driver_y + $y1}] $x2 [expr {$driver_y + $y2}]
}

# Take the block's schematic from xschem, so write no subcircuit here
quelt::finish 0
quit -noprompt
