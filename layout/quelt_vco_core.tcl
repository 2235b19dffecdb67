# VCO core block
source [file join [file dirname [info script]] setup.tcl]

set sizes [dict get $quelt::sizes quelt_vco_core]
dict with sizes {}
set ring 0.7
set bank_sizes [dict get $quelt::sizes quelt_capbank3]
if {[dict get $bank_sizes ring] != $ring} {
    error "quelt_vco_core: the bank's ring [dict get $bank_sizes ring] um differs from the core's $ring um"
}

# Refuse a fixed MIM, which this block does not draw
if {$fixed != 0} {
    error "quelt_vco_core: fixed $fixed fF asks for a fixed MIM across the tank, which this layout does not draw;\
        set fixed 0 in layout/sizes.tcl or draw the MIM first"
}

# Hold VB at three quarters of VDD, the bias that the bank's sizing runs assume
if {$lower != 3 * $upper} {
    error "quelt_vco_core: a divider of $lower units below VB and $upper above does not give VB = 0.75 VDD"
}

# Stack from a Metal3 pad up to a TopMetal1 pad, and return the TopMetal1 pad
# Give each via level the whole pad, because a cut of Via3 or Via4 adds 9 ohm and this stack lies in
# series with the pair, whose negative conductance turns series resistance into capacitance.
proc top_stack {x1 y1 x2 y2 metal_x1 metal_x2} {
    quelt::via [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}] metal3 metal5
    box values [quelt::snap $x1] [quelt::snap $y1] [quelt::snap $x2] [quelt::snap $y2]
    paint via5
    set pad [list $metal_x1 [expr {$y1 - 0.32}] $metal_x2 [expr {$y2 + 0.32}]]
    quelt::rect metal6 {*}$pad
    return $pad
}

# Paint TopVia2 over a region, which Magic draws with the enclosures of both metals
proc top_via {x1 y1 x2 y2} {
    box values [quelt::snap [expr {min($x1, $x2)}]] [quelt::snap [expr {min($y1, $y2)}]] \
        [quelt::snap [expr {max($x1, $x2)}]] [quelt::snap [expr {max($y1, $y2)}]]
    paint via6
}

# Drop from a Metal2 pad to Metal5, with pads on the levels between for their minimum area
proc pad_stack {x y} {
    quelt::via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] metal2 metal5
    foreach layer {metal2 metal3 metal4} {
        quelt::rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

quelt::start quelt_vco_core

# Bank in a cell of its own
# Draw it as the procedure does and turn it a quarter turn counterclockwise into the block, so that its
# LP bus lies left of its LN bus like the pair's and the fine array's straps. The tank leaves the bank
# on TopMetal2 along the two lanes that the dummies' TopMetal2 ties leave free, one between the active
# row and each row of dummies, from both ends of the buses.
load quelt_vco_core_bank -silent
box values 0 0 0 0
set bank_box [quelt::capbank [dict get $quelt::sizes quelt_capunit] {*}$bank_sizes prefix bank_ part 1]
set bank [set quelt::capbank::last]
lassign $bank_box bank_left bank_bottom bank_right bank_top
lassign [dict get $bank pitch] pitch_x pitch_y
set unit [dict get $bank unit]
set columns [dict get $bank columns]
lassign [dict get $bank buses LP] lp_first lp_bottom lp_last lp_top
lassign [dict get $bank buses LN] ln_first ln_bottom ln_last ln_top
if {$lp_first != $ln_first || $lp_last != $ln_last} {
    error "quelt_vco_core: the bank's buses do not end level"
}
set bus_width [expr {$lp_top - $lp_bottom}]

# TopMetal2 tie of the first dummy, which every dummy repeats at its own place
lassign [dict get $unit sheet] sheet_left sheet_bottom sheet_right sheet_top
set sheet_last_right [expr {$sheet_right + ($columns - 1) * $pitch_x}]

# Lanes between the rows' ties, one for each net, at the least TopMetal2 space from both
set lane(LN) [list [expr {$sheet_top + 2.0}] [expr {$pitch_y + $sheet_bottom - 2.0}]]
set lane(LP) [list [expr {$pitch_y + $sheet_top + 2.0}] [expr {2 * $pitch_y + $sheet_bottom - 2.0}]]
foreach net {LP LN} {
    lassign $lane($net) low high
    if {$high - $low < 2.0 - 1e-9} {
        error "quelt_vco_core: the $net lane between the bank's rows is [expr {$high - $low}] um, below TopMetal2's 2 um"
    }
}

# Lanes out of both ends of the bank, each joined to its bus by a jog as wide as the bus
# Run each lane past the bank's outer ring, where the block's TopMetal2 takes over.
set lane_start [expr {$bank_left - $ring - 1.7}]
set lane_end [expr {$bank_right + $ring + 1.64}]
foreach net {LP LN} {
    lassign $lane($net) low high
    lassign [dict get $bank buses $net] first bus_low last bus_high
    quelt::rect metal7 $lane_start $low [expr {$first + $bus_width}] $high
    quelt::rect metal7 [expr {$last - $bus_width}] $low $lane_end $high
    foreach x [list $first [expr {$last - $bus_width}]] {
        quelt::rect metal7 $x [expr {min($low, $bus_low)}] [expr {$x + $bus_width}] [expr {max($high, $bus_high)}]
    }
}

# Bit lines out of the VSS end of the bank, clear of the VDD strap's pads on the middle row
# B2 runs straight out, B0 drops below the pad level first, and B1 crosses over B2 on Metal5.
set track_bottom [lindex [dict get $bank tracks B0] 1]
set track_start [lindex [dict get $bank tracks B0] 0]
lassign [dict get $bank straps VDD] vdd_strap vdd_levels
set pad_low [expr {[lindex $vdd_levels 1] - 0.25}]
set pad_high [expr {[lindex $vdd_levels 1] + 0.25}]
set exit_end [expr {$bank_left - $ring - 0.3}]
set exit(B0) [list [expr {$track_bottom - 0.65}] [expr {$track_bottom - 0.25}]]
set exit(B1) [list [expr {$track_bottom + 1.95}] [expr {$track_bottom + 2.35}]]
set exit(B2) [list [lindex [dict get $bank tracks B2] 1] [lindex [dict get $bank tracks B2] 3]]
if {[lindex $exit(B0) 1] > $pad_low - 0.21 + 1e-9 || [lindex $exit(B2) 0] < $pad_high + 0.21 - 1e-9} {
    error "quelt_vco_core: the bit-line exits do not clear the bank's VDD strap pads"
}
foreach bit {B0 B1 B2} {
    lassign $exit($bit) low high
    quelt::rect metal4 $exit_end $low [expr {$track_start + 0.4}] $high
}
lassign [dict get $bank tracks B0] - low - -
quelt::rect metal4 $track_start [lindex $exit(B0) 0] [expr {$track_start + 0.4}] [expr {$low + 0.4}]
lassign [dict get $bank tracks B1] - low - high
set jog_x [expr {$track_start + 0.2}]
set track_middle [expr {($low + $high) / 2.0}]
set exit_middle [expr {([lindex $exit(B1) 0] + [lindex $exit(B1) 1]) / 2.0}]
foreach level [list $track_middle $exit_middle] {
    quelt::via [expr {$jog_x - 0.1}] [expr {$level - 0.1}] [expr {$jog_x + 0.1}] [expr {$level + 0.1}] metal4 metal5
}
quelt::rect metal5 [expr {$jog_x - 0.15}] [expr {$track_middle - 0.15}] [expr {$jog_x + 0.15}] [expr {$exit_middle + 0.15}]
save quelt_vco_core_bank
select top cell
set bank_bbox [box values]
select clear

# Block frame: the centre line between the bank's buses is x = 0, and a bank point (u, v) lands on
# (centre - v, base + u) after the turn
set centre [quelt::snap [expr {($lp_bottom + $lp_top + $ln_bottom + $ln_top) / 4.0}]]
set pair_options [quelt::ccpair::derive [dict get $quelt::sizes quelt_ccpair]]
set fine_options [quelt::finecap::derive [dict get $quelt::sizes quelt_finecap]]
set mirror_options [quelt::pmirror::derive [dict get $quelt::sizes quelt_pmirror]]
set fine_height [dict get $fine_options height]
set fine_half [dict get $fine_options core_half]
set mirror_height [dict get $mirror_options height]
set mirror_width [dict get $mirror_options width]

# Rows from the bottom: the LCT bar, the mirror, a channel for IBIAS, the fine array, the bank and the top row
set bar_height 3.0
set bar_gap 1.0
set bias_gap 2.0
set mirror_y [expr {$bar_height + $bar_gap + $ring}]
set mirror_top [expr {$mirror_y + $mirror_height}]
set fine_y [expr {$mirror_top + $ring + $bias_gap + $ring}]
set fine_top [expr {$fine_y + $fine_height}]
set base [quelt::snap [expr {$fine_top + $ring - ($bank_left - $ring)}]]
proc to_block {u v} {
    return [list [quelt::snap [expr {$::centre - $v}]] [quelt::snap [expr {$::base + $u}]]]
}
proc box_block {u1 v1 u2 v2} {
    lassign [to_block $u1 $v1] x1 y1
    lassign [to_block $u2 $v2] x2 y2
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# Place the bank
load quelt_vco_core_draw
lassign $bank_bbox u1 v1 u2 v2
set placed [box_block $u1 $v1 $u2 $v2]
box values [lindex $placed 0] [lindex $placed 1] [lindex $placed 0] [lindex $placed 1]
getcell quelt_vco_core_bank 270
set landed [box values]
foreach want $placed got $landed {
    if {abs($want - $got) > 1e-6} {
        error "quelt_vco_core: the turned bank landed on $landed, not $placed"
    }
}
select clear
lassign [box_block [expr {$bank_left - $ring}] [expr {$bank_bottom - $ring}] [expr {$bank_right + $ring}] \
    [expr {$bank_top + $ring}]] bank_x1 bank_y1 bank_x2 bank_y2

# Tank spines: one TopMetal2 line a side, mirrored about the centre line
lassign [box_block 0 [lindex $lane(LP) 0] 0 [lindex $lane(LP) 1]] lp_lane_x1 - lp_lane_x2 -
lassign [box_block 0 [lindex $lane(LN) 0] 0 [lindex $lane(LN) 1]] ln_lane_x1 - ln_lane_x2 -
set spine_outer [expr {max(-$lp_lane_x1, $ln_lane_x2)}]

# Top row: the pair on the centre line, the divider left of it and the VB decoupling MIM right of it
set top_y [expr {$bank_y2 + $ring}]
set pair_width [lindex [dict get $pair_options box] 2]
set pair_x [quelt::snap [expr {-$pair_width / 2.0}]]
set pair_box [quelt::ccpair {*}[dict get $quelt::sizes quelt_ccpair] x $pair_x y $top_y part 1]
quelt::ring $pair_box $ring ""

# Pair's straps up to TopMetal1
# Run both straps on Metal3 over the whole height of the pair's rails, so that the two stacks mirror
# each other, and widen each stack outward over the ring for more cuts. TopMetal1 reaches farther
# out, so that it holds three columns of TopVia2.
set pair_plan [quelt::ccpair::derive [concat [dict get $quelt::sizes quelt_ccpair] [list x $pair_x y $top_y]]]
set wiring [dict get $pair_plan wiring]
set strap [dict get $pair_plan strap]
set stack_low [expr {min([lindex [dict get $wiring LP rails] 0 0], [lindex [dict get $wiring LN rails] 0 0])}]
set stack_high [expr {max([lindex [dict get $wiring LP rails] end 1], [lindex [dict get $wiring LN rails] end 1])}]
set stack_reach 2.0
set metal_reach 5.9
foreach net {LP LN} side {-1 1} {
    set strap_x [dict get $wiring $net strap]
    set inner [expr {$side < 0 ? $strap_x + $strap : $strap_x}]
    set outer [expr {$side < 0 ? $strap_x - $stack_reach : $strap_x + $strap + $stack_reach}]
    set metal_inner [expr {$inner - $side * 0.32}]
    set pad($net) [top_stack [expr {min($inner, $outer)}] $stack_low [expr {max($inner, $outer)}] $stack_high \
        [expr {min($metal_inner, $metal_inner + $side * $metal_reach)}] [expr {max($metal_inner, $metal_inner + $side * $metal_reach)}]]
}
set spine_inner [expr {min(-[lindex $pad(LP) 2], [lindex $pad(LN) 0])}]
if {abs(-[lindex $pad(LP) 2] - [lindex $pad(LN) 0]) > 1e-6 || abs(-[lindex $pad(LP) 0] - [lindex $pad(LN) 2]) > 1e-6} {
    error "quelt_vco_core: the pair's stacks do not mirror each other about the centre line"
}
if {[lindex $pad(LN) 2] > $spine_outer + 1e-6} {
    error "quelt_vco_core: the pair's TopMetal1 pads reach past the spines"
}

# Divider, its VSS end tied up to its ring, and the decoupling MIM, each in a ring on the bank's ring
set divider_x [expr {$bank_x1 + $ring}]
set divider_box [quelt::divider lower $lower upper $upper resistor $resistor flip 1 x $divider_x y $top_y \
    prefix vb_ part 1]
quelt::ring $divider_box $ring ""
set divider [set quelt::divider::last]
set plate [expr {$decap + 1.2}]
set decap_box [list [expr {$bank_x2 - $ring - $plate - 1.2}] $top_y [expr {$bank_x2 - $ring}] [expr {$top_y + $plate + 1.2}]]
lassign $decap_box decap_x1 decap_y1 decap_x2 decap_y2
quelt::place cap_cmim vb_decap [list w $decap l $decap doports 0] [expr {$decap_x1 + 0.6}] [expr {$decap_y1 + 0.6}]
quelt::ring $decap_box $ring ""

# Top edge over the rings and the MIM's VSS tie, which reaches past its ring
set tie_x [expr {($decap_x1 + $decap_x2) / 2.0}]
set tie_y [expr {$decap_y2 + $ring / 2.0}]
set top_edge [expr {max([lindex $pair_box 3] + $ring, [lindex $divider_box 3] + $ring, $tie_y + 1.0)}]

# Spines from the bank's lanes up over the pair's stacks to the top edge
# Start them 2 um past the end dummies' TopMetal2 ties, where the lanes still run under them.
lassign [to_block [expr {$sheet_last_right + 2.0}] 0] - spine_low
foreach side {-1 1} {
    quelt::rect metal7 [expr {$side * $spine_inner}] $spine_low [expr {$side * $spine_outer}] $top_edge
}
foreach net {LP LN} {
    top_via {*}$pad($net)
}

# Fine array below the bank, centred on the centre line, its ring on the bank's ring
set fine_box [quelt::finecap {*}[dict get $quelt::sizes quelt_finecap] x [expr {-$fine_half}] y $fine_y \
    prefix fine_ part 1]
quelt::ring $fine_box $ring ""
set fine [set quelt::finecap::last]
if {abs([lindex $fine_box 3] + $ring - $bank_y1) > 1e-6} {
    error "quelt_vco_core: the fine array's ring does not meet the bank's"
}

# Spines from the bank's lanes at its VSS end down onto the fine array's top plates
# Land on the plates' TopMetal1 with three rows of TopVia2, and no more, because TopMetal2 over a plate
# adds to its capacitance to the substrate in the extraction.
lassign [to_block [expr {$sheet_left - 2.0}] 0] - spine_high
lassign [lindex [dict get $fine plates LP] end] plate_x1 plate_y1 plate_x2 plate_y2
set metal_top [expr {$plate_y2 - 0.8}]
if {$plate_x1 + 0.8 > -$spine_outer + 1e-6 || $plate_x2 - 0.8 < -$spine_inner - 1e-6} {
    error "quelt_vco_core: the spines do not lie over the fine array's top plates"
}
set landing 5.82
foreach side {-1 1} {
    quelt::rect metal7 [expr {$side * $spine_inner}] [expr {$metal_top - $landing}] [expr {$side * $spine_outer}] $spine_high
    top_via [expr {$side * $spine_inner}] [expr {$metal_top - $landing}] [expr {$side * $spine_outer}] $metal_top
}

# Mirror at the bottom, centred
set mirror_x [quelt::snap [expr {-$mirror_width / 2.0}]]
set mirror_box [quelt::pmirror {*}[dict get $quelt::sizes quelt_pmirror] x $mirror_x y $mirror_y prefix mirror_ part 1]
quelt::ring $mirror_box $ring ""
set mirror [set quelt::pmirror::last]

# LCT bar under the mirror, joining both OUT straps on Metal3 to Metal5
set mirror_x2 [expr {$mirror_x + $mirror_width}]
quelt::via [expr {$mirror_x + 0.05}] 0.05 [expr {$mirror_x2 - 0.05}] [expr {$bar_height - 0.05}] metal3 metal5
foreach {left right} [dict get $mirror OUT] {
    quelt::rect metal3 $left 0 $right [expr {$mirror_y + 0.5}]
}

# Rings joined across the IBIAS channel
set channel_low [expr {$mirror_top + $ring}]
set channel_high [expr {$fine_y - $ring}]
foreach x {-20.0 20.0} {
    quelt::rect metal1 [expr {$x - 1.0}] [expr {$channel_low - 0.1}] [expr {$x + 1.0}] [expr {$channel_high + 0.1}]
}

# Left edge: the VDD trunk on Metal5, with the inputs passing under it to the edge
set trunk_x2 [expr {$bank_x1 - 1.0}]
set trunk_x1 [expr {$trunk_x2 - 4.0}]
set left_edge $trunk_x1
set vdd_bar [list [expr {$mirror_top - 3.5}] [expr {$mirror_top - 0.5}]]
lassign [dict get $divider VDD] divider_vdd_x divider_vdd_y
quelt::rect metal5 $trunk_x1 [lindex $vdd_bar 0] $trunk_x2 [expr {$divider_vdd_y + 0.3}]

# IBIAS from the mirror's strap up into the channel and out to the left edge
lassign [dict get $mirror IBIAS] bias_x1 - bias_x2 -
set bias_y [list [expr {$channel_low + 0.7}] [expr {$channel_high - 0.7}]]
quelt::rect metal3 $bias_x1 [expr {$mirror_top - 0.1}] $bias_x2 [lindex $bias_y 1]
quelt::rect metal3 $left_edge [lindex $bias_y 0] $bias_x2 [lindex $bias_y 1]

# VDD bar over the top of the mirror to both VDD straps, on Metal4 and Metal5
lassign $vdd_bar low high
set vdd_straps [dict get $mirror VDD]
quelt::via [expr {$trunk_x1 + 0.05}] [expr {$low + 0.05}] [expr {[lindex $vdd_straps 3] - 0.05}] [expr {$high - 0.05}] \
    metal4 metal5
foreach {left right} $vdd_straps {
    quelt::via [expr {$left + 0.05}] [expr {$low + 0.05}] [expr {$right - 0.05}] [expr {$high - 0.05}] metal3 metal4
}

# Fine array's VDD and VTUNE rails out to the left edge, VDD up to the trunk
lassign [dict get $fine VDD] rail_x1 rail_y1 - rail_y2
quelt::rect metal3 $trunk_x1 $rail_y1 $rail_x1 $rail_y2
quelt::via [expr {$trunk_x1 + 0.1}] [expr {$rail_y1 + 0.05}] [expr {$trunk_x2 - 0.1}] [expr {$rail_y2 - 0.05}] metal3 metal5
lassign [dict get $fine VTUNE] rail_x1 rail_y1 - rail_y2
quelt::rect metal3 $left_edge $rail_y1 $rail_x1 $rail_y2

# Bank's VDD strap along its ring out to the trunk
lassign [box_block {*}$vdd_strap] strap_x1 strap_y1 strap_x2 strap_y2
quelt::rect metal5 $trunk_x1 $strap_y1 [expr {$strap_x1 + 0.6}] $strap_y2

# Bit lines on from the bank's exits, each turning to the left edge below the bank's ring
foreach bit {B1 B2 B0} step {0 1 2} {
    lassign [box_block $exit_end [lindex $exit($bit) 0] $exit_end [lindex $exit($bit) 1]] x1 - x2 -
    set turn [expr {$bank_y1 - 0.21 - 0.4 - 0.65 * $step}]
    quelt::rect metal4 $x1 [expr {$turn - 0.4}] $x2 $bank_y1
    quelt::rect metal4 $left_edge [expr {$turn - 0.4}] $x2 $turn
    set bit_y($bit) [list [expr {$turn - 0.4}] $turn]
}

# VB from the divider's junction down to the bank's VB strap, and along the strap's ring to the junction
lassign [dict get $bank straps VB] vb_strap -
lassign [box_block {*}$vb_strap] strap_x1 strap_y1 strap_x2 strap_y2
lassign [dict get $divider VB] vb_x vb_y
pad_stack $vb_x $vb_y
quelt::rect metal5 [expr {$vb_x - 0.3}] $strap_y1 [expr {$vb_x + 0.3}] [expr {$vb_y + 0.15}]
quelt::rect metal5 [expr {$vb_x - 0.3}] $strap_y1 [expr {$strap_x1 + 0.6}] $strap_y2

# Decoupling MIM: bottom plate down onto the VB strap, top plate out to a VSS tie on its ring above
set plate_x [expr {$decap_x1 + 0.6}]
set plate_y [expr {$decap_y1 + 0.6}]
quelt::rect metal5 [expr {$plate_x + 2.0}] $strap_y1 [expr {$plate_x + $plate - 2.0}] [expr {$plate_y + 1.0}]
quelt::via [expr {$tie_x - 0.1}] [expr {$tie_y - 0.1}] [expr {$tie_x + 0.1}] [expr {$tie_y + 0.1}] metal1 metal5
foreach layer {metal2 metal3 metal4} {
    quelt::rect $layer [expr {$tie_x - 0.2}] [expr {$tie_y - 0.2}] [expr {$tie_x + 0.2}] [expr {$tie_y + 0.2}]
}
quelt::rect metal5 [expr {$tie_x - 0.31}] [expr {$tie_y - 0.31}] [expr {$tie_x + 0.31}] [expr {$tie_y + 0.31}]
box values [quelt::snap [expr {$tie_x - 0.31}]] [quelt::snap [expr {$tie_y - 0.31}]] \
    [quelt::snap [expr {$tie_x + 0.31}]] [quelt::snap [expr {$tie_y + 0.31}]]
paint via5
quelt::rect metal6 [expr {$tie_x - 1.0}] [expr {$plate_y + $plate - 1.4}] [expr {$tie_x + 1.0}] [expr {$tie_y + 1.0}]

# Divider's VDD end across to the trunk on Metal3
quelt::via [expr {$divider_vdd_x - 0.1}] [expr {$divider_vdd_y - 0.1}] [expr {$divider_vdd_x + 0.1}] \
    [expr {$divider_vdd_y + 0.1}] metal2 metal3
quelt::rect metal3 $trunk_x1 [expr {$divider_vdd_y - 0.2}] [expr {$divider_vdd_x + 0.2}] [expr {$divider_vdd_y + 0.2}]
quelt::via [expr {$trunk_x1 + 0.1}] [expr {$divider_vdd_y - 0.15}] [expr {$trunk_x2 - 0.1}] \
    [expr {$divider_vdd_y + 0.15}] metal3 metal5

# VSS strap over the pair's top ring side, up to the top edge between the spines
lassign $pair_box - - - pair_top
set vss_half [expr {$spine_inner - 2.0}]
quelt::via [expr {-$vss_half + 0.05}] [expr {$pair_top + 0.05}] [expr {$vss_half - 0.05}] [expr {$pair_top + $ring - 0.05}] \
    metal1 metal3
quelt::rect metal2 -$vss_half $pair_top $vss_half $top_edge
quelt::rect metal3 -$vss_half $pair_top $vss_half $top_edge

# Ports in the symbol's order
lassign $vdd_bar low -
quelt::label VDD metal5 $trunk_x1 $low $trunk_x2 [expr {$low + 2.0}]
quelt::label VSS metal3 -$vss_half [expr {$top_edge - 1.0}] $vss_half $top_edge
quelt::label IBIAS metal3 $left_edge [lindex $bias_y 0] [expr {$left_edge + 1.0}] [lindex $bias_y 1]
foreach bit {B0 B1 B2} {
    quelt::label $bit metal4 $left_edge [lindex $bit_y($bit) 0] [expr {$left_edge + 1.0}] [lindex $bit_y($bit) 1]
}
lassign [dict get $fine VTUNE] - rail_y1 - rail_y2
quelt::label VTUNE metal3 $left_edge $rail_y1 [expr {$left_edge + 1.0}] $rail_y2
quelt::label LP metal7 -$spine_outer [expr {$top_edge - 1.0}] -$spine_inner $top_edge
quelt::label LN metal7 $spine_inner [expr {$top_edge - 1.0}] $spine_outer $top_edge
quelt::label LCT metal5 -1.0 0 1.0 $bar_height

# Take the block's schematic from xschem, so write no subcircuit here
quelt::finish 0
quit -noprompt
