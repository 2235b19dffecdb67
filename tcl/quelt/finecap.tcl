# Fine-tuning array

namespace eval quelt::finecap {
    variable defaults {elements 4 mim 16 width 2 length 3 fingers 1 resistor 20
        taps {19 19 14 12} ladder 20 unit 8 x 0 y 0}

    # Geometry of the kit's generators
    variable plate_margin 0.6
    variable top_margin 0.8
    variable head 0.43
    variable head_via 0.19
    variable resistor_width 0.5
    variable gate_pitch 0.38
    variable strip_edge 0.15
    variable active_bottom 0.18
    variable contact_rise 0.32
    variable contact_height 0.16
    variable box_extra 0.55

    # Own spacings
    variable tie 0.7
    variable tie_gap 0.8
    variable spine_gap 0.3
    variable pair_inset 1.0
    variable pad_rise 0.8
    variable plate_gap 0.6
    variable resistor_gap 1.0
    variable lane_gap 0.8
    variable lane_pitch 0.9
    variable ring_space 0.6
    variable ladder_pitch 1.3
    variable row_gap 1.0
    variable top_inset 0.2
    variable rail_width 0.6
    variable rail_gap 0.9
    variable wire 0.3
    variable wire_pitch 0.8
    variable bar_gap 0.2
    variable strap 4.0

    # Ladder limit at the typical sheet resistance of rppd
    variable sheet 260.0
    variable current_limit 20e-6
    variable supply 1.2
}

# Check the sizes and return them with the vertical plan
proc quelt::finecap::derive {options} {
    variable defaults
    variable head
    variable head_via
    variable resistor_width
    variable plate_margin
    variable gate_pitch
    variable tie
    variable tie_gap
    variable plate_gap
    variable resistor_gap
    variable lane_gap
    variable ladder_pitch
    variable row_gap
    variable top_inset
    variable rail_width
    variable rail_gap
    variable wire_pitch
    variable sheet
    variable current_limit
    variable supply
    set options [dict merge $defaults $options]
    dict with options {}

    foreach name {mim width length resistor unit} {
        set value [dict get $options $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "finecap: $name '$value' is not a positive size"
        }
        if {abs([quelt::snap $value] - $value) > 1e-9} {
            error "finecap: $name $value um is off the 5 nm grid"
        }
    }
    foreach name {elements fingers ladder} {
        set value [dict get $options $name]
        if {![string is integer -strict $value] || $value < 1} {
            error "finecap: $name '$value' is not a positive count"
        }
    }

    # Keep to the generator's limits, because it clamps a size without an error
    if {$mim < 2 || $mim > 30} {
        error "finecap: mim $mim um is outside the kit's 2 to 30 um"
    }
    if {$resistor < 0.5 || $unit < 0.5} {
        error "finecap: resistor $resistor um or ladder unit $unit um is below the kit's 0.5 um"
    }
    set finger [expr {double($width) / $fingers}]
    if {$finger < 0.15} {
        error "finecap: varactor finger $finger um is below the kit's 0.15 um"
    }
    if {abs([quelt::snap $finger] - $finger) > 1e-9} {
        error "finecap: varactor finger $finger um is off the 5 nm grid"
    }

    # Keep room for a via over each gate's pad
    if {$length < 0.5} {
        error "finecap: varactor length $length um leaves no room for the vias over its gate pad"
    }

    # Check the ladder and its taps
    if {$ladder < 2} {
        error "finecap: ladder of $ladder units gives no tap"
    }
    if {[llength $taps] != $elements} {
        error "finecap: [llength $taps] taps for $elements elements a side"
    }
    foreach tap $taps {
        if {![string is integer -strict $tap] || $tap < 1 || $tap >= $ladder} {
            error "finecap: tap '$tap' is no junction of a ladder of $ladder units"
        }
    }
    set unit_resistance [expr {$sheet * $unit / $resistor_width}]
    set current [expr {$supply / ($ladder * $unit_resistance)}]
    if {$current > $current_limit} {
        error "finecap: ladder draws [format %.1f [expr {$current * 1e6}]] uA at $supply V,\
            above [format %.0f [expr {$current_limit * 1e6}]] uA; use more or longer units"
    }

    # Columns from the centre line out, the lanes outside the ladder
    set finger_pitch [expr {$length + $gate_pitch}]
    set pair_width [expr {2 * $fingers * $finger_pitch + 0.3}]
    set tie_inner [expr {$pair_width / 2.0 + $tie_gap}]
    set plate [expr {$mim + 2 * $plate_margin}]
    set plate_inner [expr {$tie_inner + $tie + $plate_gap}]
    set plate_outer [expr {$plate_inner + $plate}]
    set resistor_column [expr {$plate_outer + $resistor_gap + $resistor_width / 2.0}]
    set ladder_half [expr {$ladder * $ladder_pitch / 2.0}]
    set lane_first [expr {max($resistor_column + $resistor_width / 2.0, $ladder_half) + $lane_gap}]

    # Ladder band above the VDD rail, one tap wire a distinct tap across it
    set start [expr {$y + $rail_gap + $rail_width + $rail_gap}]
    set band [expr {$unit + 2 * $head}]
    set distinct [lsort -integer -unique $taps]
    set wires {}
    set level [expr {$start + 2 * $head + 0.3}]
    foreach tap $distinct {
        lappend wires $tap $level
        set level [expr {$level + $wire_pitch}]
    }
    if {$level - $wire_pitch > $start + $band - 2 * $head - 0.3} {
        error "finecap: [llength $distinct] distinct taps do not fit across a ladder unit of $unit um"
    }

    # Rows above the inner ring's lower side
    set tie_bottom [expr {$start + $band + $rail_gap}]
    set rows_start [expr {$tie_bottom + $tie + $rail_gap}]
    set resistor_height [expr {$resistor + 2 * $head}]
    set content [expr {max($plate, $resistor_height + $top_inset)}]
    set row_pitch [expr {$content + $row_gap}]
    set rows {}
    for {set row 0} {$row < $elements} {incr row} {
        set top [expr {$rows_start + $row * $row_pitch + $content}]
        lappend rows [dict create top $top tap [lindex $taps $row] \
            bottom_head [expr {$top - $top_inset - $resistor_height + $head_via}] \
            top_head [expr {$top - $top_inset - $head_via}]]
    }

    dict set options finger $finger
    dict set options finger_pitch $finger_pitch
    dict set options pair_width $pair_width
    dict set options tie_inner $tie_inner
    dict set options plate $plate
    dict set options plate_inner $plate_inner
    dict set options plate_outer $plate_outer
    dict set options resistor_column $resistor_column
    dict set options lane_first $lane_first
    dict set options ladder_half $ladder_half
    dict set options current $current
    dict set options start $start
    dict set options band $band
    dict set options wires $wires
    dict set options tie_bottom $tie_bottom
    dict set options rows $rows
    dict set options content_top [dict get [lindex $rows end] top]
    return $options
}

# Write the array's devices into the subcircuit
proc quelt::finecap::subcircuit {options} {
    set options [derive $options]
    dict with options {}

    quelt::netlist::port LP LN VTUNE VDD VSS

    # Ladder from VSS to VDD, junction k at k/ladder of VDD
    for {set k 1} {$k <= $ladder} {incr k} {
        set low [expr {$k == 1 ? "VSS" : "T[expr {$k - 1}]"}]
        set high [expr {$k == $ladder ? "VDD" : "T$k"}]
        quelt::netlist::device L$k rppd [list $low $high VSS] [list w 0.5 l $unit b 0]
    }

    # Elements, the LP half first
    foreach side {P N} {
        set index 0
        foreach tap $taps {
            incr index
            set gate G$side$index
            quelt::netlist::device C$side$index cap_cmim [list L$side $gate] [list w $mim l $mim]
            quelt::netlist::device R$side$index rppd [list $gate T$tap VSS] [list w 0.5 l $resistor b 0]
            quelt::netlist::device M$side$index sg13_lv_nmos [list VTUNE $gate VTUNE VSS] \
                [list w $width l $length ng $fingers]
        }
    }
}

# Draw the array and return its box for the guard ring
proc quelt::finecap {args} {
    set options [finecap::derive $args]
    dict with options {}
    quelt::netlist::port LP LN VTUNE VDD VSS
    namespace upvar ::quelt::finecap plate_margin plate_margin top_margin top_margin \
        head head head_via head_via resistor_width resistor_width gate_pitch gate_pitch \
        strip_edge strip_edge active_bottom active_bottom contact_rise contact_rise \
        contact_height contact_height box_extra box_extra tie tie tie_gap tie_gap \
        plate_gap plate_gap resistor_gap resistor_gap lane_gap lane_gap lane_pitch lane_pitch \
        ring_space ring_space ladder_pitch ladder_pitch top_inset top_inset \
        rail_width rail_width rail_gap rail_gap wire wire bar_gap bar_gap strap strap \
        spine_gap spine_gap pair_inset pair_inset pad_rise pad_rise

    # Columns from the centre line out
    set pair_height [expr {$finger + $box_extra}]
    set distinct [dict keys $wires]
    set lane_last [expr {$lane_first + ([llength $distinct] - 1) * $lane_pitch}]
    set core_half [expr {max($lane_last + $wire / 2.0 + $ring_space, $ladder_half + $ring_space)}]
    set center [expr {$x + $core_half}]
    foreach tap $distinct {
        set lane($tap) [expr {$lane_first + [lsearch $distinct $tap] * $lane_pitch}]
    }

    # Rails below and above the rows
    set vdd_bottom [expr {$y + $rail_gap}]
    set vtune_bottom [expr {$content_top + $rail_gap}]
    set core_top [expr {$vtune_bottom + $rail_width + $rail_gap}]
    set vdd_y [expr {$vdd_bottom + $rail_width / 2.0}]
    set vtune_y [expr {$vtune_bottom + $rail_width / 2.0}]
    foreach bottom [list $vdd_bottom $vtune_bottom] {
        quelt::rect metal3 [expr {$center - $core_half}] $bottom [expr {$center + $core_half}] \
            [expr {$bottom + $rail_width}]
    }

    # Ladder units side by side, the VSS end at the left
    for {set k 1} {$k <= $ladder} {incr k} {
        set unit_x($k) [expr {$center + ($k - ($ladder + 1) / 2.0) * $ladder_pitch}]
        quelt::place rppd ladder_$k [list w 0.5 l $unit bar 0 guard 0 doports 0] \
            [expr {$unit_x($k) - $resistor_width / 2.0}] $start
    }
    set head_low [expr {$start + $head_via}]
    set head_high [expr {$start + $band - $head_via}]

    # Jumpers between units, at the top after an odd unit and at the bottom after an even one
    # Widen them to 0.4 um, because the generator's head Metal2 is below the minimum area.
    for {set k 1} {$k < $ladder} {incr k} {
        set junction($k) [expr {$k % 2 ? $head_high : $head_low}]
        quelt::rect metal2 [expr {$unit_x($k) - 0.2}] [expr {$junction($k) - 0.2}] \
            [expr {$unit_x([expr {$k + 1}]) + 0.2}] [expr {$junction($k) + 0.2}]
    }

    # Ladder ends: VSS down to the ring, VDD down to its rail
    set vdd_end [expr {$ladder % 2 ? $head_high : $head_low}]
    quelt::rect metal1 [expr {$unit_x(1) - 0.23}] [expr {$y - 0.1}] [expr {$unit_x(1) + 0.23}] \
        [expr {$head_low + 0.1}]
    quelt::rect metal2 [expr {$unit_x(1) - 0.2}] [expr {$head_low - 0.2}] \
        [expr {$unit_x(1) + 0.2}] [expr {$head_low + 0.2}]
    quelt::via [expr {$unit_x($ladder) - 0.1}] [expr {$vdd_end - 0.1}] \
        [expr {$unit_x($ladder) + 0.1}] [expr {$vdd_end + 0.1}] metal2 metal3
    quelt::rect metal2 [expr {$unit_x($ladder) - 0.2}] [expr {$vdd_end - 0.2}] \
        [expr {$unit_x($ladder) + 0.2}] [expr {$vdd_end + 0.2}]
    quelt::rect metal3 [expr {$unit_x($ladder) - 0.15}] $vdd_y [expr {$unit_x($ladder) + 0.15}] \
        [expr {$vdd_end + 0.15}]

    # Tap wires: Metal3 from the jumper to its level, Metal4 across to both lanes
    dict for {tap level} $wires {
        set pad_x [expr {($unit_x($tap) + $unit_x([expr {$tap + 1}])) / 2.0}]
        quelt::via [expr {$pad_x - 0.1}] [expr {$junction($tap) - 0.1}] [expr {$pad_x + 0.1}] \
            [expr {$junction($tap) + 0.1}] metal2 metal3
        quelt::rect metal3 [expr {$pad_x - $wire / 2.0}] [expr {min($junction($tap), $level) - 0.15}] \
            [expr {$pad_x + $wire / 2.0}] [expr {max($junction($tap), $level) + 0.15}]
        quelt::via [expr {$pad_x - 0.1}] [expr {$level - 0.1}] [expr {$pad_x + 0.1}] \
            [expr {$level + 0.1}] metal3 metal4
        quelt::rect metal4 [expr {$center - $lane($tap) - 0.15}] [expr {$level - $wire / 2.0}] \
            [expr {$center + $lane($tap) + 0.15}] [expr {$level + $wire / 2.0}]
    }

    # Inner guard ring around the varactors, which keeps a substrate tie near them
    quelt::ring [list [expr {$center - $tie_inner}] [expr {$tie_bottom + $tie}] \
        [expr {$center + $tie_inner}] $core_top] $tie

    foreach side {-1 1} {
        set suffix [expr {$side < 0 ? "p" : "n"}]
        set plate_left [expr {$side < 0 ? $center - $plate_outer : $center + $plate_inner}]
        set resistor_x [expr {$center + $side * $resistor_column}]

        # Lanes up the outer side from the tap wires to the highest row of each tap
        dict for {tap level} $wires {
            set lane_x [expr {$center + $side * $lane($tap)}]
            set highest $level
            foreach entry $rows {
                if {[dict get $entry tap] == $tap} {
                    set highest [expr {max($highest, [dict get $entry bottom_head])}]
                }
            }
            quelt::via [expr {$lane_x - 0.1}] [expr {$level - 0.1}] [expr {$lane_x + 0.1}] \
                [expr {$level + 0.1}] metal3 metal4
            quelt::rect metal3 [expr {$lane_x - $wire / 2.0}] [expr {$level - 0.15}] \
                [expr {$lane_x + $wire / 2.0}] [expr {$highest + 0.15}]
        }

        set index 0
        foreach entry $rows {
            incr index
            set top [dict get $entry top]
            set tap [dict get $entry tap]
            set plate_bottom [expr {$top - $plate}]

            # Capacitor, top plate on the tank
            quelt::place cap_cmim cap_$suffix$index [list w $mim l $mim doports 0] $plate_left $plate_bottom

            # Bias resistor from its lane up to the plate
            set bottom_head [dict get $entry bottom_head]
            quelt::place rppd resistor_$suffix$index [list w 0.5 l $resistor bar 0 guard 0 doports 0] \
                [expr {$resistor_x - $resistor_width / 2.0}] [expr {$bottom_head - $head_via}]
            set lane_x [expr {$center + $side * $lane($tap)}]
            quelt::rect metal2 [expr {$resistor_x - $side * 0.2}] [expr {$bottom_head - 0.2}] \
                [expr {$lane_x + $side * 0.15}] [expr {$bottom_head + 0.2}]
            quelt::via [expr {$lane_x - 0.1}] [expr {$bottom_head - 0.1}] [expr {$lane_x + 0.1}] \
                [expr {$bottom_head + 0.1}] metal2 metal3
            set head_y [dict get $entry top_head]
            quelt::via [expr {$resistor_x - 0.1}] [expr {$head_y - 0.1}] [expr {$resistor_x + 0.1}] \
                [expr {$head_y + 0.1}] metal2 metal5
            foreach layer {metal2 metal3 metal4} {
                quelt::rect $layer [expr {$resistor_x - 0.2}] [expr {$head_y - 0.2}] \
                    [expr {$resistor_x + 0.2}] [expr {$head_y + 0.2}]
            }
            quelt::rect metal5 [expr {$resistor_x + $side * 0.2}] [expr {$head_y - 0.2}] \
                [expr {$center + $side * ($plate_outer - 0.5)}] [expr {$head_y + 0.2}]
        }
    }

    # Varactor pairs on the centre line, the LP gates left of the LN gates
    # Let the two gates of a pair share their middle diffusion, because the tank current
    # then passes from one channel to the other without running through the VTUNE wiring.
    set mos [list w $finger l $length nf [expr {2 * $fingers}] conn_gates 0 gate_ring 0 full_metal 1 \
        guard 0 doports 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0]
    set pair_left [expr {$center - $pair_width / 2.0}]
    set spine [expr {$pair_width / 2.0 + $spine_gap}]
    set index 0
    foreach entry $rows {
        incr index
        set top [dict get $entry top]
        set device_bottom [expr {$top - $pair_inset - $pair_height}]
        set pair_top [expr {$device_bottom + $pair_height}]
        quelt::place sg13_lv_nmos varactor_$index $mos $pair_left $device_bottom

        # Gate pads above the device, contacted and stacked up to Metal5 over their whole area
        # Add them, because one row of contacts and vias on each gate left 11 ohm in series with it.
        set pad_bottom [expr {$device_bottom + $finger + $contact_rise + 0.05}]
        set pad_top [expr {$pair_top + $pad_rise - 0.1}]
        for {set k 0} {$k < 2 * $fingers} {incr k} {
            set gate_x [expr {$pair_left + $strip_edge + ($k + 0.5) * $finger_pitch}]
            set left [expr {$gate_x - $length / 2.0 + 0.1}]
            set right [expr {$gate_x + $length / 2.0 - 0.1}]
            quelt::rect poly [expr {$gate_x - $length / 2.0}] [expr {$pair_top - 0.1}] \
                [expr {$gate_x + $length / 2.0}] [expr {$pair_top + $pad_rise}]
            quelt::rect polycont $left [expr {$device_bottom + $finger + $contact_rise}] $right [expr {$pad_top - 0.05}]
            quelt::via $left $pad_bottom $right $pad_top metal1 metal5
        }
        foreach side {-1 1} {
            set inner [expr {$side * ($gate_pitch / 2.0 + 0.05)}]
            set outer [expr {$side * ($plate_inner + 0.5)}]
            quelt::rect metal5 [expr {$center + $inner}] [expr {$pad_bottom - 0.05}] \
                [expr {$center + $outer}] [expr {$pad_top + 0.05}]
        }

        # Source and drain strips down to a bar below the gate ends, which meets a spine on each side
        set bar_top [expr {$device_bottom - $bar_gap}]
        set bar_bottom [expr {$bar_top - $wire}]
        for {set k 0} {$k <= 2 * $fingers} {incr k} {
            set strip_x [expr {$pair_left + $strip_edge + $k * $finger_pitch}]
            quelt::rect metal1 [expr {$strip_x - 0.13}] $bar_bottom [expr {$strip_x + 0.13}] \
                [expr {$device_bottom + $active_bottom + 0.1}]
        }
        quelt::rect metal1 [expr {$center - $spine - 0.15}] $bar_bottom [expr {$center + $spine + 0.15}] $bar_top
        foreach side {-1 1} {
            set spine_x [expr {$center + $side * $spine}]
            quelt::via [expr {$spine_x - 0.1}] [expr {$bar_bottom + 0.05}] [expr {$spine_x + 0.1}] \
                [expr {$bar_top - 0.05}] metal1 metal2
        }
        if {$index == 1} {
            set spine_bottom [expr {$bar_bottom}]
        }
    }

    # VTUNE spines up both sides of the pairs to the rail
    foreach side {-1 1} {
        set spine_x [expr {$center + $side * $spine}]
        quelt::rect metal2 [expr {$spine_x - $wire / 2.0}] $spine_bottom [expr {$spine_x + $wire / 2.0}] \
            [expr {$vtune_y + 0.15}]
        quelt::via [expr {$spine_x - 0.1}] [expr {$vtune_y - 0.1}] [expr {$spine_x + 0.1}] \
            [expr {$vtune_y + 0.1}] metal2 metal3
    }

    # Tank straps over the plates
    foreach side {-1 1} {
        set strap_x [expr {$center + $side * ($plate_inner + $plate / 2.0)}]
        set plate_left [expr {$side < 0 ? $center - $plate_outer : $center + $plate_inner}]
        set first_top [dict get [lindex $rows 0] top]
        set last_top [dict get [lindex $rows end] top]
        if {$elements > 1} {
            quelt::rect metal6 [expr {$strap_x - $strap / 2.0}] [expr {$first_top - $plate / 2.0}] \
                [expr {$strap_x + $strap / 2.0}] [expr {$last_top - $plate / 2.0}]
        }
        quelt::label [expr {$side < 0 ? "LP" : "LN"}] metal6 \
            [expr {$plate_left + $top_margin}] [expr {$first_top - $plate + $top_margin}] \
            [expr {$plate_left + $plate - $top_margin}] [expr {$first_top - $top_margin}]
    }

    # Ports on the rails
    quelt::label VTUNE metal3 [expr {$center - $core_half}] $vtune_bottom [expr {$center + $core_half}] \
        [expr {$vtune_bottom + $rail_width}]
    quelt::label VDD metal3 [expr {$center - $core_half}] $vdd_bottom [expr {$center + $core_half}] \
        [expr {$vdd_bottom + $rail_width}]
    finecap::subcircuit $options

    return [list $x $y [expr {$center + $core_half}] $core_top]
}
