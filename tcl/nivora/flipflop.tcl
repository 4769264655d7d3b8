namespace eval nivora::layout::flipflop {
    namespace import ::nivora::layout::*

    # COLUMNS
    # Gates sit 0.44 apart where they share a contact or an unwired node,
    # and 0.78 apart around a full node (m, mb, s), whose riser then keeps
    # 0.22 from both gate pads.
    variable stage_columns {
        d_riser 0.24  d 0.36  tg1 0.58  m 0.97  mkc 1.36  mkd 1.80  rail1 2.02  i4 2.24
        mb 2.63  tg2 3.02  s 3.41  skc 3.80  skd 4.24  rail2 4.46
        sb_riser 4.90  sb 5.02  i5 5.24  rail3 5.46  i6 5.68  q 5.90  q_riser 6.00
    }
    variable clock_columns {
        ckd_riser 6.34  ckd 6.46  i2 6.68  rail4 6.90  i1 7.12  ckb 7.34  ckb_riser 7.46
    }
    # A later stage starts 13 sites on, so its D contact keeps 0.70 from
    # the output contact of the stage before.
    variable stage_pitch 6.24
    variable rows {n 0.28 p 2.15}

    # LEVELS
    # Pad and via heights between and above the rows. Metal1 runs at 1, 2,
    # 3 and top, the clock phases at 1 and 3 on both sides of a row.
    variable levels {1 0.99 2 1.41 3 1.83 above 2.89 top 2.835}
    variable n_contact {0.375 0.545}
    variable p_contact {2.275 2.445}

    # DEVICES  {kind width {drain gate source} column}, on the rows n and p
    # Nets of a stage are local: a stage of a cell with several takes the
    # stage's number after each. D is the output q of the stage before, and
    # the last stage's output is Q.
    variable clock_devices {
        {nfet     n {ckb CLK VGND} i1}
        {nfet     n {ckd ckb VGND} i2}
        {pfet_hvt p {ckb CLK VPWR} i1}
        {pfet_hvt p {ckd ckb VPWR} i2}
    }
    # Clock inverter widths {n p} by stages. Two stages double the clock
    # load, so the pfet takes the output inverter's width. The nfet stays,
    # because the ckb pad at level 1 leaves no room for a wider diffusion.
    variable clock_widths {1 {0.42 0.64} 2 {0.42 0.90}}
    variable stage_devices {
        {nfet     0.36 {m ckb D}      tg1}
        {nfet     0.36 {m ckd mkn}    mkc}
        {nfet     0.36 {mkn mb VGND}  mkd}
        {nfet     0.36 {mb m VGND}    i4}
        {nfet     0.42 {s ckd mb}     tg2}
        {nfet     0.36 {s ckb skn}    skc}
        {nfet     0.36 {skn sb VGND}  skd}
        {nfet     0.65 {sb s VGND}    i5}
        {nfet     0.65 {Q s VGND}     i6}
        {pfet_hvt 0.42 {m ckd D}      tg1}
        {pfet_hvt 0.42 {m ckb mkp}    mkc}
        {pfet_hvt 0.42 {mkp mb VPWR}  mkd}
        {pfet_hvt 0.42 {mb m VPWR}    i4}
        {pfet_hvt 0.42 {s ckb mb}     tg2}
        {pfet_hvt 0.42 {s ckd skp}    skc}
        {pfet_hvt 0.42 {skp sb VPWR}  skd}
        {pfet_hvt 0.90 {sb s VPWR}    i5}
        {pfet_hvt 0.90 {Q s VPWR}     i6}
    }
    variable stage_nets {m mkn mkp mb s skn skp sb}
    variable columns {}
}

proc nivora::layout::flipflop::check_stages {stages} {
    if {![string is integer -strict $stages] || $stages < 1} {
        error "nivora: a flip-flop of \"$stages\" stages: give a whole number of at least 1"
    }
}

# Stage k of a cell with several names its columns name_k and its nets
# namek; a single stage keeps the bare names.
proc nivora::layout::flipflop::suffix {stages k separator} {
    return [expr {$stages == 1 ? "" : "$separator$k"}]
}

proc nivora::layout::flipflop::columns {stages} {
    variable stage_columns
    variable clock_columns
    variable stage_pitch
    check_stages $stages
    set table [dict create]
    for {set k 1} {$k <= $stages} {incr k} {
        set shift [expr {($k - 1) * $stage_pitch}]
        set tail [suffix $stages $k _]
        dict for {name x} $stage_columns {
            dict set table $name$tail [expr {$x + $shift}]
        }
    }
    set shift [expr {($stages - 1) * $stage_pitch}]
    dict for {name x} $clock_columns {
        dict set table $name [expr {$x + $shift}]
    }
    return $table
}

# Sites of a cell: one flip-flop is 16, each later stage adds 13
proc nivora::layout::flipflop::sites {stages} {
    variable stage_pitch
    check_stages $stages
    return [expr {16 + ($stages - 1) * int(round($stage_pitch / [nivora::template::get site_width]))}]
}

proc nivora::layout::flipflop::clock_widths {stages} {
    variable clock_widths
    set largest [tcl::mathfunc::max {*}[dict keys $clock_widths]]
    return [dict get $clock_widths [expr {min($stages, $largest)}]]
}

# Every nfet, then every pfet, each group in the order clock and stages,
# numbered from 1 (MN1, MP1, ...).
proc nivora::layout::flipflop::devices {stages} {
    variable clock_devices
    variable stage_devices
    variable stage_nets
    check_stages $stages
    set list {}
    foreach {kind prefix body row} {nfet MN VNB n  pfet_hvt MP VPB p} {
        set rows {}
        lassign [clock_widths $stages] n p
        set widths [dict create n $n p $p]
        foreach device $clock_devices {
            lappend rows [list {*}[lreplace $device 1 1 [dict get $widths [lindex $device 1]]] {}]
        }
        for {set k 1} {$k <= $stages} {incr k} {
            set map {}
            foreach net $stage_nets {
                lappend map $net $net[suffix $stages $k ""]
            }
            lappend map D [expr {$k == 1 ? "D" : "q[expr {$k - 1}]"}] Q [expr {$k == $stages ? "Q" : "q$k"}]
            foreach device $stage_devices {
                lappend rows [list {*}$device [list $map [suffix $stages $k _]]]
            }
        }
        set number 0
        foreach entry $rows {
            lassign $entry device_kind width nets column rename
            if {$device_kind ne $kind} {
                continue
            }
            lassign $rename map tail
            set nets [lmap net $nets {expr {[dict exists $map $net] ? [dict get $map $net] : $net}}]
            lappend list [list $prefix[incr number] $kind $width 0.15 1 [list {*}$nets $body] [list $column$tail $row]]
        }
    }
    return $list
}

# SHAPES
proc nivora::layout::flipflop::x {column {offset 0.0}} {
    variable columns
    return [expr {[dict get $columns $column] + $offset}]
}

proc nivora::layout::flipflop::y {level} {
    variable levels
    return [dict get $levels $level]
}

proc nivora::layout::flipflop::contacts_at {x} {
    variable n_contact
    variable p_contact
    return [concat [contact ndiffc $x {*}$n_contact] [contact pdiffc $x {*}$p_contact]]
}

proc nivora::layout::flipflop::column {name} {
    return [contacts_at [x $name]]
}

proc nivora::layout::flipflop::riser {name y1 y2} {
    return [vertical locali [x $name] $y1 $y2 0.17]
}

# Both rows of a rail column, with li down and up to the rails
proc nivora::layout::flipflop::rails {name} {
    variable n_contact
    variable p_contact
    return [concat [column $name] [vertical locali [x $name] 0 [lindex $n_contact 0] 0.17] \
        [vertical locali [x $name] [lindex $p_contact 1] 3.33 0.17]]
}

# Diffusions 0.05 apart at a full node are joined by a strip
proc nivora::layout::flipflop::junction {name} {
    return [concat [rect ndiff [x $name -0.025] 0.28 [x $name 0.025] 0.64] \
        [rect pdiff [x $name -0.025] 2.15 [x $name 0.025] 2.57] \
        [contacts_at [x $name -0.17]] [contacts_at [x $name 0.17]] [riser $name 0.295 2.525]]
}

proc nivora::layout::flipflop::gate {name bottom top} {
    return [vertical poly [x $name] $bottom $top 0.15]
}

proc nivora::layout::flipflop::metal1 {level from to vias} {
    set wire [horizontal metal1 [y $level] [x $from -0.145] [x $to 0.145] 0.23]
    foreach name $vias {
        lappend wire {*}[via [x $name] [y $level]]
    }
    return $wire
}

# ONE STAGE
# Columns of the stage with suffix tail. Its output inverter shares a poly
# strap with the sb inverter, taken from a pad on the rail contact between
# them. A stage that feeds another joins its output riser to the next
# stage's D riser on li at level 2.
proc nivora::layout::flipflop::stage {tail next} {
    foreach name {d_riser d tg1 m mkc mkd rail1 i4 mb tg2 s skc skd rail2 sb_riser sb i5 rail3 i6 q q_riser} {
        set $name $name$tail
    }

    # NODES
    set wires [concat [junction $m] [junction $mb] [junction $s]]
    foreach {contact name} [list $d $d_riser $sb $sb_riser] {
        lappend wires {*}[column $contact] {*}[riser $name 0.295 2.525]
    }
    lappend wires {*}[contact ndiffc [x $q] 0.335 0.89] {*}[contact pdiffc [x $q] 2.19 2.99] \
        {*}[riser $q_riser 0.255 3.07]
    foreach name [list $rail1 $rail2 $rail3] {
        lappend wires {*}[rails $name]
    }

    # GATES
    # Split gates take the two clock phases, the N half from a pad
    # between the rows and the P half from one at level 3 or above.
    foreach {name bottom} [list $mkd 0.77  $i4 0.77  $skd 0.77  $i5 1.06  $i6 1.06] {
        lappend wires {*}[gate $name $bottom 2.02]
    }
    foreach {name bottom top} [list $tg1 0.77 0.99  $tg1 1.83 2.02  $mkc 0.77 1.41  $mkc 2.70 2.89 \
                                    $tg2 0.77 1.41  $tg2 2.70 2.89  $skc 0.77 0.99  $skc 1.83 2.02] {
        lappend wires {*}[gate $name $bottom $top]
    }

    # Pads next to a pad on another level move 0.02 apart for poly spacing
    foreach {name offset level} [list $tg1 0 1  $tg1 0 3  $mkc -0.02 2  $mkc 0 above  $mkd 0.02 1 \
                                      $i4 0 3  $tg2 0 2  $tg2 0 above  $skc 0 1  $skc 0 3  $skd 0.04 2] {
        lappend wires {*}[pad [x $name $offset] [y $level]]
    }
    lappend wires {*}[rect poly [x $i5 -0.075] 1.275 [x $i6 0.075] 1.545] \
        {*}[rect polycont [x $rail3 -0.085] 1.325 [x $rail3 0.085] 1.495] \
        {*}[rect locali [x $rail3 -0.165] 1.325 [x $rail3 0.165] 1.495]

    # LI
    lappend wires {*}[horizontal locali [y 1] [x $mkd -0.065] [x $mb 0.085] 0.17] \
        {*}[horizontal locali [y 2] [x $skd -0.045] [x $sb_riser 0.085] 0.17] \
        {*}[vertical locali [x $mkc -0.02] 1.245 1.915 0.17] \
        {*}[vertical locali [x $tg2] 1.245 1.915 0.17] \
        {*}[vertical locali [x $i4] 1.325 1.995 0.17]
    if {$next ne ""} {
        lappend wires {*}[horizontal locali [y 2] [x $q_riser -0.085] [x d_riser$next 0.085] 0.17]
    }

    # METAL1
    lappend wires {*}[metal1 2 $m $i4 [list $m $i4]] {*}[metal1 2 $s $rail3 [list $s $rail3]]
    return $wires
}

# CLOCK
# The clock inverters make ckb and ckd, which metal1 carries to every
# stage: ckb at level 1 and top, ckd at level 3.
proc nivora::layout::flipflop::clock_inverters {} {
    set wires {}
    foreach {contact name} {ckd ckd_riser  ckb ckb_riser} {
        lappend wires {*}[column $contact] {*}[riser $name 0.295 2.525]
    }
    lappend wires {*}[rails rail4]
    foreach name {i2 i1} {
        lappend wires {*}[gate $name 0.83 2.02]
    }
    lappend wires {*}[pad [x i2] [y 1]] {*}[pad [x i1] [y 3]] \
        {*}[vertical locali [x i1] 1.325 1.995 0.17] \
        {*}[rect locali [x rail4 -0.025] 1.58 [x i1 0.085] 1.75] \
        {*}[riser ckb_riser 2.495 2.92]
    return $wires
}

proc nivora::layout::flipflop::clock_lines {stages} {
    set ckb_vias {}
    set ckd_vias {}
    set top_vias {}
    for {set k 1} {$k <= $stages} {incr k} {
        set tail [suffix $stages $k _]
        lappend ckb_vias tg1$tail skc$tail
        lappend ckd_vias tg1$tail mkc_pad$tail tg2$tail skc$tail
        lappend top_vias mkc$tail tg2$tail
    }
    set first [suffix $stages 1 _]
    return [concat [metal1 1 tg1$first ckb_riser [list {*}$ckb_vias i2 ckb_riser]] \
        [metal1 3 tg1$first ckd_riser [list {*}$ckd_vias ckd_riser]] \
        [metal1 top mkc$first ckb_riser [list {*}$top_vias ckb_riser]]]
}

proc nivora::layout::flipflop::wiring {stages} {
    variable columns
    check_stages $stages
    set columns [columns $stages]
    for {set k 1} {$k <= $stages} {incr k} {
        dict set columns mkc_pad[suffix $stages $k _] [x mkc[suffix $stages $k _] -0.02]
    }
    set wires {}
    for {set k 1} {$k <= $stages} {incr k} {
        set next [expr {$k == $stages ? "" : [suffix $stages [expr {$k + 1}] _]}]
        lappend wires {*}[stage [suffix $stages $k _] $next]
    }
    lappend wires {*}[clock_inverters] {*}[clock_lines $stages]
    return $wires
}

# Pin shapes on the first D riser, the output riser and the CLK pad
proc nivora::layout::flipflop::pins {stages} {
    set table [columns $stages]
    set d [dict get $table d_riser[suffix $stages 1 _]]
    set q [dict get $table q_riser[suffix $stages $stages _]]
    set clock [dict get $table i1]
    return [dict create \
        CLK  [rect locali [expr {$clock - 0.085}] 1.325 [expr {$clock + 0.085}] 1.995] \
        D    [rect locali [expr {$d - 0.085}] 0.295 [expr {$d + 0.085}] 2.525] \
        Q    [rect locali [expr {$q - 0.085}] 0.255 [expr {$q + 0.085}] 3.07] \
        VPWR {metal1 rail} \
        VGND {metal1 rail} \
        VPB  {nwell 0.05 2.96 0.35 3.10} \
        VNB  {pwell 0.05 0.27 0.35 0.40}]
}

# A whole recipe body of a flip-flop of the given stages
proc nivora::layout::flipflop::recipe {stages sequential} {
    variable rows
    set sites [sites $stages]
    set width [expr {$sites * [nivora::template::get site_width]}]
    return [dict create \
        sites $sites \
        ports {
            CLK  {input signal}
            D    {input signal}
            Q    {output signal}
            VPWR {inout power}
            VGND {inout ground}
            VPB  {inout power}
            VNB  {inout ground}
        } \
        function {} \
        sequential $sequential \
        columns [columns $stages] \
        rows $rows \
        devices [devices $stages] \
        erase [list {locali ndc pdc} 0 0 $width 3.33] \
        wiring [wiring $stages] \
        pwell [list [list 0.0 0.0 $width 1.42]] \
        pins [pins $stages]]
}
