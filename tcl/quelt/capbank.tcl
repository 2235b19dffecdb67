# Binary bank of switched units

namespace eval quelt::capbank {
    variable defaults {bits 3 ring 0.7 x 0 y 0 prefix "" part 0}
    variable last {}

    # Tank buses on TopMetal2
    variable bus_width 3.0

    # Bit lines on Metal4
    variable track_width 0.4
    variable track_gap 0.25
    variable jog 2.0
}

# Bit of each active unit along the row
# Give unit k the bit of its lowest set bit counted from the top, which puts every bit's
# centroid on the middle unit.
proc quelt::capbank::pattern {bits} {
    if {![string is integer -strict $bits] || $bits < 1 || $bits > 5} {
        error "capbank: bits must be 1 to 5, not $bits"
    }
    set order {}
    for {set k 1} {$k < (1 << $bits)} {incr k} {
        set zeros 0
        while {!(($k >> $zeros) & 1)} {
            incr zeros
        }
        lappend order [expr {$bits - 1 - $zeros}]
    }
    return $order
}

# Grid of the bank: one list per row, a bit number for an active unit and D for a dummy
proc quelt::capbank::grid {bits} {
    set order [pattern $bits]
    set edge [lrepeat [expr {[llength $order] + 2}] D]
    return [list $edge [list D {*}$order D] $edge]
}

# Write the bank's subcircuit from its grid
# Name the unit after the bank, because banks of different units must not define one name twice
# when a deck takes in more than one of them.
proc quelt::capbank::subcircuit {unit bits} {
    set unit_cell "${::quelt::netlist::cell}_unit"
    quelt::netlist::child $unit_cell [list quelt::capunit::subcircuit $unit]
    quelt::netlist::port LP LN
    for {set bit 0} {$bit < $bits} {incr bit} {
        quelt::netlist::port B$bit
    }
    quelt::netlist::port VB VDD VSS

    # Repeat the unit, since a subcircuit of our own never takes m=
    set active 0
    set dummies 0
    foreach row [grid $bits] {
        foreach entry $row {
            if {$entry eq "D"} {
                incr dummies
                quelt::netlist::device D$dummies $unit_cell [list VSS VSS VSS VB VDD VSS] {}
            } else {
                incr active
                quelt::netlist::device U$active $unit_cell [list LP LN B$entry VB VDD VSS] {}
            }
        }
    }
}

# Draw the bank and return its box for the outer guard ring
proc quelt::capbank {unit args} {
    set options [dict merge $capbank::defaults $args]
    dict with options {}
    namespace upvar ::quelt::capbank bus_width bus_width track_width track_width track_gap track_gap jog jog

    # Check the unit, its ring and the corner before anything is drawn
    capunit::derive [dict merge $unit [list ring $ring x $x y $y]]
    set grid [capbank::grid $bits]
    set columns [llength [lindex $grid 0]]

    # Units, each in its own ring, sharing ring sides with their neighbours
    set pitch_x ""
    set row_y $y
    set index 0
    foreach row $grid {
        set column_x $x
        foreach entry $row {
            incr index
            set box [quelt::capunit {*}$unit ring $ring x $column_x y $row_y prefix ${prefix}u${index}_ \
                part 1 dummy [expr {$entry eq "D"}]]
            quelt::ring $box $ring ""
            if {$pitch_x eq ""} {
                set geometry $capunit::last
                lassign $box left bottom right top
                set pitch_x [expr {$right - $left + $ring}]
                set pitch_y [expr {$top - $bottom + $ring}]
            }
            set column_x [expr {$column_x + $pitch_x}]
        }
        set row_y [expr {$row_y + $pitch_y}]
    }
    set right [expr {$x + $columns * $pitch_x - $ring}]
    set top [expr {$y + [llength $grid] * $pitch_y - $ring}]
    set middle [expr {($x + $right) / 2.0}]
    dict with geometry {}
    array set rail $rails

    # Tank buses over the plates of the middle row
    # Run each bus along the middle of its own plates, LP over the upper and LN over the lower ones,
    # so that the plates' TopMetal1 screens most of its length from the substrate and the two
    # thick lines run a plate and a switch apart.
    set active_y [expr {$y + $pitch_y}]
    set metal_half [expr {$plate / 2.0 - $top_margin}]
    if {$bus_width > 2 * $metal_half + 1e-9} {
        error "capbank: a $bus_width um bus does not fit on the unit's [expr {2 * $metal_half}] um TopMetal1 plates"
    }
    set active {}
    for {set column 0} {$column < $columns} {incr column} {
        if {[lindex $grid 1 $column] ne "D"} {
            lappend active $column
        }
    }
    foreach net {LP LN} plate_bottom [list $lp_bottom $ln_bottom] {
        set bus_center [expr {$active_y - $y + $plate_bottom + $plate / 2.0}]
        set bus_bottom [expr {$bus_center - $bus_width / 2.0}]
        set bus_top [expr {$bus_center + $bus_width / 2.0}]
        set first [expr {[lindex $active 0] * $pitch_x + $center - $metal_half}]
        set last [expr {[lindex $active end] * $pitch_x + $center + $metal_half}]
        quelt::rect metal7 $first $bus_bottom $last $bus_top
        if {!$part} {
            quelt::label $net metal7 [expr {$middle - 1}] $bus_bottom [expr {$middle + 1}] $bus_top
        }
        dict set buses $net [list $first $bus_bottom $last $bus_top]

        # TopVia2 onto each plate under the bus
        foreach column $active {
            set unit_center [expr {$column * $pitch_x + $center}]
            quelt::rect via6 [expr {$unit_center - $metal_half}] $bus_bottom [expr {$unit_center + $metal_half}] $bus_top
        }
    }

    # Bit lines under the middle row's EN rails
    set band_bottom [expr {$active_y + [lindex $rail(VDD) 0] - $y}]
    set en_y [expr {$active_y + ([lindex $rail(EN) 0] + [lindex $rail(EN) 1]) / 2.0 - $y}]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set track_bottom [expr {$band_bottom + $bit * ($track_width + $track_gap)}]
        set track($bit) [expr {$track_bottom + $track_width / 2.0}]
        quelt::rect metal4 [expr {$x + 0.3}] $track_bottom [expr {$right - 0.3}] \
            [expr {$track_bottom + $track_width}]
        if {!$part} {
            quelt::label B$bit metal4 [expr {$x + 0.3}] $track_bottom [expr {$x + 1.3}] \
                [expr {$track_bottom + $track_width}]
        }
        dict set tracks B$bit [list [expr {$x + 0.3}] $track_bottom [expr {$right - 0.3}] \
            [expr {$track_bottom + $track_width}]]
    }
    if {$track([expr {$bits - 1}]) + $track_width / 2.0 + $track_gap > $en_y - 0.15 + 1e-9} {
        error "capbank: $bits bit lines do not fit below the EN rail"
    }

    # Jog each EN rail down to its bit line on Metal5
    for {set column 0} {$column < $columns} {incr column} {
        set entry [lindex $grid 1 $column]
        if {$entry eq "D"} {
            continue
        }
        set jog_x [expr {$x + $column * $pitch_x + $center - $x + $jog}]
        quelt::via [expr {$jog_x - 0.1}] [expr {$en_y - 0.1}] [expr {$jog_x + 0.1}] [expr {$en_y + 0.1}] metal3 metal5

        # Stretch the Metal4 pad along the rail to its minimum area, since the bit line below leaves no room to grow it down
        quelt::rect metal4 [expr {$jog_x - 0.25}] [expr {$en_y - 0.15}] [expr {$jog_x + 0.25}] [expr {$en_y + 0.15}]
        quelt::rect metal5 [expr {$jog_x - 0.15}] [expr {$track($entry) - 0.15}] \
            [expr {$jog_x + 0.15}] [expr {$en_y + 0.15}]
        quelt::via [expr {$jog_x - 0.1}] [expr {$track($entry) - 0.1}] [expr {$jog_x + 0.1}] \
            [expr {$track($entry) + 0.1}] metal4 metal5
    }

    # Join the rows' VB rails on the right edge and VDD rails on the left edge
    foreach {net strap_x} [list VB [expr {$right + $ring / 2.0}] VDD [expr {$x - $ring / 2.0}]] {
        set rail_y {}
        for {set row 0} {$row < [llength $grid]} {incr row} {
            lappend rail_y [expr {$y + $row * $pitch_y + ([lindex $rail($net) 0] + [lindex $rail($net) 1]) / 2.0 - $y}]
        }
        foreach level $rail_y {
            quelt::via [expr {$strap_x - 0.1}] [expr {$level - 0.1}] [expr {$strap_x + 0.1}] \
                [expr {$level + 0.1}] metal3 metal5
            quelt::rect metal4 [expr {$strap_x - 0.15}] [expr {$level - 0.25}] [expr {$strap_x + 0.15}] [expr {$level + 0.25}]
        }
        set strap [list [expr {$strap_x - 0.3}] [expr {[lindex $rail_y 0] - 0.3}] \
            [expr {$strap_x + 0.3}] [expr {[lindex $rail_y end] + 0.3}]]
        quelt::rect metal5 {*}$strap
        if {!$part} {
            quelt::label $net metal5 {*}$strap
        }
        dict set straps $net [list $strap $rail_y]
    }

    # Keep the geometry for a block: tank buses, bit lines, bias straps with their rail levels, and the rows
    set capbank::last [dict create buses $buses tracks $tracks straps $straps pitch [list $pitch_x $pitch_y] \
        rows [llength $grid] columns $columns active $active unit $geometry]

    # Label the outer ring
    if {!$part} {
        quelt::label VSS metal1 [expr {$x - $ring}] [expr {$y - $ring}] [expr {$right + $ring}] $y
        capbank::subcircuit $unit $bits
    }
    return [list $x $y $right $top]
}
