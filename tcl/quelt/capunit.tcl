# Switched MIM unit

namespace eval quelt::capunit {
    variable defaults {mim 7.6 switch 60 fingers 12 pulldown 1.0 resistor 20 pmos 1.0 ring 0.7 x 0 y 0
        prefix "" part 0 dummy 0}
    variable length 0.13
    variable last {}

    # Geometry of the kit's generators
    variable pitch 0.51
    variable gate_pad 0.37
    variable pad_bottom 0.14
    variable pad_top 0.30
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
    variable plate_gap 0.6
    variable resistor_gap 1.0
    variable sheet_reach 1.3
    variable via_clear 0.18
    variable sheet_gap 3.0
    variable device_bottom 1.4
    variable rail_width 0.6
    variable rail_pitch 0.9
    variable band_gap 0.6
    variable pulldown_gap 0.5
    variable source_jog 0.6
    variable top_gap 0.5
    variable tap 1.0
    variable tap_gap 0.44
    variable well_limit 3.0
}

# Check the sizes and return the derived ones
proc quelt::capunit::derive {options} {
    variable defaults
    variable sheet_reach
    variable plate_margin
    variable well_margin
    variable tap
    variable well_limit
    set options [dict merge $defaults $options]
    dict with options {}

    foreach name {mim switch pulldown resistor pmos} {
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

    # Split the switch into two halves, one row each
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
    set plate [expr {$mim + 2 * $plate_margin}]
    set switch_height [expr {$finger + 2 * $sheet_reach}]
    if {$switch_height > $plate + 1e-9} {
        error "capunit: switch of $fingers fingers of $finger um is $switch_height um tall\
            and does not fit beside the $plate um plate; use more fingers"
    }

    if {$pulldown < 0.5} {
        error "capunit: pulldown $pulldown um is below 0.5 um, which leaves no room for its drain via"
    }

    # Draw the pass device in two fingers so that it is symmetric
    set pass_finger [expr {$pmos / 2.0}]
    if {$pass_finger < 0.4} {
        error "capunit: pmos $pmos um gives fingers below 0.4 um, too short for the source vias"
    }
    if {abs([quelt::snap $pass_finger] - $pass_finger) > 1e-9} {
        error "capunit: pmos finger $pass_finger um is off the 5 nm grid"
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

# Draw the unit and return its box for the guard ring
proc quelt::capunit {args} {
    set options [capunit::derive $args]
    dict with options {}
    namespace upvar ::quelt::capunit length length pitch pitch \
        gate_pad gate_pad pad_bottom pad_bottom pad_top pad_top head_metal head_metal \
        well_margin well_margin plate_margin plate_margin top_margin top_margin \
        head head head_via head_via half_gap half_gap plate_gap plate_gap \
        resistor_gap resistor_gap sheet_reach sheet_reach \
        device_bottom device_bottom rail_width rail_width rail_pitch rail_pitch \
        band_gap band_gap top_gap top_gap tap tap tap_gap tap_gap via_clear via_clear sheet_gap sheet_gap \
        pulldown_gap pulldown_gap source_jog source_jog \
        implant implant ring_space ring_space
    set mos [list l $length conn_gates 1 gate_ring 0 full_metal 1 guard 0 doports 0 \
        viasrc 0 viadrn 0 viagate 0]

    # Columns from the centre line out
    set half_units [expr {$fingers / 2}]
    set half_width [expr {$half_units * $pitch + 0.3}]
    set switch_edge [expr {$half_gap + $half_width}]
    set plate_inner [expr {$switch_edge + $plate_gap}]
    set plate_outer [expr {$plate_inner + $plate}]
    set resistor_x [expr {$plate_outer + $resistor_gap}]
    set core_half [expr {$resistor_x + $resistor_gap}]
    set center [expr {$x + $core_half}]
    set pulldown_x [expr {$plate_inner + $plate / 2.0}]

    # Rows from the bottom up
    set resistor_bottom [expr {$y + $ring_space + $implant}]
    set pu_bottom [expr {$resistor_bottom + [lindex $head_metal 0]}]
    set pu_top [expr {$resistor_bottom + [lindex $head_metal 1]}]
    set device_y [expr {$y + $device_bottom}]
    set gate_top [expr {$device_y + $pass_finger + $pad_bottom + 0.3}]
    set rail_bottom [expr {max($gate_top, $device_y + $tap) + 0.3}]
    foreach net {VDD VB EN} {
        set rail($net) [list $rail_bottom [expr {$rail_bottom + $rail_width}]]
        set rail_bottom [expr {$rail_bottom + $rail_pitch}]
    }
    set en_y [expr {([lindex $rail(EN) 0] + [lindex $rail(EN) 1]) / 2.0}]
    set control_top [lindex $rail(EN) 1]
    set head_y [expr {$resistor_bottom + $resistor + 2 * $head - $head_via}]
    set pulldown_rise [expr {$gate_pad + $pulldown + $pulldown_gap}]
    set core_top [expr {max($resistor_bottom + $resistor + 2 * $head + $implant + $ring_space,
        $control_top + $band_gap + $pulldown_rise + $plate + $top_gap)}]
    set plate_top [expr {$core_top - $top_gap}]
    set plate_bottom [expr {$plate_top - $plate}]
    set pulldown_y [expr {$plate_bottom - $pulldown_gap - $pulldown}]
    set band_center [expr {$plate_top - $plate / 2.0}]
    if {$head_y < $plate_bottom + 0.3} {
        error "capunit: resistor $resistor um ends below the plate; make it longer"
    }

    # Rails, wide enough to abut the next unit over the ring
    set cell_left [expr {$x - $ring}]
    set cell_right [expr {$center + $core_half + $ring}]
    foreach net {VDD VB} {
        lassign $rail($net) bottom top
        quelt::rect metal3 $cell_left $bottom $cell_right $top
    }
    lassign $rail(EN) bottom top
    set en_reach [expr {$pulldown_x + 0.5}]
    set en_end $en_reach
    if {$dummy} {
        set en_end [expr {$pulldown_x + $pitch / 2.0 + $source_jog + 0.15}]
    }
    quelt::rect metal3 [expr {$center - $en_end}] $bottom [expr {$center + $en_end}] $top

    # Resistor heads at the bottom, tied by the PU line
    quelt::rect metal2 [expr {$center - $resistor_x - 0.18}] $pu_bottom \
        [expr {$center + $resistor_x + 0.18}] $pu_top

    foreach side {-1 1} {
        set suffix [expr {$side < 0 ? "p" : "n"}]

        # Capacitor
        set plate_left [expr {$side < 0 ? $center - $plate_outer : $center + $plate_inner}]
        quelt::place cap_cmim ${prefix}cap_$suffix [list w $mim l $mim doports 0] $plate_left $plate_bottom
        set top_left [expr {$plate_left + $top_margin}]
        set top_right [expr {$plate_left + $plate - $top_margin}]
        if {!$part} {
            quelt::label [expr {$side < 0 ? "LP" : "LN"}] metal6 $top_left [expr {$plate_bottom + $top_margin}] \
                $top_right [expr {$plate_top - $top_margin}]
        }

        # Resistor
        set resistor_center [expr {$center + $side * $resistor_x}]
        quelt::place rppd ${prefix}resistor_$suffix [list w 0.5 l $resistor bar 0 guard 0 doports 0] \
            [expr {$resistor_center - 0.25}] $resistor_bottom

        # Top head up to Metal5 and across to the plate
        # Widen the pads to 0.4 um, because the head's own Metal2 is below the minimum area.
        quelt::via [expr {$resistor_center - 0.1}] [expr {$head_y - 0.1}] \
            [expr {$resistor_center + 0.1}] [expr {$head_y + 0.1}] metal2 metal5
        foreach layer {metal2 metal3 metal4} {
            quelt::rect $layer [expr {$resistor_center - 0.2}] [expr {$head_y - 0.2}] \
                [expr {$resistor_center + 0.2}] [expr {$head_y + 0.2}]
        }
        set plate_edge [expr {$center + $side * ($plate_outer - 0.5)}]
        quelt::rect metal5 [expr {$resistor_center + $side * 0.2}] [expr {$head_y - 0.2}] \
            $plate_edge [expr {$head_y + 0.2}]

        # Pull-down just below the plate, drain on the inner strip
        set device_center [expr {$center + $side * $pulldown_x}]
        quelt::place sg13_lv_nmos ${prefix}pulldown_$suffix [list w $pulldown nf 1 topc 0 botc 1 {*}$mos] \
            [expr {$device_center - 0.405}] [expr {$pulldown_y - $gate_pad}]
        set device_top [expr {$pulldown_y + $pulldown}]
        set drain_x [expr {$device_center - $side * $pitch / 2.0}]
        set source_x [expr {$device_center + $side * $pitch / 2.0}]

        # Drain up to Metal5 and into the plate
        # Widen the pads to 0.5 um away from the gate, because a short pull-down leaves them below the minimum area.
        quelt::via [expr {$drain_x - 0.1}] [expr {$pulldown_y + 0.17}] \
            [expr {$drain_x + 0.1}] [expr {$device_top - 0.12}] metal1 metal5
        foreach layer {metal2 metal3 metal4} {
            quelt::rect $layer [expr {$drain_x + $side * 0.15}] [expr {$pulldown_y + 0.12}] \
                [expr {$drain_x - $side * 0.35}] [expr {$device_top - 0.07}]
        }
        quelt::rect metal5 [expr {$drain_x - 0.15}] [expr {$pulldown_y + 0.12}] \
            [expr {$drain_x + 0.15}] [expr {$plate_bottom + 0.5}]

        # Source out past the gate pad and down into the ring
        set source_wire [expr {$source_x + $side * $source_jog}]
        quelt::rect metal1 $source_x [expr {$pulldown_y + 0.1}] \
            [expr {$source_wire + $side * 0.13}] [expr {$pulldown_y + 0.4}]
        quelt::rect metal1 [expr {$source_wire - 0.13}] [expr {$y - 0.1}] \
            [expr {$source_wire + 0.13}] [expr {$pulldown_y + 0.4}]

        # Tie a dummy's EN rail down to the source wire
        if {$dummy} {
            quelt::via [expr {$source_wire - 0.1}] [expr {$en_y - 0.1}] \
                [expr {$source_wire + 0.1}] [expr {$en_y + 0.1}] metal1 metal3
            quelt::rect metal2 [expr {$source_wire - 0.2}] [expr {$en_y - 0.2}] \
                [expr {$source_wire + 0.2}] [expr {$en_y + 0.2}]
        }

        # Gate down to the EN rail
        set pad_y [expr {$pulldown_y - $pad_bottom - 0.25}]
        quelt::via [expr {$device_center - 0.1}] $pad_y [expr {$device_center + 0.1}] \
            [expr {$pad_y + 0.2}] metal1 metal2
        quelt::rect metal2 [expr {$device_center - 0.13}] $en_y \
            [expr {$device_center + 0.13}] [expr {$pad_y + 0.2}]
        quelt::via [expr {$device_center - 0.1}] [expr {$en_y - 0.1}] \
            [expr {$device_center + 0.1}] [expr {$en_y + 0.1}] metal2 metal3
    }

    # Switch
    # Build it from two halves that a half turn maps onto each other with SP and SN swapped,
    # so that each plate sees the same switch. A mirror cannot do this, since no SP or SN
    # metal could then cross the centre line.
    set switch_bottom [expr {$band_center - $finger / 2.0}]
    set switch_top [expr {$band_center + $finger / 2.0}]
    foreach side {-1 1} {
        set suffix [expr {$side < 0 ? "p" : "n"}]
        set left [expr {$side < 0 ? $center - $switch_edge : $center + $half_gap}]
        quelt::place sg13_lv_nmos ${prefix}switch_$suffix \
            [list w $finger nf $half_units topc 1 botc 1 {*}$mos] $left [expr {$switch_bottom - $gate_pad}]

        # Take SP strips up through the top gate bar and SN strips down through the bottom one
        set strip_via [expr {$finger / 2.0 - 0.12 - $via_clear}]
        for {set k 0} {$k <= $half_units} {incr k} {
            set strip_x [expr {$left + 0.15 + $k * $pitch}]
            set outer [expr {$side < 0 ? $k : $half_units - $k}]
            set direction [expr {($outer % 2 == 0) == ($side < 0) ? 1 : -1}]
            set end [expr {$band_center + $direction * ($finger / 2.0 - 0.12)}]
            set inner [expr {$end - $direction * $strip_via}]
            quelt::rect via1 [expr {$strip_x - 0.1}] $inner [expr {$strip_x + 0.1}] $end

            # Column from the via bar to the sheet's outer edge
            set from [expr {$inner + $direction * 0.05}]
            set to [expr {$band_center + $direction * ($finger / 2.0 + $sheet_reach - 0.05)}]
            quelt::via [expr {$strip_x - 0.1}] [expr {min($from, $to)}] \
                [expr {$strip_x + 0.1}] [expr {max($from, $to)}] metal2 metal3
        }
    }

    # Join the gate bars of the halves
    foreach bar_y [list [expr {$switch_bottom - $pad_top}] [expr {$switch_top + $pad_bottom}]] {
        quelt::rect metal1 [expr {$center - $half_gap - 0.3}] $bar_y \
            [expr {$center + $half_gap + 0.3}] [expr {$bar_y + 0.16}]
    }

    # Run the SP sheet over the top half to the left plate and the SN sheet over the bottom half to the right one
    # Start the sheets on Metal3 and leave a wide gap between them at the centre line, because
    # Metal2 over the strips of the other net, or a full stack of both nets face to face, sits across the open switch.
    foreach side {-1 1} {
        set near [expr {$band_center - $side * $sheet_gap / 2.0}]
        set far [expr {$band_center - $side * ($finger / 2.0 + $sheet_reach)}]
        set tip [expr {$center - $side * ($switch_edge - $pitch)}]
        set reach [expr {$center + $side * ($plate_inner + 0.5)}]
        quelt::via [expr {$tip + $side * 0.05}] [expr {min($near, $far) + 0.05}] \
            [expr {$center + $side * $switch_edge}] [expr {max($near, $far) - 0.05}] metal3 metal5
        quelt::rect metal5 $tip $near $reach $far
    }

    # Switch gates down to the EN rail
    quelt::rect metal1 [expr {$center - 0.15}] $en_y [expr {$center + 0.15}] \
        [expr {$switch_bottom - $pad_bottom}]
    quelt::via [expr {$center - 0.1}] [expr {$en_y - 0.1}] [expr {$center + 0.1}] \
        [expr {$en_y + 0.1}] metal1 metal3

    # Pass device and its n-well taps
    set pass_top [expr {$device_y + $pass_finger}]
    quelt::place sg13_lv_pmos ${prefix}pass [list w $pass_finger nf 2 topc 1 botc 0 {*}$mos] \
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
        quelt::via [expr {$tap_x - 0.1}] [expr {$tap_y - 0.1}] [expr {$tap_x + 0.1}] \
            [expr {$tap_y + 0.1}] metal1 metal2
        quelt::rect metal2 [expr {$tap_x - 0.13}] $tap_y [expr {$tap_x + 0.13}] $vdd_y
        quelt::via [expr {$tap_x - 0.1}] [expr {$vdd_y - 0.1}] [expr {$tap_x + 0.1}] \
            [expr {$vdd_y + 0.1}] metal2 metal3

        # Source up to the VB rail
        set source_x [expr {$center + $side * $pitch}]
        set source_y [expr {$device_y + $pass_finger / 2.0}]
        set vb_y [expr {([lindex $rail(VB) 0] + [lindex $rail(VB) 1]) / 2.0}]
        quelt::via [expr {$source_x - 0.1}] [expr {$source_y - 0.1}] [expr {$source_x + 0.1}] \
            [expr {$source_y + 0.1}] metal1 metal2
        quelt::rect metal2 [expr {$source_x - 0.13}] $source_y [expr {$source_x + 0.13}] $vb_y
        quelt::via [expr {$source_x - 0.1}] [expr {$vb_y - 0.1}] [expr {$source_x + 0.1}] \
            [expr {$vb_y + 0.1}] metal2 metal3
    }

    # Drain down to the PU line
    set pu_y [expr {($pu_bottom + $pu_top) / 2.0}]
    quelt::rect metal1 [expr {$center - 0.13}] [expr {$pu_y - 0.15}] [expr {$center + 0.13}] \
        [expr {$device_y + 0.1}]
    quelt::via [expr {$center - 0.1}] [expr {$pu_y - 0.1}] [expr {$center + 0.1}] \
        [expr {$pu_y + 0.1}] metal1 metal2

    # Gate up to the EN rail
    set pad_y [expr {$pass_top + $pad_bottom + 0.05}]
    quelt::via [expr {$center - 0.1}] $pad_y [expr {$center + 0.1}] [expr {$pad_y + 0.2}] metal1 metal2
    quelt::rect metal2 [expr {$center - 0.13}] $pad_y [expr {$center + 0.13}] $en_y

    # Tie a dummy's top plates to the ring above it
    # Join both plates on TopMetal2 and drop to the ring's Metal1 on the centre line, because a
    # floating plate leaves a node that only capacitors hold, which stalls the operating point.
    if {$dummy} {
        set tie_y [expr {$core_top + $ring / 2.0}]
        quelt::via [expr {$center - 0.1}] [expr {$tie_y - 0.1}] [expr {$center + 0.1}] \
            [expr {$tie_y + 0.1}] metal1 metal5
        foreach layer {metal2 metal3 metal4} {
            quelt::rect $layer [expr {$center - 0.2}] [expr {$tie_y - 0.2}] [expr {$center + 0.2}] \
                [expr {$tie_y + 0.2}]
        }
        quelt::rect metal5 [expr {$center - 0.31}] [expr {$tie_y - 0.31}] [expr {$center + 0.31}] \
            [expr {$tie_y + 0.31}]
        box values [quelt::snap [expr {$center - 0.31}]] [quelt::snap [expr {$tie_y - 0.31}]] \
            [quelt::snap [expr {$center + 0.31}]] [quelt::snap [expr {$tie_y + 0.31}]]
        paint via5
        quelt::rect metal6 [expr {$center - 1.0}] [expr {$tie_y - 1.0}] [expr {$center + 1.0}] \
            [expr {$tie_y + 1.0}]
        set tie_boxes [list [list [expr {$center - 0.95}] [expr {$tie_y - 0.95}] [expr {$center + 0.95}] \
            [expr {$tie_y + 0.95}]]]
        set via_top [expr {$plate_top - $top_margin}]
        foreach left [list [expr {$center - $plate_outer + $top_margin}] [expr {$center + $plate_inner + $top_margin}]] {
            lappend tie_boxes [list $left [expr {$via_top - 1.9}] [expr {$left + $plate - 2 * $top_margin}] $via_top]
        }
        foreach tie $tie_boxes {
            box values {*}[lmap value $tie {quelt::snap $value}]
            paint via6
        }
        quelt::rect metal7 [expr {$center - $plate_outer + $top_margin}] [expr {$via_top - 1.9}] \
            [expr {$center + $plate_outer - $top_margin}] [expr {$tie_y + 1.0}]
    }

    # Keep the geometry for a bank
    set capunit::last [dict create center $center core_half $core_half core_top $core_top \
        rails [array get rail] en_reach $en_reach plate_inner $plate_inner plate_outer $plate_outer \
        plate_bottom $plate_bottom plate_top $plate_top band_center $band_center top_margin $top_margin]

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
