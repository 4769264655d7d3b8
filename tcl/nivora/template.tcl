namespace eval nivora::template {
    # ROW
    variable height 3.33
    variable site_name nivora_site
    variable site_width 0.48
    variable site_class CORE
    variable site_symmetry Y

    # ROUTING TRACKS  {layer direction x_offset x_pitch y_offset y_pitch}
    variable tracks {
        li1  VERTICAL   0.24  0.48  0.185 0.37
        met1 HORIZONTAL 0.185 0.37  0.185 0.37
        met2 VERTICAL   0.24  0.48  0.24  0.48
        met3 HORIZONTAL 0.37  0.74  0.37  0.74
        met4 VERTICAL   0.48  0.96  0.48  0.96
        met5 HORIZONTAL 1.85  3.33  1.85  3.33
    }

    # RAILS
    variable rail_layer met1
    variable rail_width 0.48
    variable rail_li_width 0.17
    variable mcon_size 0.17
    variable mcon_pitch 0.48
    variable mcon_offset 0.24

    # PINS
    variable pin_layer li1
    variable pin_edge_clearance 0.085

    # WELLS AND IMPLANTS
    variable nwell_bottom 1.66
    variable well_overhang 0.19   ;# nwell past the top, left and right edges
    variable implant_overhang 0.19
    variable body_pins {VPB nwell VNB pwell}

    # DEVICES
    variable lmin 0.15
    variable wmin_standardc 0.36
    variable wmin_plain 0.42
    variable diff_edge_clearance 0.135
    variable poly_edge_clearance 0.105
}

proc nivora::template::get {name} {
    variable $name
    return [set $name]
}

proc nivora::template::track_x {index} {
    variable site_width
    return [expr {$site_width / 2.0 + $index * $site_width}]
}

proc nivora::template::track_y {index} {
    return [expr {0.185 + $index * 0.37}]
}
