namespace eval nivora::layout {
    variable cut 0.17
    variable li_end 0.08          ;# li past a licon, both ends of one direction
    variable poly_side 0.05
    variable poly_end 0.08
    variable m1_side 0.03
    variable m1_end 0.06
    namespace export rect contact pad via vertical horizontal
}

# Each helper returns a wiring list {layer x1 y1 x2 y2 ...}, with the
# enclosures stretched along y, so neighbours 0.44 apart along x keep clear.
proc nivora::layout::rect {layer x1 y1 x2 y2} {
    return [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]]
}

# DIFFUSION CONTACT
proc nivora::layout::contact {type x y1 y2} {
    variable cut
    variable li_end
    set half [expr {$cut / 2.0}]
    return [concat [rect $type [expr {$x - $half}] $y1 [expr {$x + $half}] $y2] \
        [rect locali [expr {$x - $half}] [expr {$y1 - $li_end}] [expr {$x + $half}] [expr {$y2 + $li_end}]]]
}

# GATE CONTACT
proc nivora::layout::pad {x y} {
    variable cut
    variable li_end
    variable poly_side
    variable poly_end
    set half [expr {$cut / 2.0}]
    set poly_x [expr {$half + $poly_side}]
    set tall [expr {$half + $poly_end}]
    return [concat [rect poly [expr {$x - $poly_x}] [expr {$y - $tall}] [expr {$x + $poly_x}] [expr {$y + $tall}]] \
        [rect polycont [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]] \
        [rect locali [expr {$x - $half}] [expr {$y - $half - $li_end}] [expr {$x + $half}] [expr {$y + $half + $li_end}]]]
}

# LI TO METAL1
proc nivora::layout::via {x y} {
    variable cut
    variable m1_side
    variable m1_end
    set half [expr {$cut / 2.0}]
    return [concat [rect viali [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]] \
        [rect metal1 [expr {$x - $half - $m1_end}] [expr {$y - $half - $m1_side}] \
            [expr {$x + $half + $m1_end}] [expr {$y + $half + $m1_side}]]]
}

# STRIPS
# A vertical or horizontal strip of one layer, width wide, centred on its line
proc nivora::layout::vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    return [rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2]
}

proc nivora::layout::horizontal {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    return [rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
}
