# PMOS top current mirror

namespace eval quelt::pmirror {
    variable defaults {ratio 46 reference 2 finger 6 length 0.3 fingers 2 strap 3.0 x 0 y 0 prefix "" part 0}
    variable last {}

    # Geometry of the kit's sg13_lv_pmos generator
    variable contact_to_gate 0.38
    variable diffusion_end 0.15
    variable strip_inset 0.07
    variable strip_half 0.13
    variable well_margin 0.31
    variable pad_reach 0.37
    variable bar_bottom 0.14
    variable bar_top 0.30

    # Own spacings
    variable band 1.0
    variable rail_gap 0.6
    variable tap 0.7
    variable tap_gap 0.6
    variable ring_space 0.6
    variable strap_gap 1.0
    variable bias_strap 1.0
    variable finger_limits {2.0 10.0}
    variable length_limits {0.13 10.0}
    variable strap_limits {1.0 10.0}
}

# Check the sizes and return the derived ones
proc quelt::pmirror::derive {options} {
    variable defaults
    variable contact_to_gate
    variable diffusion_end
    variable strip_inset
    variable rail_gap
    variable finger_limits
    variable length_limits
    variable strap_limits
    variable well_margin
    variable tap
    variable tap_gap
    variable ring_space
    variable strap_gap
    variable band
    variable bar_bottom
    variable bar_top
    set options [dict merge $defaults $options]
    dict with options {}

    foreach name {ratio reference fingers} {
        if {![string is integer -strict [dict get $options $name]]} {
            error "pmirror: $name [dict get $options $name] must be a whole number"
        }
    }

    if {$part ni {0 1}} {
        error "pmirror: part '$part' is not 0 or 1"
    }

    # Split the outputs evenly about the reference, so that it lies at their centroid
    if {$ratio < 2 || $ratio % 2} {
        error "pmirror: ratio $ratio must be even and at least 2, half of the outputs on each side of the reference"
    }

    # Give each row one reference unit at its centre, and mirror a second row about the gate band
    if {$reference ni {1 2}} {
        error "pmirror: reference $reference must be 1 or 2 units, one a row"
    }

    # Keep sources at both ends of a unit, because neighbouring units share them
    if {$fingers < 2 || $fingers % 2} {
        error "pmirror: fingers $fingers must be even, so that a unit begins and ends with a source"
    }

    # Keep room for two rails over a finger, and the finger and length within the model's range
    foreach {name limits} [list finger $finger_limits length $length_limits strap $strap_limits] {
        set value [dict get $options $name]
        if {![string is double -strict $value]} {
            error "pmirror: $name $value is not a number"
        }
        lassign $limits least most
        if {$value < $least || $value > $most} {
            error "pmirror: $name $value um is outside $least to $most um"
        }
        if {abs([quelt::snap $value] - $value) > 1e-9} {
            error "pmirror: $name $value um is off the 5 nm grid"
        }
    }

    # Derived sizes
    set pitch [quelt::snap [expr {$length + $contact_to_gate}]]
    dict set options pitch $pitch
    dict set options unit_pitch [expr {$fingers * $pitch}]
    dict set options diffusion_half [expr {$fingers * $pitch / 2.0 + $diffusion_end}]
    dict set options rows $reference
    dict set options columns [expr {$ratio + 3}]
    dict set options outputs [expr {$ratio * $reference}]
    dict set options rail [quelt::snap [expr {floor(($finger - 2 * $strip_inset - $rail_gap) / 2 / 0.005) * 0.005}]]

    # Size of the box, as the drawing lays it out
    set rows_height [expr {$reference == 2 ? 2 * $finger + $band : $finger + $bar_top + 0.3}]
    dict set options width [quelt::snap [expr {2 * (2 * $strap + $strap_gap + $tap_gap + $diffusion_end) + \
        ($ratio + 3) * $fingers * $pitch}]]
    dict set options height [quelt::snap [expr {2 * ($ring_space + $well_margin + $tap + $tap_gap) + $rows_height}]]
    return $options
}

# Order of one row: dummies at the ends, the reference at the centre, outputs between
proc quelt::pmirror::pattern {ratio} {
    set order [list D]
    for {set k 0} {$k < $ratio} {incr k} {
        if {$k == $ratio / 2} {
            lappend order R
        }
        lappend order O
    }
    lappend order D
    return $order
}

# Write the mirror's devices into the subcircuit
proc quelt::pmirror::subcircuit {options} {
    set options [derive $options]
    dict with options {}
    set size [list w [expr {$finger * $fingers}] l $length ng $fingers]

    quelt::netlist::port VDD IBIAS OUT VSS
    for {set k 1} {$k <= $reference} {incr k} {
        quelt::netlist::device R$k sg13_lv_pmos {IBIAS IBIAS VDD VDD} $size
    }
    for {set k 1} {$k <= $outputs} {incr k} {
        quelt::netlist::device O$k sg13_lv_pmos {OUT IBIAS VDD VDD} $size
    }
}

# Place one unit with its diffusion centred on a column and its bottom edge on a row
proc quelt::pmirror::place {name column row options gate} {
    variable well_margin
    variable pad_reach
    set finger [dict get $options finger]
    set length [dict get $options length]
    set fingers [dict get $options fingers]
    set diffusion_half [dict get $options diffusion_half]
    set parameters [list w $finger l $length nf $fingers m 1 \
        topc [expr {$gate eq "up"}] botc [expr {$gate eq "down"}] \
        conn_gates 1 gate_ring 0 full_metal 1 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0]
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_pmos $name {*}$parameters
    select cell $name
    set below [expr {$gate eq "up" ? $well_margin : $pad_reach}]
    move to [quelt::snap [expr {$column - $diffusion_half - $well_margin}]] [quelt::snap [expr {$row - $below}]]
    select clear
}

# Draw the mirror and return its box for the guard ring
proc quelt::pmirror {args} {
    set options [pmirror::derive $args]
    dict with options {}
    namespace upvar ::quelt::pmirror strip_inset strip_inset strip_half strip_half \
        well_margin well_margin pad_reach pad_reach bar_bottom bar_bottom bar_top bar_top \
        band band tap tap tap_gap tap_gap ring_space ring_space strap_gap strap_gap \
        bias_strap bias_strap
    set order [pmirror::pattern $ratio]
    if {!$part} {
        pmirror::subcircuit $options
    }

    # Columns from the left
    # Abut the units on their outer source strips, so that each row is one diffusion.
    set strap_zone [expr {2 * $strap + $strap_gap}]
    set tap_inner_left [expr {$x + $strap_zone}]
    set diffusion_left [expr {$tap_inner_left + $tap_gap}]
    set first_x [expr {$diffusion_left + $diffusion_half}]
    set last_x [expr {$first_x + ($columns - 1) * $unit_pitch}]
    set center_x [expr {$first_x + $ratio / 2 * $unit_pitch + $unit_pitch}]
    set diffusion_right [expr {$last_x + $diffusion_half}]
    set tap_inner_right [expr {$diffusion_right + $tap_gap}]
    set core_right [expr {$tap_inner_right + $strap_zone}]

    # Rows from the bottom: the first has its gates up, a second is its mirror image
    set tap_inner_bottom [expr {$y + $ring_space + $well_margin + $tap}]
    set row_bottom(0) [expr {$tap_inner_bottom + $tap_gap}]
    set gate(0) up
    set band_bottom [expr {$row_bottom(0) + $finger + $bar_bottom}]
    if {$rows == 2} {
        set row_bottom(1) [expr {$row_bottom(0) + $finger + $band}]
        set gate(1) down
        set band_top [expr {$row_bottom(1) - $bar_bottom}]
        set row_top [expr {$row_bottom(1) + $finger}]
    } else {
        set band_top [expr {$row_bottom(0) + $finger + $bar_top + 0.3}]
        set row_top $band_top
    }
    set tap_inner_top [expr {$row_top + $tap_gap}]
    set core_top [expr {$tap_inner_top + $tap + $well_margin + $ring_space}]
    if {abs($core_right - $x - $width) > 1e-6 || abs($core_top - $y - $height) > 1e-6} {
        error "pmirror: the drawn box differs from the derived $width um by $height um"
    }

    # N-well and its tap ring
    quelt::welltap [list $tap_inner_left $tap_inner_bottom $tap_inner_right $tap_inner_top] $tap $well_margin

    # Straps: VDD over the tap ring, OUT outside it
    set strap_x(VDD) [list [expr {$tap_inner_left - $strap}] $tap_inner_left \
        $tap_inner_right [expr {$tap_inner_right + $strap}]]
    set strap_x(OUT) [list $x [expr {$x + $strap}] [expr {$core_right - $strap}] $core_right]
    foreach net {VDD OUT} {
        foreach {left right} $strap_x($net) {
            quelt::rect metal3 $left $y $right $core_top
        }
    }

    # Gate band across the active units
    set band_left [expr {$first_x + $unit_pitch / 2.0}]
    set band_right [expr {$last_x - $unit_pitch / 2.0}]
    quelt::rect metal1 $band_left $band_bottom $band_right $band_top

    # Bias strap from the band's centre to the top edge
    # Feed IBIAS into the band at the reference, so that no bias current flows along the band
    # and every gate sees the reference's own gate voltage.
    set band_y [expr {($band_bottom + $band_top) / 2.0}]
    set half_strap [expr {$bias_strap / 2.0}]
    quelt::via [expr {$center_x - 0.2}] [expr {$band_y - 0.15}] [expr {$center_x + 0.2}] \
        [expr {$band_y + 0.15}] metal1 metal3
    quelt::rect metal3 [expr {$center_x - $half_strap}] [expr {$band_y - 0.2}] \
        [expr {$center_x + $half_strap}] $core_top

    # Ports in subcircuit order
    if {!$part} {
        lassign $strap_x(VDD) left right
        quelt::label VDD metal3 $left $y $right $core_top
        quelt::label IBIAS metal3 [expr {$center_x - $half_strap}] $tap_inner_top \
            [expr {$center_x + $half_strap}] $core_top
        lassign $strap_x(OUT) left right
        quelt::label OUT metal3 $left $y $right $core_top
    }

    # Keep the straps for a block
    set pmirror::last [dict create VDD $strap_x(VDD) OUT $strap_x(OUT) \
        IBIAS [list [expr {$center_x - $half_strap}] [expr {$band_y - 0.2}] [expr {$center_x + $half_strap}] $core_top]]

    for {set row 0} {$row < $rows} {incr row} {
        set bottom $row_bottom($row)
        set top [expr {$bottom + $finger}]

        # Rails over the body: OUT on the outer side, VDD next to the gate band
        set outer_rail [list [expr {$bottom + $strip_inset}] [expr {$bottom + $strip_inset + $rail}]]
        set inner_rail [list [expr {$top - $strip_inset - $rail}] [expr {$top - $strip_inset}]]
        if {$gate($row) eq "up"} {
            set rail_y(OUT) $outer_rail
            set rail_y(VDD) $inner_rail
            set dummy_gate down
        } else {
            set rail_y(OUT) $inner_rail
            set rail_y(VDD) $outer_rail
            set dummy_gate up
        }
        foreach net {OUT VDD} {
            lassign $rail_y($net) rail_bottom rail_top
            quelt::rect metal2 [lindex $strap_x($net) 0] $rail_bottom [lindex $strap_x($net) 3] $rail_top

            # Rail onto both straps
            foreach {strap_left strap_right} $strap_x($net) {
                quelt::rect via2 [expr {$strap_left + 0.1}] [expr {$rail_bottom + 0.05}] \
                    [expr {$strap_right - 0.1}] [expr {$rail_top - 0.05}]
            }
        }

        # Tie the tap ring to the VDD rail where the rail crosses it
        lassign $rail_y(VDD) rail_bottom rail_top
        foreach tap_left [list [expr {$tap_inner_left - $tap}] $tap_inner_right] {
            quelt::rect via1 [expr {$tap_left + 0.1}] [expr {$rail_bottom + 0.05}] \
                [expr {$tap_left + $tap - 0.1}] [expr {$rail_top - 0.05}]
        }

        for {set column 0} {$column < $columns} {incr column} {
            set kind [lindex $order $column]
            set unit_x [expr {$first_x + $column * $unit_pitch}]
            set name $prefix[string tolower $kind]_${row}_$column
            pmirror::place $name $unit_x $bottom $options [expr {$kind eq "D" ? $dummy_gate : $gate($row)}]

            # Strips from left to right: sources at even places, drains at odd ones
            for {set k 0} {$k <= $fingers} {incr k} {
                set strip_x [expr {$unit_x + ($k - $fingers / 2.0) * $pitch}]
                if {$k % 2 == 0 || $kind eq "D"} {
                    set net VDD
                } elseif {$kind eq "O"} {
                    set net OUT
                } else {
                    set net ""
                }
                if {$net ne ""} {
                    lassign $rail_y($net) rail_bottom rail_top
                    quelt::rect via1 [expr {$strip_x - 0.1}] [expr {$rail_bottom + 0.05}] \
                        [expr {$strip_x + 0.1}] [expr {$rail_top - 0.05}]
                }

                # Reference drain straight onto the gate band
                if {$kind eq "R" && $k % 2} {
                    if {$gate($row) eq "up"} {
                        set from [expr {$top - $strip_inset - 0.1}]
                        set to [expr {$top + $bar_bottom + 0.05}]
                    } else {
                        set from [expr {$bottom - $bar_bottom - 0.05}]
                        set to [expr {$bottom + $strip_inset + 0.1}]
                    }
                    quelt::rect metal1 [expr {$strip_x - $strip_half}] $from [expr {$strip_x + $strip_half}] $to
                }
            }

            # Tie gate, drain and sources of a dummy together
            if {$kind eq "D"} {
                set reach [expr {$fingers / 2.0 * $pitch + $strip_half}]
                if {$dummy_gate eq "down"} {
                    set from [expr {$bottom - $bar_top}]
                    set to [expr {$bottom + $strip_inset + 0.1}]
                } else {
                    set from [expr {$top - $strip_inset - 0.1}]
                    set to [expr {$top + $bar_top}]
                }
                quelt::rect metal1 [expr {$unit_x - $reach}] $from [expr {$unit_x + $reach}] $to
            }
        }
    }
    return [list $x $y $core_right $core_top]
}
