# Switched MIM unit

namespace eval quelt::capunit {
    variable defaults {mim 7.6 switch 60 fingers 12 pulldown 1.0 resistor 20 pmos 1.0 ring 0.7 x 0 y 0
        prefix "" part 0 dummy 0}
    variable length 0.13
    variable last {}

    # Geometry of the kit's generators
    variable pitch 0.51
    variable gate_pad 0.37
    variable gate_cap 0.18
    variable pad_bottom 0.14
    variable well_margin 0.31
    variable plate_margin 0.6
    variable top_margin 0.8
    variable head 0.43
    variable head_via 0.19
    variable head_metal {0.005 0.375}
    variable implant 0.18

    # Own spacings
    variable ring_space 0.5
    variable half_gap 0.5
    variable via_clear 0.18
    variable stack_reach 0.15
    variable stack_cut 0.62
    variable via_pitch 0.41
    variable device_bottom 1.4
    variable rail_width 0.6
    variable rail_pitch 0.9
    variable band_gap 0.6
    variable lane_gap 0.5
    variable riser_gap 0.4
    variable resistor_gap 0.5
    variable top_gap 0.5
    variable tap 1.0
    variable tap_gap 0.44
    variable well_limit 3.0
}

# Refuse a coordinate off the 5 nm grid, because a via edge on a 2.5 nm point loses its cut
proc quelt::capunit::grid {args} {
    foreach value $args {
        if {abs([quelt::snap $value] - $value) > 1e-6} {
            error "capunit: edge at $value um is off the 5 nm grid"
        }
    }
}

# Paint a via stack whose edges lie on the grid
proc quelt::capunit::via {x1 y1 x2 y2 from to} {
    grid $x1 $y1 $x2 $y2
    quelt::via $x1 $y1 $x2 $y2 $from $to
}

# Check the sizes and return the derived ones
proc quelt::capunit::derive {options} {
    variable defaults
    variable plate_margin
    variable well_margin
    variable gate_pad
    variable gate_cap
    variable tap
    variable well_limit
    set options [dict merge $defaults $options]
    dict with options {}

    foreach name {mim switch pulldown resistor pmos x y} {
        set value [dict get $options $name]
        if {abs([quelt::snap $value] - $value) > 1e-9} {
            error "capunit: $name $value um is off the 5 nm grid"
        }
    }

    # Keep to the generator's limits, because it clamps a size without an error
    if {$mim < 2 || $mim > 30} {
        error "capunit: mim $mim um is outside the kit's 2 to 30 um"
    }
    if {$resistor < 0.5} {
        error "capunit: resistor length $resistor um is below the kit's 0.5 um"
    }

    # Split the switch into two halves, one each side of the centre line
    if {$fingers < 2 || $fingers % 2} {
        error "capunit: fingers $fingers must be even, half in each mirrored half of the switch"
    }
    set finger [expr {double($switch) / $fingers}]
    if {$finger < 1.4} {
        error "capunit: switch finger $finger um is below 1.4 um, which leaves no room for the vias of both nets"
    }
    if {abs([quelt::snap $finger] - $finger) > 1e-9} {
        error "capunit: switch finger $finger um is off the 5 nm grid"
    }

    # Centre the plates and the switch on the grid, since the kit's generators centre their devices
    foreach {name value} [list mim $mim "switch finger" $finger] {
        if {abs([quelt::snap [expr {$value / 2.0}]] - $value / 2.0) > 1e-9} {
            error "capunit: $name $value um puts its centre off the 5 nm grid; give it in steps of 10 nm"
        }
    }
    set plate [expr {$mim + 2 * $plate_margin}]

    # Fit each pull-down beside its plate, level with the plate's outer edge
    if {$pulldown < 0.5} {
        error "capunit: pulldown $pulldown um is below 0.5 um, which leaves no room for its drain via"
    }
    if {$pulldown + $gate_pad + $gate_cap > $plate + 1e-9} {
        error "capunit: pulldown $pulldown um does not fit beside the $plate um plate"
    }

    # Draw the pass device in two fingers so that it is symmetric
    set pass_finger [expr {$pmos / 2.0}]
    if {$pass_finger < 0.4} {
        error "capunit: pmos $pmos um gives fingers below 0.4 um, too short for the source vias"
    }
    if {abs([quelt::snap [expr {$pass_finger / 2.0}]] - $pass_finger / 2.0) > 1e-9} {
        error "capunit: pmos $pmos um puts its source vias off the 5 nm grid; give it in steps of 20 nm"
    }

    # Keep the n-well under 3 um, because a wider one grows a buried layer in the deck
    set well [expr {max($pass_finger, $tap) + 2 * $well_margin}]
    if {$well > $well_limit} {
        error "capunit: pmos $pmos um needs an n-well $well um tall, above $well_limit um"
    }

    dict set options finger $finger
    dict set options plate $plate
    dict set options pass_finger $pass_finger
    return $options
}

# Write the unit's devices into the subcircuit
proc quelt::capunit::subcircuit {options} {
    variable length
    set options [derive $options]
    dict with options {}

    quelt::netlist::port LP LN EN VB VDD VSS
    quelt::netlist::device CP cap_cmim {LP SP} [list w $mim l $mim]
    quelt::netlist::device CN cap_cmim {LN SN} [list w $mim l $mim]
    quelt::netlist::device SW sg13_lv_nmos {SP EN SN VSS} [list w $switch l $length ng $fingers]
    quelt::netlist::device DP sg13_lv_nmos {SP EN VSS VSS} [list w $pulldown l $length]
    quelt::netlist::device DN sg13_lv_nmos {SN EN VSS VSS} [list w $pulldown l $length]
    quelt::netlist::device RP rppd {SP PU VSS} [list w 0.5 l $resistor b 0]
    quelt::netlist::device RN rppd {SN PU VSS} [list w 0.5 l $resistor b 0]
    quelt::netlist::device PB sg13_lv_pmos {PU EN VB VDD} [list w $pmos l $length ng 2]
}

# Drop from an EN riser to Metal1
# Stretch the Metal2 pad along the riser to its minimum area.
proc quelt::capunit::riser_via {x y} {
    via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] metal1 metal3
    quelt::rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# Place a kit device with the lower left corner of its box on a grid point
proc quelt::capunit::place {model name parameters x y} {
    grid $x $y
    quelt::place $model $name $parameters $x $y
}

# Draw the unit and return its box for the guard ring
# The LP half (plate, resistor head, pull-down) lies above and left of the switch, and the
# LN half is its image under a half turn about the switch's centre, so that SP and SN see
# the same wiring. Only the bias band at the bottom is not symmetric.
proc quelt::capunit {args} {
    set options [capunit::derive $args]
    dict with options {}
    namespace upvar ::quelt::capunit length length pitch pitch gate_pad gate_pad gate_cap gate_cap \
        pad_bottom pad_bottom head_metal head_metal well_margin well_margin top_margin top_margin \
        head head head_via head_via half_gap half_gap via_clear via_clear stack_reach stack_reach \
        stack_cut stack_cut via_pitch via_pitch \
        device_bottom device_bottom rail_width rail_width rail_pitch rail_pitch band_gap band_gap \
        lane_gap lane_gap riser_gap riser_gap resistor_gap resistor_gap top_gap top_gap tap tap \
        tap_gap tap_gap implant implant ring_space ring_space
    set mos [list l $length conn_gates 1 gate_ring 0 full_metal 1 guard 0 doports 0 \
        viasrc 0 viadrn 0 viagate 0]

    # Columns from the centre line out
    set half_units [expr {$fingers / 2}]
    set half_width [expr {$half_units * $pitch + 0.3}]
    set body_half [expr {max($plate / 2.0, $half_gap + $half_width)}]
    set resistor_x [expr {$body_half + $lane_gap + 0.25}]
    set pulldown_inner [expr {$resistor_x + 0.25 + $resistor_gap}]
    set pulldown_outer [expr {$pulldown_inner + $pitch + 0.3}]
    set riser [expr {$pulldown_outer + $riser_gap + 0.15}]
    set core_half [expr {$riser + 0.15 + $ring_space}]
    set center [expr {$x + $core_half}]
    set ring_x [expr {$center + $core_half + $ring / 2.0}]

    # Bias band from the bottom up
    set band_bottom [expr {$y + $ring_space + $implant}]
    set pu_bottom [expr {$band_bottom + [lindex $head_metal 0]}]
    set pu_top [expr {$band_bottom + [lindex $head_metal 1]}]
    set device_y [expr {$y + $device_bottom}]
    set gate_top [expr {$device_y + $pass_finger + $pad_bottom + 0.3}]
    set rail_bottom [expr {max($gate_top, $device_y + $tap) + 0.3}]
    foreach net {VDD VB EN} {
        set rail($net) [list $rail_bottom [expr {$rail_bottom + $rail_width}]]
        set rail_bottom [expr {$rail_bottom + $rail_pitch}]
    }
    set en_y [expr {([lindex $rail(EN) 0] + [lindex $rail(EN) 1]) / 2.0}]
    set stack_bottom [expr {[lindex $rail(EN) 1] + $band_gap}]

    # Plates and switch above it, the resistors flush with the plates' outer edges
    set box_height [expr {$finger + 2 * $gate_pad}]
    set gap_half [expr {$box_height / 2.0 + $stack_reach}]
    set span [expr {$resistor + 2 * $head}]
    set extend [expr {max(0.0, $span - 2 * ($plate + $gap_half))}]
    set middle [expr {$stack_bottom + $extend + $plate + $gap_half}]
    set outer(1) [expr {$middle + $gap_half + $plate}]
    set outer(-1) [expr {$middle - $gap_half - $plate}]
    set core_top [expr {max($outer(1) + $top_gap, $outer(-1) + $span + $implant + $ring_space)}]

    # Rails, wide enough to abut the next unit over the ring
    set cell_left [expr {$x - $ring}]
    set cell_right [expr {$ring_x + $ring / 2.0}]
    foreach net {VDD VB} {
        lassign $rail($net) bottom top
        quelt::rect metal3 $cell_left $bottom $cell_right $top
    }
    set en_reach [expr {$riser + 0.15}]
    lassign $rail(EN) bottom top
    quelt::rect metal3 [expr {$center - $en_reach}] $bottom [expr {$center + $en_reach}] $top

    # PU line from the left resistor's foot to the right ring, where the right resistor's line comes down
    quelt::rect metal2 [expr {$center - $resistor_x - 0.15}] $pu_bottom [expr {$ring_x + 0.15}] $pu_top

    # Each half: +1 the LP half above and left, -1 the LN half below and right
    foreach v {1 -1} {
        set h [expr {-$v}]
        set suffix [expr {$v > 0 ? "p" : "n"}]
        set plate_near [expr {$middle + $v * $gap_half}]
        set plate_far $outer($v)
        set plate_bottom [expr {min($plate_near, $plate_far)}]
        set plate_side [expr {$center + $h * ($plate / 2.0 - 0.5)}]

        # Capacitor
        set plate_left [expr {$center - $plate / 2.0}]
        capunit::place cap_cmim ${prefix}cap_$suffix [list w $mim l $mim doports 0] $plate_left $plate_bottom
        if {!$part} {
            quelt::label [expr {$v > 0 ? "LP" : "LN"}] metal6 [expr {$plate_left + $top_margin}] \
                [expr {$plate_bottom + $top_margin}] [expr {$plate_left + $plate - $top_margin}] \
                [expr {$plate_bottom + $plate - $top_margin}]
        }

        # Resistor beside the plate, flush with the plate's outer edge
        set resistor_center [expr {$center + $h * $resistor_x}]
        set resistor_bottom [expr {$v > 0 ? $plate_far - $span : $plate_far}]
        capunit::place rppd ${prefix}resistor_$suffix [list w 0.5 l $resistor bar 0 guard 0 doports 0] \
            [expr {$resistor_center - 0.25}] $resistor_bottom

        # Head up to Metal5 and across to the plate, flush with its outer edge
        # Widen the pads to 0.4 um, because the head's own Metal2 is below the minimum area.
        set head_y [expr {$plate_far - $v * $head_via}]
        capunit::via [expr {$resistor_center - 0.1}] [expr {$head_y - 0.1}] \
            [expr {$resistor_center + 0.1}] [expr {$head_y + 0.1}] metal2 metal5
        foreach layer {metal2 metal3 metal4} {
            quelt::rect $layer [expr {$resistor_center - 0.2}] [expr {$head_y - 0.2}] \
                [expr {$resistor_center + 0.2}] [expr {$head_y + 0.2}]
        }
        quelt::rect metal5 [expr {$resistor_center + $h * 0.2}] [expr {$plate_far - $v * 0.4}] \
            $plate_side $plate_far

        # Foot down to the PU line, the right one over the ring
        set foot_y [expr {$plate_far - $v * ($span - $head_via)}]
        if {$v > 0} {
            quelt::rect metal2 [expr {$resistor_center - 0.15}] $pu_bottom [expr {$resistor_center + 0.15}] $foot_y
        } else {
            quelt::rect metal2 [expr {$resistor_center - 0.15}] [expr {$foot_y - 0.15}] [expr {$ring_x + 0.15}] \
                [expr {$foot_y + 0.15}]
            quelt::rect metal2 [expr {$ring_x - 0.15}] $pu_bottom [expr {$ring_x + 0.15}] [expr {$foot_y + 0.15}]
        }

        # Pull-down outside the resistor, level with the plate's outer edge, its gate pad toward the switch
        set device_height [expr {$pulldown + $gate_pad + $gate_cap}]
        set lower [expr {$v > 0 ? $plate_far - $device_height : $plate_far}]
        set device_left [expr {$v > 0 ? $center - $pulldown_outer : $center + $pulldown_inner}]
        set pads [expr {$v > 0 ? "topc 0 botc 1" : "topc 1 botc 0"}]
        capunit::place sg13_lv_nmos ${prefix}pulldown_$suffix [list w $pulldown nf 1 {*}$pads {*}$mos] \
            $device_left $lower
        set diffusion_near [expr {$v > 0 ? $lower + $gate_pad : $lower + $device_height - $gate_pad}]
        set diffusion_far [expr {$diffusion_near + $v * $pulldown}]
        set bar_y [expr {$v > 0 ? $lower + 0.15 : $lower + $device_height - 0.15}]
        set drain_x [expr {$center + $h * ($pulldown_inner + 0.15)}]
        set source_x [expr {$center + $h * ($pulldown_outer - 0.15)}]
        set riser_x [expr {$center + $h * $riser}]
        set riser_top($v) [expr {$bar_y + 0.15}]

        # Drain across to the resistor head on Metal1, so that both share the head's stack
        quelt::rect metal1 [expr {$drain_x + $h * 0.13}] [expr {$plate_far - $v * 0.335}] $resistor_center \
            [expr {$plate_far - $v * 0.045}]

        # Source out into the ring
        set jumper_far [expr {$diffusion_far - $v * 0.07}]
        set jumper_near [expr {$jumper_far - $v * 0.3}]
        set jumper_y [expr {($jumper_near + $jumper_far) / 2.0}]
        quelt::rect metal1 $source_x $jumper_near [expr {$center + $h * ($core_half + 0.1)}] $jumper_far

        # Gate out to the EN riser
        quelt::rect metal1 [expr {$source_x - $h * 0.15}] [expr {$bar_y - 0.08}] [expr {$riser_x + $h * 0.15}] \
            [expr {$bar_y + 0.08}]
        capunit::riser_via $riser_x $bar_y

        # Tie a dummy's EN riser to the lower source jumper, which it passes
        if {$dummy && $v < 0} {
            capunit::riser_via $riser_x $jumper_y
        }
    }

    # Switch
    # Build it from two halves that a half turn maps onto each other with SP and SN swapped,
    # so that each plate sees the same switch. A mirror cannot do this, since no SP or SN
    # metal could then cross the centre line.
    set switch_bottom [expr {$middle - $box_height / 2.0}]
    set switch_top [expr {$middle + $box_height / 2.0}]
    foreach side {-1 1} {
        set suffix [expr {$side < 0 ? "p" : "n"}]
        set left [expr {$side < 0 ? $center - $half_gap - $half_width : $center + $half_gap}]
        capunit::place sg13_lv_nmos ${prefix}switch_$suffix \
            [list w $finger nf $half_units topc 1 botc 1 {*}$mos] $left $switch_bottom

        # Flatten the half in place so that its strips can be trimmed below
        select cell ${prefix}switch_$suffix
        flatten -doinplace
        select clear

        # Take SP strips up through the top gate bar and SN strips down through the bottom one
        set bar_cuts [expr {int(($finger / 2.0 - 0.12 - $via_clear + 0.21 + 1e-9) / $via_pitch)}]
        set bar_length [expr {$bar_cuts * $via_pitch - 0.21}]
        set contact_length [expr {$finger - 0.14}]
        set contact_cuts [expr {int(($contact_length + 0.18 + 1e-9) / 0.34)}]
        set end_cap [expr {($contact_length - $contact_cuts * 0.34 + 0.18) / 2.0}]
        set end_keep [expr {$end_cap < 0.05 - 1e-9 ? $end_cap + 0.21 : 0.0}]
        for {set k 0} {$k <= $half_units} {incr k} {
            set strip_x [expr {$left + 0.15 + $k * $pitch}]
            set outer_index [expr {$side < 0 ? $k : $half_units - $k}]
            set direction [expr {($outer_index % 2 == 0) == ($side < 0) ? 1 : -1}]
            lappend columns($direction) $strip_x

            # Trim the strip's Metal1 to the contact's width, and to the via's enclosure beside its via
            # Do this because the kit's 0.26 um strips face the other net's strips 0.25 um away,
            # which puts most of the wiring capacitance straight across the open switch. Keep both
            # ends whole where the centred column of cuts leaves an end cut under 0.05 um from the
            # strip's end, since that cut then needs its side enclosure.
            set strip_end [expr {$finger / 2.0 - 0.07 - $end_keep}]
            set via_start [expr {$finger / 2.0 - 0.12 - $bar_length - 0.05}]
            foreach {half from to} [list 0.08 [expr {-$strip_end}] $via_start 0.11 $via_start $strip_end] {
                if {$to - $from < 1e-9} {
                    continue
                }
                set low [quelt::snap [expr {$middle + min($direction * $from, $direction * $to)}]]
                set high [quelt::snap [expr {$middle + max($direction * $from, $direction * $to)}]]
                foreach {edge_from edge_to} [list [expr {$strip_x - 0.13}] [expr {$strip_x - $half}] \
                    [expr {$strip_x + $half}] [expr {$strip_x + 0.13}]] {
                    box values [quelt::snap $edge_from] $low [quelt::snap $edge_to] $high
                    erase metal1
                }
            }

            # Via bar at the strip's outer end, as short as its cuts allow, then a column over the gate bar
            set end [expr {$middle + $direction * ($finger / 2.0 - 0.12)}]
            set inner [expr {$end - $direction * $bar_length}]
            capunit::grid [expr {$strip_x - 0.1}] $inner $end
            quelt::rect via1 [expr {$strip_x - 0.1}] $inner [expr {$strip_x + 0.1}] $end
            set box_edge [expr {$middle + $direction * $box_height / 2.0}]
            quelt::rect metal2 [expr {$strip_x - 0.13}] [expr {$inner - $direction * 0.05}] \
                [expr {$strip_x + 0.13}] [expr {$box_edge + $direction * 0.05}]

            # Stack two by two cuts up to the plate's Metal5 margin, because each cut adds 9 ohm in series with the tank
            set near [expr {$box_edge + $direction * 0.05}]
            set far [expr {$near + $direction * $stack_cut}]
            capunit::via [expr {$strip_x - $stack_cut / 2.0}] [expr {min($near, $far)}] \
                [expr {$strip_x + $stack_cut / 2.0}] [expr {max($near, $far)}] metal2 metal5
        }
    }

    # Bridge the stacks along the switch where some lie beyond the plate's edge
    # Run one bar under all of them, because a bar that stops short of a pad inside the plate leaves a notch.
    foreach direction {1 -1} {
        set box_edge [expr {$middle + $direction * $box_height / 2.0}]
        set reach [expr {$stack_cut / 2.0 + 0.05}]
        set first [expr {[tcl::mathfunc::min {*}$columns($direction)] - $reach}]
        set last [expr {[tcl::mathfunc::max {*}$columns($direction)] + $reach}]
        if {$first < $center - $plate / 2.0 - 1e-9 || $last > $center + $plate / 2.0 + 1e-9} {
            quelt::rect metal5 $first $box_edge $last [expr {$box_edge + $direction * ($stack_cut + 0.1)}]
        }
    }

    # Join the gate bars of the halves, and take both out to the EN risers
    foreach bar_y [list [expr {$switch_bottom + 0.15}] [expr {$switch_top - 0.15}]] {
        quelt::rect metal1 [expr {$center - $riser - 0.15}] [expr {$bar_y - 0.08}] \
            [expr {$center + $riser + 0.15}] [expr {$bar_y + 0.08}]
        foreach h {-1 1} {
            capunit::riser_via [expr {$center + $h * $riser}] $bar_y
        }
    }

    # EN risers from the rail, the left one up to its pull-down and the right one up to the switch
    foreach h {-1 1} v {1 -1} {
        set riser_x [expr {$center + $h * $riser}]
        quelt::rect metal3 [expr {$riser_x - 0.15}] [lindex $rail(EN) 0] [expr {$riser_x + 0.15}] \
            [expr {max($riser_top($v), $switch_top)}]
    }

    # Pass device and its n-well taps
    set pass_top [expr {$device_y + $pass_finger}]
    capunit::place sg13_lv_pmos ${prefix}pass [list w $pass_finger nf 2 topc 1 botc 0 {*}$mos] \
        [expr {$center - 0.97}] [expr {$device_y - $well_margin}]
    set well_left [expr {$center - 0.66 - $tap_gap - $tap - $well_margin}]
    set well_top [expr {max($pass_top, $device_y + $tap) + $well_margin}]
    quelt::rect nwell $well_left [expr {$device_y - $well_margin}] \
        [expr {2 * $center - $well_left}] $well_top
    foreach side {-1 1} {
        set tap_inner [expr {$center + $side * (0.66 + $tap_gap)}]
        set tap_outer [expr {$tap_inner + $side * $tap}]
        quelt::rect nsd $tap_inner $device_y $tap_outer [expr {$device_y + $tap}]
        quelt::rect nsc [expr {$tap_inner + $side * 0.07}] [expr {$device_y + 0.07}] \
            [expr {$tap_outer - $side * 0.07}] [expr {$device_y + $tap - 0.07}]
        quelt::rect metal1 $tap_inner $device_y $tap_outer [expr {$device_y + $tap}]

        # Tap up to the VDD rail
        set tap_x [expr {($tap_inner + $tap_outer) / 2.0}]
        set tap_y [expr {$device_y + $tap / 2.0}]
        set vdd_y [expr {([lindex $rail(VDD) 0] + [lindex $rail(VDD) 1]) / 2.0}]
        capunit::via [expr {$tap_x - 0.1}] [expr {$tap_y - 0.1}] [expr {$tap_x + 0.1}] \
            [expr {$tap_y + 0.1}] metal1 metal2
        quelt::rect metal2 [expr {$tap_x - 0.13}] $tap_y [expr {$tap_x + 0.13}] $vdd_y
        capunit::via [expr {$tap_x - 0.1}] [expr {$vdd_y - 0.1}] [expr {$tap_x + 0.1}] \
            [expr {$vdd_y + 0.1}] metal2 metal3

        # Source up to the VB rail
        set source_x [expr {$center + $side * $pitch}]
        set source_y [expr {$device_y + $pass_finger / 2.0}]
        set vb_y [expr {([lindex $rail(VB) 0] + [lindex $rail(VB) 1]) / 2.0}]
        capunit::via [expr {$source_x - 0.1}] [expr {$source_y - 0.1}] [expr {$source_x + 0.1}] \
            [expr {$source_y + 0.1}] metal1 metal2
        quelt::rect metal2 [expr {$source_x - 0.13}] $source_y [expr {$source_x + 0.13}] $vb_y
        capunit::via [expr {$source_x - 0.1}] [expr {$vb_y - 0.1}] [expr {$source_x + 0.1}] \
            [expr {$vb_y + 0.1}] metal2 metal3
    }

    # Drain down to the PU line
    set pu_y [expr {($pu_bottom + $pu_top) / 2.0}]
    quelt::rect metal1 [expr {$center - 0.13}] [expr {$pu_y - 0.15}] [expr {$center + 0.13}] \
        [expr {$device_y + 0.1}]
    capunit::via [expr {$center - 0.1}] [expr {$pu_y - 0.1}] [expr {$center + 0.1}] \
        [expr {$pu_y + 0.1}] metal1 metal2

    # Gate up to the EN rail
    set pad_y [expr {$pass_top + $pad_bottom + 0.05}]
    capunit::via [expr {$center - 0.1}] $pad_y [expr {$center + 0.1}] [expr {$pad_y + 0.2}] metal1 metal2
    quelt::rect metal2 [expr {$center - 0.13}] $pad_y [expr {$center + 0.13}] $en_y
    capunit::via [expr {$center - 0.1}] [expr {$en_y - 0.1}] [expr {$center + 0.1}] \
        [expr {$en_y + 0.1}] metal2 metal3

    # Tie a dummy's top plates to the ring above the right lane
    # Join both plates on TopMetal2 and drop to the ring's Metal1 where the TopMetal1 pad keeps its
    # spacing to the plates, because a floating plate leaves a node that only capacitors hold, which
    # stalls the operating point. Keep off the corner, where a bank's VB strap runs on Metal5.
    if {$dummy} {
        set tie_x [expr {$center + $plate / 2.0 + 1.85}]
        set tie_y [expr {$core_top + $ring / 2.0}]
        capunit::via [expr {$tie_x - 0.1}] [expr {$tie_y - 0.1}] [expr {$tie_x + 0.1}] \
            [expr {$tie_y + 0.1}] metal1 metal5
        foreach layer {metal2 metal3 metal4} {
            quelt::rect $layer [expr {$tie_x - 0.2}] [expr {$tie_y - 0.2}] [expr {$tie_x + 0.2}] \
                [expr {$tie_y + 0.2}]
        }
        quelt::rect metal5 [expr {$tie_x - 0.31}] [expr {$tie_y - 0.31}] [expr {$tie_x + 0.31}] \
            [expr {$tie_y + 0.31}]
        box values [quelt::snap [expr {$tie_x - 0.31}]] [quelt::snap [expr {$tie_y - 0.31}]] \
            [quelt::snap [expr {$tie_x + 0.31}]] [quelt::snap [expr {$tie_y + 0.31}]]
        paint via5
        quelt::rect metal6 [expr {$tie_x - 1.0}] [expr {$tie_y - 1.0}] [expr {$tie_x + 1.0}] \
            [expr {$tie_y + 1.0}]
        set metal_left [expr {$center - $plate / 2.0 + $top_margin}]
        set metal_right [expr {$center + $plate / 2.0 - $top_margin}]
        set tie_boxes [list [list [expr {$tie_x - 0.95}] [expr {$tie_y - 0.95}] [expr {$tie_x + 0.95}] \
            [expr {$tie_y + 0.95}]] \
            [list $metal_left [expr {$outer(1) - $top_margin - 1.9}] $metal_right [expr {$outer(1) - $top_margin}]] \
            [list $metal_left [expr {$outer(-1) + $top_margin}] $metal_right [expr {$outer(-1) + $top_margin + 1.9}]]]
        foreach tie $tie_boxes {
            box values {*}[lmap value $tie {quelt::snap $value}]
            paint via6
        }
        set sheet [list $metal_left [expr {$outer(-1) + $top_margin}] [expr {$tie_x + 1.0}] [expr {$tie_y + 1.0}]]
        quelt::rect metal7 {*}$sheet
    } else {
        set sheet {}
    }

    # Keep the geometry for a bank
    set capunit::last [dict create center $center core_half $core_half core_top $core_top \
        rails [array get rail] en_reach $en_reach plate $plate switch_y $middle \
        lp_bottom [expr {$middle + $gap_half}] lp_top $outer(1) ln_bottom $outer(-1) \
        ln_top [expr {$middle - $gap_half}] top_margin $top_margin sheet $sheet]

    # Ports
    if {!$part} {
        foreach net {EN VB VDD} {
            lassign $rail($net) bottom top
            set reach [expr {$net eq "EN" ? $en_reach : $core_half}]
            quelt::label $net metal3 [expr {$center - $reach}] $bottom [expr {$center + $reach}] $top
        }
        capunit::subcircuit $options
    }

    return [list $x $y [expr {$center + $core_half}] $core_top]
}
