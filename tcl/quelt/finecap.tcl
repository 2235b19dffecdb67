# Fine-tuning array

namespace eval quelt::finecap {
    variable defaults {elements 4 mim 10 width 2 length 0.2 fingers 2 devices 4 resistor 20
        taps {19 19 14 12} ladder 20 unit 8 x 0 y 0 prefix "" part 0}
    variable last {}

    # Sizes the drawing accepts
    variable limits {mim {3 16} length {0.13 0.5} finger {0.5 4} fingers {1 4} devices {1 8}}

    # Geometry of the kit's generators
    variable plate_margin 0.6
    variable top_margin 0.8
    variable head 0.43
    variable head_via 0.19
    variable resistor_width 0.5

    # Varactor geometry from the kit's rules
    variable gate_offset 0.19
    variable strip_edge 0.15
    variable strip_half 0.08
    variable contact_half 0.08
    variable contact_inset 0.07
    variable contact_end 0.05
    variable endcap 0.18
    variable head_width 0.30
    variable via_size 0.19
    variable via_space 0.22
    variable via_end 0.05
    variable via_side {0.01 0.005 0.005 0.005 0.005}

    # Own varactor spacings: gate bands, their pads and via stacks, and the VTUNE bars and spines
    # A band holds two rows of gate contacts and the stack's two rows of vias, with its pads 0.24 um
    # from the diffusion.
    variable gate_contact 0.26
    variable gate_metal 0.24
    variable gate_band 1.11
    variable bar_gap 0.1
    variable stack_inner 0.8
    variable stack_columns 3
    variable stack_rows 2
    variable spine_gap 0.6

    # Own spacings
    variable tie 0.7
    variable tie_gap 0.3
    variable plate_gap 0.6
    variable resistor_gap 1.0
    variable column_pitch 1.3
    variable lane_gap 0.8
    variable lane_pitch 0.9
    variable ring_space 0.6
    variable ladder_pitch 1.3
    variable row_gap 0.3
    variable plate_space 0.6
    variable top_inset 0.5
    variable rail_width 0.6
    variable rail_gap 0.9
    variable wire 0.2
    variable wire_pitch 0.8
    variable gate_wire 0.4
    variable head_wire 0.2
    variable strap 1.64

    # Ladder limit at the typical sheet resistance of rppd
    variable sheet 260.0
    variable current_limit 20e-6
    variable supply 1.2
}

# Round down to the 5 nm grid
proc quelt::finecap::snap_down {value} {
    return [quelt::snap [expr {floor($value / $quelt::grid + 1e-6) * $quelt::grid}]]
}

# Refuse a contact or via region with an edge off the 5 nm grid
proc quelt::finecap::on_grid {layer args} {
    foreach value $args {
        if {abs([quelt::snap $value] - $value) > 1e-6} {
            error "finecap: $layer edge at $value um is off the 5 nm grid"
        }
    }
}

# Paint a contact or via region, refusing any edge off the 5 nm grid
# Check before snapping, because a region edge that falls between grid points loses its cut in GDS output.
proc quelt::finecap::cut {layer x1 y1 x2 y2 {to ""}} {
    on_grid $layer $x1 $y1 $x2 $y2
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    if {$to eq ""} {
        quelt::rect $layer $left $bottom $right $top
    } else {
        quelt::via $left $bottom $right $top $layer $to
    }
}

# Paint a via stack from Metal1 to Metal5 over a via region, refusing any edge off the 5 nm grid
# Enclose the cuts by the kit's 0.05 um endcap only at the ends of the rows and by its least margin
# across them, because the stack's metal faces VTUNE and the substrate.
proc quelt::finecap::gate_stack {x1 y1 x2 y2} {
    variable via_end
    variable via_side
    on_grid via1 $x1 $y1 $x2 $y2
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    foreach layer {metal1 metal2 metal3 metal4 metal5} margin $via_side {
        quelt::rect $layer [expr {$left - $via_end}] [expr {$bottom - $margin}] \
            [expr {$right + $via_end}] [expr {$top + $margin}]
    }
    foreach layer {via1 via2 via3 via4} {
        cut $layer $left $bottom $right $top
    }
}

# Vertical plan of one row's varactors, from the bottom of the stack
# Pair the instances so that each pair's gates meet in one contacted band between them,
# with a VTUNE bar below the lower instance and above the upper one.
proc quelt::finecap::stack {finger devices} {
    variable endcap
    variable wire
    variable gate_band
    variable bar_gap
    set instances {}
    set bands {}
    set bars [list [list 0 $wire]]
    set level [quelt::snap [expr {$wire + $bar_gap + $endcap}]]
    for {set k 0} {$k < $devices} {incr k} {
        set top [quelt::snap [expr {$level + $finger}]]
        if {$k % 2 == 0} {
            lappend instances [list $level $top up]
            set level [quelt::snap [expr {$top + $gate_band}]]
            lappend bands [list $top $level]
        } else {
            lappend instances [list $level $top down]
            set bar [quelt::snap [expr {$top + $endcap + $bar_gap}]]
            set level [quelt::snap [expr {$bar + $wire}]]
            lappend bars [list $bar $level]
            if {$k < $devices - 1} {
                set level [quelt::snap [expr {$level + $bar_gap + $endcap}]]
            }
        }
    }
    return [dict create instances $instances bands $bands bars $bars height $level]
}

# Check the sizes and return them with the plan
proc quelt::finecap::derive {options} {
    variable defaults
    variable limits
    variable head
    variable head_via
    variable resistor_width
    variable plate_margin
    variable gate_offset
    variable strip_edge
    variable head_width
    variable tie
    variable tie_gap
    variable spine_gap
    variable strip_half
    variable stack_inner
    variable stack_columns
    variable stack_rows
    variable gate_band
    variable gate_metal
    variable via_side
    variable via_size
    variable via_space
    variable wire
    variable plate_gap
    variable resistor_gap
    variable column_pitch
    variable lane_gap
    variable lane_pitch
    variable ring_space
    variable ladder_pitch
    variable row_gap
    variable plate_space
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

    # Refuse odd multiples of 5 nm for the kit's MIM and resistors, because their generators draw them 5 nm larger
    foreach name {mim resistor unit} {
        set value [dict get $options $name]
        if {round($value / $quelt::grid) % 2} {
            error "finecap: $name $value um is an odd multiple of the 5 nm grid, which the kit's generator\
                draws 5 nm larger; use a multiple of 10 nm"
        }
    }
    if {$part ni {0 1}} {
        error "finecap: part '$part' is not 0 or 1"
    }
    foreach name {elements fingers devices ladder} {
        set value [dict get $options $name]
        if {![string is integer -strict $value] || $value < 1} {
            error "finecap: $name '$value' is not a positive count"
        }
    }

    # Keep every size within the range that the drawing was checked at
    set finger [expr {double($width) / $fingers}]
    if {abs([quelt::snap $finger] - $finger) > 1e-9} {
        error "finecap: varactor finger [format %.4g $finger] um is off the 5 nm grid"
    }
    set finger [quelt::snap $finger]
    dict for {name range} $limits {
        set value [set $name]
        lassign $range least most
        if {$value < $least - 1e-9 || $value > $most + 1e-9} {
            set suffix [expr {$name in {fingers devices} ? "" : " um"}]
            set label [expr {$name eq "finger" ? "varactor finger" : $name}]
            error "finecap: $label $value$suffix is outside $least to $most$suffix"
        }
    }
    if {$resistor < 0.5 || $unit < 0.5} {
        error "finecap: resistor $resistor um or ladder unit $unit um is below the kit's 0.5 um"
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

    # Gate heads: widen each half's poly band past short gates so that it holds a contact
    set finger_pitch [quelt::snap [expr {$length + 2 * $gate_offset}]]
    set half [quelt::snap [expr {$fingers * $finger_pitch + $strip_edge}]]
    set widen [quelt::snap [expr {max(0.0, $head_width - $length)}]]
    set inner_widen [snap_down [expr {$widen / 2.0}]]
    set outer_widen [quelt::snap [expr {$widen - $inner_widen}]]
    set head_inner [quelt::snap [expr {$gate_offset - $inner_widen}]]
    set head_outer [quelt::snap [expr {$half - $strip_edge - $gate_offset + $outer_widen}]]

    # Gate pads past the diffusion, wide enough for the via stack outside the middle
    # Keep the stacks 0.8 um off the centre line, because the GP and GN stacks face each other across it.
    # Leave Magic's 5 nm border on each side of the cuts, or it drops a row of them.
    set stack_width [quelt::snap [expr {$stack_columns * $via_size + ($stack_columns - 1) * $via_space + 0.01}]]
    set stack_height [quelt::snap [expr {$stack_rows * $via_size + ($stack_rows - 1) * $via_space + 0.01}]]
    set pad_outer [quelt::snap [expr {max($half, $stack_inner + $stack_width + 0.1)}]]
    if {$gate_band - 2 * $gate_metal < $stack_height + 2 * [lindex $via_side 0] - 1e-9} {
        error "finecap: a $gate_band um gate band does not hold the via stack's Metal1"
    }
    set spine_outer [quelt::snap [expr {$pad_outer + $spine_gap + $wire}]]

    # Columns from the centre line out, the lanes outside the resistors
    set tie_inner [quelt::snap [expr {$spine_outer + $tie_gap}]]
    set plate [quelt::snap [expr {$mim + 2 * $plate_margin}]]
    set plate_inner [quelt::snap [expr {$tie_inner + $tie + $plate_gap}]]
    set plate_outer [quelt::snap [expr {$plate_inner + $plate}]]
    set column_first [quelt::snap [expr {$plate_outer + $resistor_gap + $resistor_width / 2.0}]]
    set column_last [quelt::snap [expr {$column_first + ($elements - 1) * $column_pitch}]]
    set ladder_half [expr {$ladder * $ladder_pitch / 2.0}]
    set lane_first [quelt::snap [expr {max($column_last + $resistor_width / 2.0, $ladder_half) + $lane_gap}]]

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

    # Row content: the plate and the varactor stack, both centred
    set stack [stack $finger $devices]
    set content [quelt::snap [expr {max($plate, [dict get $stack height])}]]
    set plate_offset [snap_down [expr {($content - $plate) / 2.0}]]
    set stack_offset [snap_down [expr {($content - [dict get $stack height]) / 2.0}]]

    # Pack the rows as tight as the plates' wide-metal space and the stacks allow, because each plate
    # screens its neighbours' edges from the substrate.
    set row_pitch [quelt::snap [expr {max($plate + $plate_space, [dict get $stack height] + $row_gap)}]]

    # Hang each bias resistor from its gate head beside its own plate, the lowest row innermost,
    # so that no gate or tap wire crosses another resistor. Start the rows high enough that
    # the lowest resistor clears the ladder band.
    set resistor_height [expr {$resistor + 2 * $head}]
    set ladder_top [expr {$start + $band}]
    set head_rise [quelt::snap [expr {$plate_offset + $plate - $top_inset}]]
    set rows_start [quelt::snap [expr {max($ladder_top + 2 * $rail_gap + $tie,
        $ladder_top + $rail_gap + $resistor_height - $head_via - $head_rise)}]]
    set tie_bottom [quelt::snap [expr {$rows_start - $rail_gap - $tie}]]
    set rows {}
    for {set row 0} {$row < $elements} {incr row} {
        set bottom [quelt::snap [expr {$rows_start + $row * $row_pitch}]]
        set top_head [quelt::snap [expr {$bottom + $head_rise}]]
        set resistor_bottom [quelt::snap [expr {$top_head + $head_via - $resistor_height}]]
        lappend rows [dict create bottom $bottom top [quelt::snap [expr {$bottom + $content}]] \
            tap [lindex $taps $row] plate_bottom [quelt::snap [expr {$bottom + $plate_offset}]] \
            stack_bottom [quelt::snap [expr {$bottom + $stack_offset}]] top_head $top_head \
            resistor_bottom $resistor_bottom bottom_head [quelt::snap [expr {$resistor_bottom + $head_via}]] \
            column [quelt::snap [expr {$column_first + $row * $column_pitch}]]]
    }

    dict set options finger $finger
    dict set options finger_pitch $finger_pitch
    dict set options half $half
    dict set options head_inner $head_inner
    dict set options head_outer $head_outer
    dict set options pad_outer $pad_outer
    dict set options stack_inner $stack_inner
    dict set options stack_height $stack_height
    dict set options spine_outer $spine_outer
    dict set options tie_inner $tie_inner
    dict set options plate $plate
    dict set options plate_inner $plate_inner
    dict set options plate_outer $plate_outer
    dict set options lane_first $lane_first
    dict set options ladder_half $ladder_half
    dict set options current $current
    dict set options start $start
    dict set options band $band
    dict set options wires $wires
    dict set options stack $stack
    dict set options content $content
    dict set options tie_bottom $tie_bottom
    dict set options rows $rows
    dict set options content_top [dict get [lindex $rows end] top]

    # Half width of the box about the centre line, and its height
    set lane_last [expr {$lane_first + ([llength $distinct] - 1) * $lane_pitch}]
    dict set options core_half [quelt::snap [expr {max($lane_last + $wire / 2.0 + $ring_space, $ladder_half + $ring_space)}]]
    dict set options height [quelt::snap [expr {[dict get $options content_top] + 2 * $rail_gap + $rail_width - $y}]]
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

    # Elements, the LP half first, each varactor as separate kit instances
    foreach side {P N} {
        set index 0
        foreach tap $taps {
            incr index
            set gate G$side$index
            quelt::netlist::device C$side$index cap_cmim [list L$side $gate] [list w $mim l $mim]
            quelt::netlist::device R$side$index rppd [list $gate T$tap VSS] [list w 0.5 l $resistor b 0]
            for {set instance 1} {$instance <= $devices} {incr instance} {
                quelt::netlist::device M$side${index}_$instance sg13_lv_nmos [list VTUNE $gate VTUNE VSS] \
                    [list w $width l $length ng $fingers]
            }
        }
    }
}

# Draw one row's varactor stack on the centre line and wire its gates to both plates
# Each instance pairs an LP varactor with its LN partner. GP gates the left fingers and GN the right
# ones, and the two share their middle diffusion, so that the tank current passes from one channel
# to the other without running through the VTUNE wiring.
proc quelt::finecap::varactors {options center entry} {
    dict with options {}
    namespace upvar ::quelt::finecap gate_offset gate_offset strip_half strip_half \
        contact_half contact_half contact_inset contact_inset endcap endcap bar_gap bar_gap \
        gate_contact gate_contact gate_metal gate_metal wire wire gate_wire gate_wire contact_end contact_end
    set base [dict get $entry stack_bottom]
    set plate_bottom [dict get $entry plate_bottom]
    set plate_top [quelt::snap [expr {$plate_bottom + $plate}]]
    set strips [expr {2 * $fingers}]

    # VTUNE bars across the stack out to both spines
    foreach bar [dict get $stack bars] {
        lassign $bar low high
        quelt::rect metal1 [expr {$center - $spine_outer}] [expr {$base + $low}] \
            [expr {$center + $spine_outer}] [expr {$base + $high}]
    }

    # Diffusion, contacts and strips of each instance
    foreach instance [dict get $stack instances] {
        lassign $instance low high heads
        set bottom [quelt::snap [expr {$base + $low}]]
        set top [quelt::snap [expr {$base + $high}]]
        quelt::rect ndiff [expr {$center - $half}] $bottom [expr {$center + $half}] $top

        # Stop the contacts short of the strips' band ends by the Metal1 endcap, because the strips are
        # only as wide as a contact and their Metal1 stops short of the gate pads.
        if {$heads eq "up"} {
            set metal_low [quelt::snap [expr {$bottom - $endcap - $bar_gap - $wire}]]
            set metal_high [quelt::snap [expr {$top - $contact_inset}]]
            set contact_low [quelt::snap [expr {$bottom + $contact_inset}]]
            set contact_high [quelt::snap [expr {$metal_high - $contact_end}]]
        } else {
            set metal_low [quelt::snap [expr {$bottom + $contact_inset}]]
            set metal_high [quelt::snap [expr {$top + $endcap + $bar_gap + $wire}]]
            set contact_low [quelt::snap [expr {$metal_low + $contact_end}]]
            set contact_high [quelt::snap [expr {$top - $contact_inset}]]
        }
        for {set k 0} {$k <= $strips} {incr k} {
            set strip_x [quelt::snap [expr {$center + ($k - $fingers) * $finger_pitch}]]
            cut ndiffc [expr {$strip_x - $contact_half}] $contact_low [expr {$strip_x + $contact_half}] $contact_high
            quelt::rect metal1 [expr {$strip_x - $strip_half}] $metal_low [expr {$strip_x + $strip_half}] $metal_high
        }
    }

    # Gates: one poly line through each pair, with its end caps
    set instances [dict get $stack instances]
    set bands [dict get $stack bands]
    for {set pair 0} {$pair < [llength $bands]} {incr pair} {
        lassign [lindex $instances [expr {2 * $pair}]] lower_low lower_high
        lassign [lindex $bands $pair] band_low band_high
        set poly_low [quelt::snap [expr {$base + $lower_low - $endcap}]]
        if {2 * $pair + 1 < [llength $instances]} {
            lassign [lindex $instances [expr {2 * $pair + 1}]] upper_low upper_high
            set poly_high [quelt::snap [expr {$base + $upper_high + $endcap}]]
        } else {
            set poly_high [quelt::snap [expr {$base + $band_high - $gate_contact + $contact_inset}]]
        }
        for {set k 0} {$k < $strips} {incr k} {
            set gate_left [quelt::snap [expr {$center + ($k - $fingers) * $finger_pitch + $gate_offset}]]
            set gate_right [quelt::snap [expr {$gate_left + $length}]]
            quelt::rect poly $gate_left $poly_low $gate_right $poly_high
            foreach instance [lrange $instances [expr {2 * $pair}] [expr {2 * $pair + 1}]] {
                lassign $instance low high
                quelt::rect nmos $gate_left [expr {$base + $low}] $gate_right [expr {$base + $high}]
            }
        }

        # Gate bands of both halves: poly, two rows of contacts, and pads out to a via stack up to Metal5
        set low [quelt::snap [expr {$base + $band_low}]]
        set high [quelt::snap [expr {$base + $band_high}]]
        set middle [quelt::snap [expr {($low + $high) / 2.0}]]
        foreach side {-1 1} {
            set inner [expr {$center + $side * $head_inner}]
            set outer [expr {$center + $side * $head_outer}]
            quelt::rect poly $inner [expr {$low + $gate_contact - $contact_inset}] \
                $outer [expr {$high - $gate_contact + $contact_inset}]
            cut polycont [expr {$inner + $side * $contact_inset}] [expr {$low + $gate_contact}] \
                [expr {$outer - $side * $contact_inset}] [expr {$high - $gate_contact}]
            quelt::rect metal1 [expr {$inner + $side * ($contact_inset - 0.05)}] [expr {$low + $gate_metal}] \
                [expr {$center + $side * $pad_outer}] [expr {$high - $gate_metal}]
            gate_stack [expr {$center + $side * ($stack_inner + 0.05)}] [expr {$middle - $stack_height / 2.0}] \
                [expr {$center + $side * ($pad_outer - 0.05)}] [expr {$middle + $stack_height / 2.0}]

            # Gate wire on Metal5 out to the plate, past the VTUNE spine and the inner ring
            set plate_edge [expr {$center + $side * $plate_inner}]
            quelt::rect metal5 [expr {$center + $side * ($pad_outer - 0.2)}] [expr {$middle - $gate_wire / 2.0}] \
                [expr {$plate_edge + $side * 0.1}] [expr {$middle + $gate_wire / 2.0}]
            set wire_low [expr {$middle - $gate_wire / 2.0}]
            set wire_high [expr {$middle + $gate_wire / 2.0}]
            if {$wire_low < $plate_bottom} {
                quelt::rect metal5 [expr {$plate_edge - $side * $gate_wire}] $wire_low \
                    [expr {$plate_edge + $side * 0.1}] [expr {$plate_bottom + $gate_wire}]
            } elseif {$wire_high > $plate_top} {
                quelt::rect metal5 [expr {$plate_edge - $side * $gate_wire}] [expr {$plate_top - $gate_wire}] \
                    [expr {$plate_edge + $side * 0.1}] $wire_high
            }
        }
    }
}

# Draw the array and return its box for the guard ring
proc quelt::finecap {args} {
    set options [finecap::derive $args]
    dict with options {}
    quelt::netlist::port LP LN VTUNE VDD VSS
    namespace upvar ::quelt::finecap plate_margin plate_margin top_margin top_margin \
        head head head_via head_via resistor_width resistor_width tie tie \
        lane_pitch lane_pitch ring_space ring_space ladder_pitch ladder_pitch \
        rail_width rail_width rail_gap rail_gap wire wire strap strap spine_gap spine_gap \
        head_wire head_wire

    # Columns from the centre line out
    set distinct [dict keys $wires]
    set center [quelt::snap [expr {$x + $core_half}]]
    foreach tap $distinct {
        set lane($tap) [quelt::snap [expr {$lane_first + [lsearch $distinct $tap] * $lane_pitch}]]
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
        quelt::place rppd ${prefix}ladder_$k [list w 0.5 l $unit bar 0 guard 0 doports 0] \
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

    # Inner guard ring around the varactors, which ties their substrate
    quelt::ring [list [expr {$center - $tie_inner}] [expr {$tie_bottom + $tie}] \
        [expr {$center + $tie_inner}] $core_top] $tie [expr {$part ? "" : "VSS"}]

    foreach side {-1 1} {
        set suffix [expr {$side < 0 ? "p" : "n"}]
        set plate_left [expr {$side < 0 ? $center - $plate_outer : $center + $plate_inner}]

        # Lanes up the outer side from the tap wires to the highest resistor foot of each tap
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
            set tap [dict get $entry tap]

            # Capacitor, top plate on the tank
            quelt::place cap_cmim ${prefix}cap_$suffix$index [list w $mim l $mim doports 0] $plate_left \
                [dict get $entry plate_bottom]

            # Bias resistor hanging from its gate head, its foot wired out to its lane
            set resistor_x [expr {$center + $side * [dict get $entry column]}]
            set bottom_head [dict get $entry bottom_head]
            quelt::place rppd ${prefix}resistor_$suffix$index [list w 0.5 l $resistor bar 0 guard 0 doports 0] \
                [expr {$resistor_x - $resistor_width / 2.0}] [dict get $entry resistor_bottom]
            set lane_x [expr {$center + $side * $lane($tap)}]
            quelt::rect metal2 [expr {$resistor_x - $side * 0.2}] [expr {$bottom_head - 0.2}] \
                [expr {$lane_x + $side * 0.15}] [expr {$bottom_head + 0.2}]
            quelt::via [expr {$lane_x - 0.1}] [expr {$bottom_head - 0.1}] [expr {$lane_x + 0.1}] \
                [expr {$bottom_head + 0.1}] metal2 metal3

            # Gate head up to Metal5 and across to the plate
            set head_y [dict get $entry top_head]
            quelt::via [expr {$resistor_x - 0.1}] [expr {$head_y - 0.1}] [expr {$resistor_x + 0.1}] \
                [expr {$head_y + 0.1}] metal2 metal5
            foreach layer {metal2 metal3 metal4} {
                quelt::rect $layer [expr {$resistor_x - 0.2}] [expr {$head_y - 0.2}] \
                    [expr {$resistor_x + 0.2}] [expr {$head_y + 0.2}]
            }
            quelt::rect metal5 [expr {$resistor_x + $side * 0.2}] [expr {$head_y - $head_wire / 2.0}] \
                [expr {$center + $side * ($plate_outer - 0.5)}] [expr {$head_y + $head_wire / 2.0}]
        }
    }

    # Varactor stacks on the centre line
    foreach entry $rows {
        finecap::varactors $options $center $entry
    }

    # VTUNE spines up both sides of the stacks to the rail
    set spine_low [expr {[dict get [lindex $rows 0] stack_bottom]}]
    foreach side {-1 1} {
        set spine_x [quelt::snap [expr {$center + $side * ($spine_outer - $wire / 2.0)}]]
        quelt::rect metal1 [expr {$spine_x - $wire / 2.0}] $spine_low [expr {$spine_x + $wire / 2.0}] \
            [expr {$vtune_y + 0.25}]

        # Stretch the via along the rail, because one cut's Metal2 is below the minimum area
        quelt::via [expr {$spine_x - 0.1}] [expr {$vtune_y - 0.2}] [expr {$spine_x + 0.1}] \
            [expr {$vtune_y + 0.2}] metal1 metal3
    }

    # Tank straps over the plates, at the least TopMetal1 width
    # Keep them on TopMetal1, because Magic does not screen a TopMetal2 strap by the plate's own
    # TopMetal1 under it and charges it about 0.7 fF a plate to the substrate.
    foreach side {-1 1} {
        set plate_left [expr {$side < 0 ? $center - $plate_outer : $center + $plate_inner}]
        set strap_left [expr {$plate_left + [finecap::snap_down [expr {($plate - $strap) / 2.0}]]}]
        set first [lindex $rows 0]
        set last [lindex $rows end]
        set first_middle [expr {[dict get $first plate_bottom] + $plate / 2.0}]
        set last_middle [expr {[dict get $last plate_bottom] + $plate / 2.0}]
        if {$elements > 1} {
            quelt::rect metal6 $strap_left $first_middle [expr {$strap_left + $strap}] $last_middle
        }
        set plate_bottom [dict get $first plate_bottom]
        if {!$part} {
            quelt::label [expr {$side < 0 ? "LP" : "LN"}] metal6 \
                [expr {$plate_left + $top_margin}] [expr {$plate_bottom + $top_margin}] \
                [expr {$plate_left + $plate - $top_margin}] [expr {$plate_bottom + $plate - $top_margin}]
        }
        dict set plates [expr {$side < 0 ? "LP" : "LN"}] [lmap entry $rows {
            list $plate_left [dict get $entry plate_bottom] [expr {$plate_left + $plate}] \
                [expr {[dict get $entry plate_bottom] + $plate}]
        }]
    }

    # Keep the plates and rails for a block
    set finecap::last [dict create plates $plates center $center \
        VTUNE [list [expr {$center - $core_half}] $vtune_bottom [expr {$center + $core_half}] [expr {$vtune_bottom + $rail_width}]] \
        VDD [list [expr {$center - $core_half}] $vdd_bottom [expr {$center + $core_half}] [expr {$vdd_bottom + $rail_width}]]]

    # Ports on the rails
    if {!$part} {
        quelt::label VTUNE metal3 [expr {$center - $core_half}] $vtune_bottom [expr {$center + $core_half}] \
            [expr {$vtune_bottom + $rail_width}]
        quelt::label VDD metal3 [expr {$center - $core_half}] $vdd_bottom [expr {$center + $core_half}] \
            [expr {$vdd_bottom + $rail_width}]
        finecap::subcircuit $options
    }

    return [list $x $y [expr {$center + $core_half}] $core_top]
}
