# Cross-coupled NMOS pair

namespace eval quelt::ccpair {
    # Geometry of the kit's two-finger sg13_lv_nmos, from its generator
    variable contact_to_gate 0.38
    variable strip_half 0.13
    variable strip_below 0.025
    variable strip_short 0.165
    variable pad_bottom 0.02
    variable pad_top 0.23
    variable diffusion_gap 0.22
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

# Draw the pair and return its box for the guard ring
proc quelt::ccpair {args} {
    set options [dict merge {width 150 length 0.13 fingers 40 rows 2 rail 0.5 strap 1.0 x 0 y 0} $args]
    dict with options {}
    namespace upvar ::quelt::ccpair contact_to_gate contact_to_gate \
        strip_half strip_half strip_below strip_below strip_short strip_short \
        pad_bottom pad_bottom pad_top pad_top diffusion_gap diffusion_gap

    if {$fingers % (2 * $rows)} {
        error "ccpair: fingers $fingers must fill $rows rows of two-finger units"
    }
    set finger [expr {double($width) / $fingers}]
    if {$finger < 0.15} {
        error "ccpair: finger width $finger um is below the kit's 0.15 um"
    }
    if {abs([quelt::snap $finger] - $finger) > 1e-9} {
        error "ccpair: finger width $finger um is off the 5 nm grid"
    }
    set units [expr {$fingers / $rows}]
    set order [ccpair::pattern $units $rows]

    # Unit and row geometry
    set pitch [expr {$length + $contact_to_gate}]
    set half_width [expr {$pitch + 0.15}]
    set step [expr {ceil((2 * $half_width + $diffusion_gap) * 100) / 100.0}]
    set half [expr {$finger / 2.0}]
    set row_pitch [expr {ceil(($finger + 3.375) * 100) / 100.0}]

    # Keep the drain rails at the finger ends, because LP and LN rails side by side
    # over the body added 40 fF across the tank.
    set rail_height $rail
    if {$finger - 0.2 - 2 * $rail_height < 0.3} {
        error "ccpair: finger width $finger um leaves no room for two drain rails"
    }
    set parameters [list w $finger l $length nf 2 m 1 topc 1 botc 0 \
        conn_gates 1 gate_ring 0 full_metal 1 guard 0 doports 0 \
        viasrc 0 viadrn 0 viagate 0]

    # Columns: dummies at both ends of every row, two straps beside them
    set strap_gap 2.0
    set margin [expr {2 * ($strap + $strap_gap) + 0.5}]
    set columns [expr {$units + 2}]
    set first_x [expr {$x + $margin + $half_width}]
    set last_x [expr {$first_x + ($columns - 1) * $step}]
    set core_left $x
    set core_right [expr {$last_x + $half_width + $margin}]

    # Straps: LP inside on the left and outside on the right, LN the other way
    set inner_left [expr {$first_x - $half_width - 0.5 - $strap}]
    set outer_left [expr {$inner_left - $strap_gap - $strap}]
    set inner_right [expr {$last_x + $half_width + 0.5}]
    set outer_right [expr {$inner_right + $strap + $strap_gap}]
    set span(LP) [list $inner_left [expr {$outer_right + $strap}]]
    set span(LN) [list $outer_left [expr {$inner_right + $strap}]]

    # Straps and ports
    set top_row [expr {$y + 0.825 + $half + ($rows - 1) * $row_pitch}]
    set strap_bottom [expr {$y + 0.825 - 0.3}]
    set strap_top [expr {$top_row + $half + 2.15}]
    foreach strap_left [list $inner_left $outer_left $inner_right $outer_right] {
        quelt::rect metal3 $strap_left $strap_bottom [expr {$strap_left + $strap}] $strap_top
    }
    quelt::label LP metal3 $inner_left $strap_bottom [expr {$inner_left + $strap}] $strap_top
    quelt::label LN metal3 $outer_left $strap_bottom [expr {$outer_left + $strap}] $strap_top
    quelt::netlist::port VSS

    set counter(A) 0
    set counter(B) 0
    for {set row 0} {$row < $rows} {incr row} {
        set center [expr {$y + 0.825 + $half + $row * $row_pitch}]

        # VSS bus under the row
        quelt::rect metal1 $core_left [expr {$center - $half - 0.825}] \
            $core_right [expr {$center - $half - 0.325}]

        # Rails: drains over the body, gates above the pads
        # Swap LP and LN rails in every other row, because the outer rails lie next to
        # a VSS bus and one order in every row left LN 15 % above LP in capacitance to VSS.
        set drain_rail(LN) [list [expr {$center - $half}] [expr {$center - $half + $rail_height}]]
        set drain_rail(LP) [list [expr {$center + $half - 0.2 - $rail_height}] [expr {$center + $half - 0.2}]]
        set gate_rail(LP) [list [expr {$center + $half + 0.45}] [expr {$center + $half + 0.75}]]
        set gate_rail(LN) [list [expr {$center + $half + 1.85}] [expr {$center + $half + 2.15}]]
        if {$row % 2} {
            lassign [list $drain_rail(LN) $drain_rail(LP)] drain_rail(LP) drain_rail(LN)
            lassign [list $gate_rail(LN) $gate_rail(LP)] gate_rail(LP) gate_rail(LN)
        }
        foreach net {LP LN} {
            foreach rail [list $drain_rail($net) $gate_rail($net)] {
                lassign $span($net) left right
                quelt::rect metal2 $left [lindex $rail 0] $right [lindex $rail 1]
            }
        }

        # Units and dummies
        for {set column 0} {$column < $columns} {incr column} {
            set unit_x [expr {$first_x + $column * $step}]
            set dummy [expr {$column == 0 || $column == $columns - 1}]
            if {$dummy} {
                set name dummy_${row}_$column
            } else {
                set device [lindex $order $row [expr {$column - 1}]]
                set name unit_[string tolower $device][incr counter($device)]
            }
            quelt::mos sg13_lv_nmos $name $unit_x $center $parameters

            # Sources down to the bus
            set strip_bottom [expr {$center - $half - $strip_below}]
            set strip_top [expr {$center + $half - $strip_short}]
            set bus_top [expr {$center - $half - 0.325}]
            foreach offset [expr {$dummy ? [list -$pitch 0 $pitch] : [list -$pitch $pitch]}] {
                set strip_x [expr {$unit_x + $offset}]
                quelt::rect metal1 [expr {$strip_x - $strip_half}] [expr {$bus_top - 0.05}] \
                    [expr {$strip_x + $strip_half}] [expr {$strip_bottom + 0.05}]
            }

            if {$dummy} {
                # Tie gate, drain and sources of the dummy together
                quelt::rect metal1 [expr {$unit_x - $pitch - $strip_half}] [expr {$strip_top - 0.1}] \
                    [expr {$unit_x + $pitch + $strip_half}] [expr {$center + $half + $pad_top}]
                continue
            }

            # Drain onto its rail
            lassign [ccpair::nets $device] drain gate
            lassign $drain_rail($drain) rail_bottom rail_top
            quelt::rect via1 [expr {$unit_x - 0.1}] [expr {$rail_bottom + 0.05}] \
                [expr {$unit_x + 0.1}] [expr {$rail_top - 0.05}]

            # Gate up to the other device's drain net
            lassign $gate_rail($gate) rail_bottom rail_top
            quelt::rect metal1 [expr {$unit_x - 0.15}] [expr {$center + $half + $pad_bottom + 0.05}] \
                [expr {$unit_x + 0.15}] $rail_top
            quelt::rect via1 [expr {$unit_x - 0.1}] [expr {$rail_bottom + 0.05}] \
                [expr {$unit_x + 0.1}] [expr {$rail_top - 0.05}]

            quelt::netlist::device M[string tolower $device]$counter($device) sg13_lv_nmos \
                [list $drain $gate VSS VSS] [list w [expr {2 * $finger}] l $length ng 2]
        }

        # Rails onto the straps
        foreach net {LP LN} {
            foreach rail [list $drain_rail($net) $gate_rail($net)] {
                lassign $rail rail_bottom rail_top
                foreach strap_left [expr {$net eq "LP" ? [list $inner_left $outer_right] : [list $outer_left $inner_right]}] {
                    quelt::rect via2 [expr {$strap_left + 0.1}] [expr {$rail_bottom + 0.05}] \
                        [expr {$strap_left + $strap - 0.1}] [expr {$rail_top - 0.05}]
                }
            }
        }
    }

    return [list $core_left $y $core_right [expr {$strap_top + 0.4}]]
}
