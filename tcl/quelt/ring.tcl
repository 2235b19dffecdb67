# Substrate guard ring

# Draw a closed pSD ring with contacts and Metal1 around a box
proc quelt::ring {box {width 0.7} {name VSS}} {
    lassign $box left bottom right top

    # Keep a 0.5 um contact band, because Magic places cuts on a fixed 0.34 um grid
    if {$width < 0.64} {
        error "ring width $width um is below 0.64 um, which may hold no contact"
    }
    on_grid "ring: width" $width
    on_grid "ring: box edge at" {*}$box
    set outer_left [expr {$left - $width}]
    set outer_bottom [expr {$bottom - $width}]
    set outer_right [expr {$right + $width}]
    set outer_top [expr {$top + $width}]

    # Paint diffusion, contacts and metal on four sides
    foreach {layer inset} {psd 0 psc 0.07 metal1 0} {
        set x1 [expr {$outer_left + $inset}]
        set y1 [expr {$outer_bottom + $inset}]
        set x2 [expr {$left - $inset}]
        set y2 [expr {$bottom - $inset}]
        set x3 [expr {$right + $inset}]
        set y3 [expr {$top + $inset}]
        set x4 [expr {$outer_right - $inset}]
        set y4 [expr {$outer_top - $inset}]
        rect $layer $x1 $y1 $x4 $y2
        rect $layer $x1 $y3 $x4 $y4
        rect $layer $x1 $y2 $x2 $y3
        rect $layer $x3 $y2 $x4 $y3
    }

    # Label the bottom side
    if {$name ne ""} {
        label $name metal1 $outer_left $outer_bottom $outer_right $bottom
    }
    return [list $outer_left $outer_bottom $outer_right $outer_top]
}

# Draw an n-well with a closed nSD tap ring around a box, and return the well's box
# Draw the well as one rectangle, because the deck grows a buried layer inside a wide n-well
# and one rectangle keeps that layer within its width and notch rules.
proc quelt::welltap {box {width 1.0} {margin 0.31}} {
    lassign $box left bottom right top
    on_grid "welltap: width" $width
    on_grid "welltap: margin" $margin
    on_grid "welltap: box edge at" {*}$box
    set well [list [expr {$left - $width - $margin}] [expr {$bottom - $width - $margin}] \
        [expr {$right + $width + $margin}] [expr {$top + $width + $margin}]]
    rect nwell {*}$well

    # Paint diffusion, contacts and metal on four sides
    foreach {layer inset} {nsd 0 nsc 0.07 metal1 0} {
        set x1 [expr {$left - $width + $inset}]
        set x2 [expr {$left - $inset}]
        set x3 [expr {$right + $inset}]
        set x4 [expr {$right + $width - $inset}]
        set y1 [expr {$bottom - $width + $inset}]
        set y2 [expr {$bottom - $inset}]
        set y3 [expr {$top + $inset}]
        set y4 [expr {$top + $width - $inset}]
        rect $layer $x1 $y1 $x4 $y2
        rect $layer $x1 $y3 $x4 $y4
        rect $layer $x1 $y2 $x2 $y3
        rect $layer $x3 $y2 $x4 $y3
    }
    return $well
}
