# Bias divider of equal rppd units

namespace eval quelt::divider {
    variable defaults {lower 9 upper 3 resistor 19.2 flip 0 x 0 y 0 prefix "" part 0}
    variable last {}

    # Geometry of the kit's rppd generator
    variable width 0.5
    variable head 0.43
    variable head_via 0.19

    # Own spacings
    variable pitch 1.3
    variable margin 1.0
    variable jumper 0.4

    # Current limit at the typical sheet resistance of rppd and its end resistance
    variable sheet 260.0
    variable width_offset 0.006
    variable end 70.0
    variable supply 1.2
    variable current_limit 20e-6
}

# Check the sizes and return them with the derived ones
proc quelt::divider::derive {options} {
    variable defaults
    variable width
    variable head
    variable pitch
    variable margin
    variable sheet
    variable width_offset
    variable end
    variable supply
    variable current_limit
    set options [dict merge $defaults $options]
    foreach name [dict keys $options] {
        if {![dict exists $defaults $name]} {
            error "divider: unknown option '$name'"
        }
    }
    dict with options {}

    foreach name {lower upper} {
        set value [set $name]
        if {![string is integer -strict $value] || $value < 1} {
            error "divider: $name '$value' is not a positive count of units"
        }
    }
    foreach name {resistor x y} {
        set value [set $name]
        if {![string is double -strict $value]} {
            error "divider: $name '$value' is not a number"
        }
        if {abs([quelt::snap $value] - $value) > 1e-9} {
            error "divider: $name $value um is off the 5 nm grid"
        }
    }
    if {$resistor < 0.5} {
        error "divider: resistor $resistor um is below the kit's 0.5 um"
    }

    # Refuse odd multiples of 5 nm, because the kit's generator draws them 5 nm larger
    if {round($resistor / $quelt::grid) % 2} {
        error "divider: resistor $resistor um is an odd multiple of the 5 nm grid, which the kit's generator\
            draws 5 nm larger; use a multiple of 10 nm"
    }
    foreach name {flip part} {
        if {[set $name] ni {0 1}} {
            error "divider: $name '[set $name]' is not 0 or 1"
        }
    }

    set units [expr {$lower + $upper}]
    set unit_resistance [expr {$sheet * $resistor / ($width + $width_offset) + 2 * $end}]
    set current [expr {$supply / ($units * $unit_resistance)}]
    if {$current > $current_limit} {
        error "divider: [format %.1f [expr {$current * 1e6}]] uA at $supply V is above\
            [format %.0f [expr {$current_limit * 1e6}]] uA; use more or longer units"
    }
    set band [quelt::snap [expr {$resistor + 2 * $head}]]
    dict set options units $units
    dict set options unit_resistance $unit_resistance
    dict set options current $current
    dict set options share [expr {double($lower) / $units}]
    dict set options band $band
    dict set options box [list $x $y [quelt::snap [expr {$x + 2 * $margin + ($units - 1) * $pitch + $width}]] \
        [quelt::snap [expr {$y + 2 * $margin + $band}]]]
    return $options
}

# Node below unit k, counted from 1 at the VSS end
proc quelt::divider::node {k lower units} {
    if {$k == 1} {
        return VSS
    }
    if {$k == $lower + 1} {
        return VB
    }
    if {$k == $units + 1} {
        return VDD
    }
    return D[expr {$k - 1}]
}

# Write the divider's units into the subcircuit
proc quelt::divider::subcircuit {options} {
    variable width
    set options [derive $options]
    dict with options {}
    quelt::netlist::port VDD VB VSS

    # Repeat the unit, since the ratio comes from the unit count
    for {set k 1} {$k <= $units} {incr k} {
        quelt::netlist::device R$k rppd [list [node $k $lower $units] [node [expr {$k + 1}] $lower $units] VSS] \
            [list w $width l $resistor b 0]
    }
}

# Draw the divider and return its box for the guard ring
# The units stand side by side from the VSS end on the left, joined at the top after an odd unit
# and at the bottom after an even one, or the other way round with flip 1. The VSS end is tied to
# the box's edge on its side, where the ring will lie. The VB junction and the VDD end get Metal2
# pads, whose centres a block reads from quelt::divider::last.
proc quelt::divider {args} {
    set options [divider::derive $args]
    dict with options {}
    namespace upvar ::quelt::divider width width head_via head_via pitch pitch margin margin jumper jumper
    set start [expr {$y + $margin}]
    set head_low [expr {$start + $head_via}]
    set head_high [expr {$start + $band - $head_via}]
    if {$flip} {
        lassign [list $head_low $head_high] head_high head_low
    }

    # Units
    for {set k 1} {$k <= $units} {incr k} {
        set unit_x($k) [expr {$x + $margin + $width / 2.0 + ($k - 1) * $pitch}]
        quelt::place rppd ${prefix}divider_$k [list w $width l $resistor bar 0 guard 0 doports 0] \
            [expr {$unit_x($k) - $width / 2.0}] $start
    }

    # Jumpers between units on Metal2, wide enough for its minimum area
    set half [expr {$jumper / 2.0}]
    for {set k 1} {$k < $units} {incr k} {
        set level [expr {$k % 2 ? $head_high : $head_low}]
        quelt::rect metal2 [expr {$unit_x($k) - $half}] [expr {$level - $half}] \
            [expr {$unit_x([expr {$k + 1}]) + $half}] [expr {$level + $half}]
        set junction($k) [list [expr {($unit_x($k) + $unit_x([expr {$k + 1}])) / 2.0}] $level]
    }

    # VSS end out to the ring on Metal1, and pads at both ends for the heads' Metal2 area
    set edge [expr {$flip ? [lindex $box 3] + 0.1 : $y - 0.1}]
    quelt::rect metal1 [expr {$unit_x(1) - 0.23}] $edge [expr {$unit_x(1) + 0.23}] \
        [expr {$head_low + ($flip ? -0.1 : 0.1)}]
    set vdd_level [expr {$units % 2 ? $head_high : $head_low}]
    foreach {k level} [list 1 $head_low $units $vdd_level] {
        quelt::rect metal2 [expr {$unit_x($k) - $half}] [expr {$level - $half}] \
            [expr {$unit_x($k) + $half}] [expr {$level + $half}]
    }

    set divider::last [dict create VB $junction($lower) VDD [list $unit_x($units) $vdd_level] \
        VSS [list $unit_x(1) $head_low] box $box]

    # Ports on the pads, unless a block takes them
    if {!$part} {
        foreach net {VDD VB VSS} {
            lassign [dict get $divider::last $net] pad_x pad_y
            quelt::label $net [expr {$net eq "VSS" ? "metal1" : "metal2"}] [expr {$pad_x - 0.1}] [expr {$pad_y - 0.1}] \
                [expr {$pad_x + 0.1}] [expr {$pad_y + 0.1}]
        }
        divider::subcircuit $options
    }
    return $box
}
