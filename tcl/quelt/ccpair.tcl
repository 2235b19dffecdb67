# Cross-coupled NMOS pair

namespace eval quelt::ccpair {
    variable defaults {width 150 length 0.13 fingers 40 rows 2 rail 0.5 strap 1.0 x 0 y 0 part 0}

    # Sizes the drawing accepts
    variable limits {length {0.13 1.0} finger {0.64 20} rail {0.3 5} strap {0.3 5}}

    # Device geometry from the kit's rules
    variable contact 0.16
    variable contact_space 0.18
    variable contact_inset 0.07
    variable gate_space 0.19
    variable strip_half 0.13
    variable poly_gap 0.07
    variable poly_contact_gap 0.14
    variable endcap 0.18

    # Own device geometry: gate bars of three rows of two contacts, two columns of vias
    variable bar_half 0.31
    variable via_half 0.305
    variable gate_contacts 3
    variable contact_columns 2

    # Keep each source strip 0.3 um farther from its gates than the kit does, because the
    # drain and source strips face each other along the whole finger, and that coupling was
    # the largest part of the extracted wiring capacitance.
    variable source_extra 0.3

    # Own spacings: rails from the Activ edge, vias inside the rails, bus and margins
    variable rail_gap 0.14
    variable via_inset 0.045
    variable via_low 0.185
    variable bus_gap 0.2
    variable pair_gap 1.0
    variable strap_gap 0.5
    variable margin 0.5
    variable rail_end 0.4
}

# Common-centroid order of the units, one list per row
proc quelt::ccpair::pattern {count rows} {
    if {$rows < 2 || $rows % 2} {
        error "pattern needs an even number of rows"
    }

    # An odd count leaves one device a unit ahead in every other row, off the centroid
    if {$count < 2 || $count % 2} {
        error "pattern needs an even number of units a row, not $count"
    }
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        set order {}
        for {set k 0} {$k < $count} {incr k} {
            set first [expr {($k % 4 == 0 || $k % 4 == 3) ? "A" : "B"}]
            if {$row % 2} {
                set first [expr {$first eq "A" ? "B" : "A"}]
            }
            lappend order $first
        }
        lappend result $order
    }
    return $result
}

# Nets of a unit: drain and gate
proc quelt::ccpair::nets {device} {
    return [expr {$device eq "A" ? {LP LN} : {LN LP}}]
}

# Paint a contact or via region, refusing any edge off the 5 nm grid
# Check before snapping, because a region edge that falls between grid points loses its cut in GDS output.
proc quelt::ccpair::cut {layer x1 y1 x2 y2} {
    foreach value [list $x1 $y1 $x2 $y2] {
        if {abs([quelt::snap $value] - $value) > 1e-6} {
            error "ccpair: $layer edge at $value um is off the 5 nm grid"
        }
    }
    quelt::rect $layer $x1 $y1 $x2 $y2
}

# Check the sizes and return them with the plan of the rows
# Every row has the LP rail at its bottom and the LN rail at its top, outside the fingers.
# Device A takes its drain to the bottom and its gate to the top, and device B the other way,
# so each rail carries one device's drains and the other device's gates. The rows pair up
# around a VSS bus, and the sources of a row leave on the bus side.
proc quelt::ccpair::derive {options} {
    variable defaults
    variable limits
    variable contact
    variable contact_space
    variable contact_inset
    variable gate_space
    variable source_extra
    variable poly_gap
    variable poly_contact_gap
    variable gate_contacts
    variable rail_gap
    variable bus_gap
    variable pair_gap
    variable strap_gap
    variable margin
    variable rail_end
    set options [dict merge $defaults $options]
    foreach name [dict keys $options] {
        if {![dict exists $defaults $name]} {
            error "ccpair: unknown option '$name'"
        }
    }
    dict with options {}

    # Sizes and counts
    foreach name {width length rail strap} {
        set value [set $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "ccpair: $name '$value' is not a positive size"
        }
        if {abs([quelt::snap $value] - $value) > 1e-9} {
            error "ccpair: $name $value um is off the 5 nm grid"
        }
    }
    foreach name {fingers rows} {
        set value [set $name]
        if {![string is integer -strict $value] || $value < 1} {
            error "ccpair: $name '$value' is not a positive count"
        }
    }
    if {$part ni {0 1}} {
        error "ccpair: part '$part' is not 0 or 1"
    }
    if {$rows % 2} {
        error "ccpair: rows $rows must be even, so that the rows pair up around their VSS bus"
    }
    if {$fingers % (2 * $rows)} {
        error "ccpair: fingers $fingers must fill $rows rows with an even number of two-finger units"
    }
    set finger [expr {double($width) / $fingers}]
    if {abs([quelt::snap $finger] - $finger) > 1e-9} {
        error "ccpair: finger width [format %.6g $finger] um is off the 5 nm grid"
    }
    set finger [quelt::snap $finger]
    dict for {name range} $limits {
        set value [set $name]
        lassign $range least most
        if {$value < $least - 1e-9 || $value > $most + 1e-9} {
            set label [expr {$name eq "finger" ? "finger width" : $name}]
            error "ccpair: $label [format %.6g $value] um is outside $least to $most um"
        }
    }
    set units [expr {$fingers / $rows}]
    set order [pattern $units $rows]

    # Columns: strips alternate source and drain, with a dummy unit at each end of a row
    set pitch [quelt::snap [expr {$length + 2 * $gate_space + $source_extra}]]
    set columns [expr {$units + 2}]
    set strap_left [quelt::snap [expr {$x + $margin}]]
    set diffusion_left [quelt::snap [expr {$strap_left + $strap + $strap_gap}]]
    set first_strip [quelt::snap [expr {$diffusion_left + $contact_inset + $contact / 2.0}]]
    set last_strip [quelt::snap [expr {$first_strip + 2 * $columns * $pitch}]]
    set diffusion_right [quelt::snap [expr {$last_strip + $contact_inset + $contact / 2.0}]]
    set right_strap [quelt::snap [expr {$diffusion_right + $strap_gap}]]
    set right [quelt::snap [expr {$right_strap + $strap + $margin}]]

    # Depth of the zone beyond each end of the fingers: rail, gate bar and its contacts
    set contact_top [expr {$poly_contact_gap + $gate_contacts * $contact + ($gate_contacts - 1) * $contact_space}]
    set zone [quelt::snap [expr {max($rail_gap + $rail, $contact_top + $poly_gap)}]]

    # Rows from the bottom, in pairs around a bus as high as a rail
    set bus $rail
    set level [quelt::snap [expr {$y + $margin + $zone}]]
    set plan {}
    for {set row 0} {$row < $rows} {incr row} {
        set bottom $level
        set top [quelt::snap [expr {$bottom + $finger}]]
        if {$row % 2 == 0} {
            set bus_bottom [quelt::snap [expr {$top + $zone + $bus_gap}]]
            set bus_top [quelt::snap [expr {$bus_bottom + $bus}]]
            set exit top
            set level [quelt::snap [expr {$bus_top + $bus_gap + $zone}]]
        } else {
            set exit bottom
            set level [quelt::snap [expr {$top + 2 * $zone + $pair_gap}]]
        }
        lappend plan [dict create bottom $bottom top $top exit $exit bus [list $bus_bottom $bus_top] \
            order [lindex $order $row]]
    }
    set top [quelt::snap [expr {[dict get [lindex $plan end] top] + $zone + $margin}]]

    # Rails: LP below every row from its strap on the left, LN above every row from its strap on the right
    set rails(LP) {}
    set rails(LN) {}
    foreach row $plan {
        set low [dict get $row bottom]
        set high [dict get $row top]
        lappend rails(LP) [list [quelt::snap [expr {$low - $rail_gap - $rail}]] [quelt::snap [expr {$low - $rail_gap}]]]
        lappend rails(LN) [list [quelt::snap [expr {$high + $rail_gap}]] [quelt::snap [expr {$high + $rail_gap + $rail}]]]
    }
    set first_unit [quelt::snap [expr {$first_strip + 3 * $pitch}]]
    set last_unit [quelt::snap [expr {$first_strip + (2 * $columns - 3) * $pitch}]]
    set wiring [dict create \
        LP [dict create strap $strap_left rails $rails(LP) span [list $strap_left [quelt::snap [expr {$last_unit + $rail_end}]]]] \
        LN [dict create strap $right_strap rails $rails(LN) \
            span [list [quelt::snap [expr {$first_unit - $rail_end}]] [quelt::snap [expr {$right_strap + $strap}]]]]]

    return [dict create finger $finger length $length rail $rail strap $strap units $units columns $columns part $part \
        pitch $pitch zone $zone rows $plan wiring $wiring \
        diffusion [list $diffusion_left $diffusion_right] first_strip $first_strip \
        box [list [quelt::snap $x] [quelt::snap $y] $right $top]]
}

# Vertical place of a distance beyond one end of a row's fingers
proc quelt::ccpair::beyond {row side distance} {
    if {$side eq "top"} {
        return [quelt::snap [expr {[dict get $row top] + $distance}]]
    }
    return [quelt::snap [expr {[dict get $row bottom] - $distance}]]
}

# Draw one row: diffusion, gates, strips, gate bars and the vias onto both rails
proc quelt::ccpair::draw_row {plan index} {
    variable contact
    variable contact_space
    variable contact_inset
    variable gate_space
    variable strip_half
    variable poly_gap
    variable poly_contact_gap
    variable endcap
    variable bar_half
    variable via_half
    variable gate_contacts
    variable contact_columns
    variable rail_gap
    variable via_inset
    variable via_low
    dict with plan {}
    set row [lindex $rows $index]
    set bottom [dict get $row bottom]
    set top [dict get $row top]
    set exit [dict get $row exit]
    lassign $diffusion diffusion_left diffusion_right
    lassign [dict get $row bus] bus_bottom bus_top
    set bus_edge [expr {$exit eq "top" ? $bus_bottom : $bus_top}]
    set rail_end_distance [expr {$rail_gap + $rail}]
    set contact_top [expr {$poly_contact_gap + $gate_contacts * $contact + ($gate_contacts - 1) * $contact_space}]
    set contact_half [expr {($contact_columns * $contact + ($contact_columns - 1) * $contact_space) / 2.0}]

    # Diffusion of the whole row, with the dummies at its ends
    quelt::rect ndiff $diffusion_left $bottom $diffusion_right $top

    # Source and drain strips with their contacts
    set strip_bottom [quelt::snap [expr {$bottom + $contact_inset}]]
    set strip_top [quelt::snap [expr {$top - $contact_inset}]]
    set gate_side(A) top
    set gate_side(B) bottom
    for {set k 0} {$k <= 2 * $columns} {incr k} {
        set strip_x [quelt::snap [expr {$first_strip + $k * $pitch}]]
        set low $strip_bottom
        set high $strip_top
        set column [expr {$k / 2}]
        set dummy [expr {$column == 0 || $column == $columns - 1}]
        if {$k % 2 == 0 || $dummy} {
            # Sources and every strip of a dummy run on to the bus
            set far $bus_edge
        } else {
            # Drains run on to the rail beyond the end away from the gate bar
            set device [lindex [dict get $row order] [expr {$column - 1}]]
            set side [expr {$gate_side($device) eq "top" ? "bottom" : "top"}]
            set far [beyond $row $side $rail_end_distance]

            # Stop the drain's contacts one place short of the gate bar, because the strip's end
            # would otherwise face the bar across 0.21 um.
            if {$side eq "top"} {
                set low [quelt::snap [expr {$low + $contact + $contact_space}]]
            } else {
                set high [quelt::snap [expr {$high - $contact - $contact_space}]]
            }
        }
        cut ndiffc [expr {$strip_x - $contact / 2.0}] $low [expr {$strip_x + $contact / 2.0}] $high
        set low [expr {min($low, $far)}]
        set high [expr {max($high, $far)}]
        quelt::rect metal1 [expr {$strip_x - $strip_half}] $low [expr {$strip_x + $strip_half}] $high

        # Widen a drain beyond the fingers to take two columns of vias
        if {$k % 2 && !$dummy} {
            quelt::rect metal1 [expr {$strip_x - $bar_half}] [beyond $row $side $rail_gap] [expr {$strip_x + $bar_half}] $far
        }
    }

    # Gates, each pair joined by a contacted bar beyond its gate end
    for {set column 0} {$column < $columns} {incr column} {
        set unit_x [quelt::snap [expr {$first_strip + (2 * $column + 1) * $pitch}]]
        set dummy [expr {$column == 0 || $column == $columns - 1}]
        if {$dummy} {
            set side $exit
        } else {
            set device [lindex [dict get $row order] [expr {$column - 1}]]
            set side $gate_side($device)
        }
        set other [expr {$side eq "top" ? "bottom" : "top"}]
        set bar_near [beyond $row $side $poly_gap]
        set bar_far [beyond $row $side [expr {$contact_top + $poly_gap}]]
        foreach direction {-1 1} {
            set gate_inner [quelt::snap [expr {$unit_x + $direction * $gate_space}]]
            set gate_outer [quelt::snap [expr {$gate_inner + $direction * $length}]]
            quelt::rect poly $gate_inner [beyond $row $other $endcap] $gate_outer $bar_far
            quelt::rect nmos $gate_inner $bottom $gate_outer $top
        }
        quelt::rect poly [expr {$unit_x - $gate_space - $length}] $bar_near \
            [expr {$unit_x + $gate_space + $length}] $bar_far
        cut polycont [expr {$unit_x - $contact_half}] [beyond $row $side $poly_contact_gap] \
            [expr {$unit_x + $contact_half}] [beyond $row $side $contact_top]

        # Gate bar up to the rail, or on to the bus for a dummy
        set bar_end [expr {$dummy ? $bus_edge : [beyond $row $side [expr {max($rail_end_distance, $contact_top)}]]}]
        quelt::rect metal1 [expr {$unit_x - $bar_half}] [beyond $row $side $poly_contact_gap] \
            [expr {$unit_x + $bar_half}] $bar_end
        if {$dummy} {
            continue
        }

        # Vias onto both rails: the gate bar on one, the drain strip on the other
        foreach end [list $side $other] {
            set low [beyond $row $end [expr {max($via_low, $rail_gap + $via_inset)}]]
            set high [beyond $row $end [expr {$rail_gap + $rail - $via_inset}]]
            cut via1 [expr {$unit_x - $via_half}] [expr {min($low, $high)}] [expr {$unit_x + $via_half}] \
                [expr {max($low, $high)}]
        }
    }
}

# Write the subcircuit: one two-finger instance a unit, row by row from the left
proc quelt::ccpair::subcircuit {options} {
    set plan [derive $options]
    quelt::netlist::port LP LN VSS
    set count(A) 0
    set count(B) 0
    foreach row [dict get $plan rows] {
        foreach device [dict get $row order] {
            lassign [nets $device] drain gate
            quelt::netlist::device M[string tolower $device][incr count($device)] sg13_lv_nmos \
                [list $drain $gate VSS VSS] [list w [expr {2 * [dict get $plan finger]}] l [dict get $plan length] ng 2]
        }
    }
}

# Draw the pair and return its box for the guard ring
proc quelt::ccpair {args} {
    set plan [ccpair::derive $args]
    namespace upvar ::quelt::ccpair via_inset via_inset
    dict with plan {}
    lassign $box left bottom right top

    # Straps and ports: LP on the left, LN on the right, each joining its rails from one end
    foreach net {LP LN} {
        set strap_left [dict get $wiring $net strap]
        set rails [dict get $wiring $net rails]
        set strap_low [lindex $rails 0 0]
        set strap_high [lindex $rails end 1]
        set strap_right [expr {$strap_left + $strap}]
        quelt::rect metal3 $strap_left $strap_low $strap_right $strap_high

        # Label the middle of the strap, between the rails that it feeds
        set middle [quelt::snap [expr {($strap_low + $strap_high) / 2.0}]]
        if {![dict get $plan part]} {
            quelt::label $net metal3 $strap_left [expr {$middle - 0.5}] $strap_right [expr {$middle + 0.5}]
        }

        # Rails on Metal2 under a Metal3 cover that runs into the strap, with vias all along
        lassign [dict get $wiring $net span] rail_left rail_right
        foreach rail_box $rails {
            lassign $rail_box rail_low rail_high
            quelt::rect metal2 $rail_left $rail_low $rail_right $rail_high
            quelt::rect metal3 $rail_left $rail_low $rail_right $rail_high
            ccpair::cut via2 [expr {$rail_left + 0.05}] [expr {$rail_low + $via_inset}] \
                [expr {$rail_right - 0.05}] [expr {$rail_high - $via_inset}]
        }
    }
    if {![dict get $plan part]} {
        ccpair::subcircuit $args
    }

    # VSS bus of each pair of rows over a substrate tap, out to the ring on both sides
    # Keep the tap's contacts 0.3 um inside the ring, because the ring's own contacts reach its inner edge.
    set tap_inset 0.3
    foreach row $rows {
        if {[dict get $row exit] eq "top"} {
            lassign [dict get $row bus] bus_bottom bus_top
            quelt::rect metal1 $left $bus_bottom $right $bus_top
            quelt::rect psd $left $bus_bottom $right $bus_top
            ccpair::cut psc [expr {$left + $tap_inset}] [expr {$bus_bottom + 0.07}] [expr {$right - $tap_inset}] \
                [expr {$bus_top - 0.07}]
        }
    }

    # Rows
    for {set index 0} {$index < [llength $rows]} {incr index} {
        ccpair::draw_row $plan $index
    }
    return $box
}
