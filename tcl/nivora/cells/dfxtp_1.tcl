# Devices: {name kind W L fingers {d g s b} {column row}}
namespace eval nivora::layout::dfxtp_1 {
    namespace import ::nivora::layout::*

    # COLUMNS
    # Gates sit 0.44 apart where they share a contact or an unwired node,
    # and 0.78 apart around a full node (m, mb, s), whose riser then keeps
    # 0.22 from both gate pads.
    variable columns {
        d_riser 0.24  d 0.36  tg1 0.58  m 0.97  mkc 1.36  mkd 1.80  rail1 2.02  i4 2.24
        mb 2.63  tg2 3.02  s 3.41  skc 3.80  skd 4.24  rail2 4.46
        sb_riser 4.90  sb 5.02  i5 5.24  rail3 5.46  i6 5.68  q 5.90  q_riser 6.00
        ckd_riser 6.34  ckd 6.46  i2 6.68  rail4 6.90  i1 7.12  ckb 7.34  ckb_riser 7.46
    }
    variable rows {n 0.28 p 2.15}

    # LEVELS
    # Pad and via heights between and above the rows. Metal1 runs at 1, 2,
    # 3 and top, the clock phases at 1 and 3 on both sides of a row.
    variable levels {1 0.99 2 1.41 3 1.83 above 2.89 top 2.835}
    variable n_contact {0.375 0.545}
    variable p_contact {2.275 2.445}

    proc x {column {offset 0.0}} {
        variable columns
        return [expr {[dict get $columns $column] + $offset}]
    }

    proc y {level} {
        variable levels
        return [dict get $levels $level]
    }

    proc column {name} {
        variable n_contact
        variable p_contact
        return [concat [contact ndiffc [x $name] {*}$n_contact] [contact pdiffc [x $name] {*}$p_contact]]
    }

    proc riser {name y1 y2} {
        return [vertical locali [x $name] $y1 $y2 0.17]
    }

    # Both rows of a rail column, with li down and up to the rails
    proc rails {name} {
        variable n_contact
        variable p_contact
        return [concat [column $name] [vertical locali [x $name] 0 [lindex $n_contact 0] 0.17] \
            [vertical locali [x $name] [lindex $p_contact 1] 3.33 0.17]]
    }

    # Diffusions 0.05 apart at a full node are joined by a strip
    proc junction {name} {
        return [concat [rect ndiff [x $name -0.025] 0.28 [x $name 0.025] 0.64] \
            [rect pdiff [x $name -0.025] 2.15 [x $name 0.025] 2.57] \
            [column $name-] [column $name+] [riser $name 0.295 2.525]]
    }

    proc gate {name bottom top} {
        return [vertical poly [x $name] $bottom $top 0.15]
    }

    proc metal1 {level from to vias} {
        set wire [horizontal metal1 [y $level] [x $from -0.145] [x $to 0.145] 0.23]
        foreach name $vias {
            lappend wire {*}[via [x $name] [y $level]]
        }
        return $wire
    }

    proc wiring {} {
        variable columns
        foreach name {m mb s} {
            dict set columns $name- [x $name -0.17]
            dict set columns $name+ [x $name 0.17]
        }

        # NODES
        set wires [concat [junction m] [junction mb] [junction s]]
        foreach {contact name} {d d_riser  sb sb_riser  ckd ckd_riser  ckb ckb_riser} {
            lappend wires {*}[column $contact] {*}[riser $name 0.295 2.525]
        }
        lappend wires {*}[contact ndiffc [x q] 0.335 0.89] {*}[contact pdiffc [x q] 2.19 2.99] \
            {*}[riser q_riser 0.255 3.07]
        foreach name {rail1 rail2 rail3 rail4} {
            lappend wires {*}[rails $name]
        }

        # GATES
        # Split gates take the two clock phases, the N half from a pad
        # between the rows and the P half from one at level 3 or above.
        foreach {name bottom} {mkd 0.77  i4 0.77  skd 0.77  i5 1.06  i6 1.06  i2 0.83  i1 0.83} {
            lappend wires {*}[gate $name $bottom 2.02]
        }
        foreach {name bottom top} {tg1 0.77 0.99  tg1 1.83 2.02  mkc 0.77 1.41  mkc 2.70 2.89
                                   tg2 0.77 1.41  tg2 2.70 2.89  skc 0.77 0.99  skc 1.83 2.02} {
            lappend wires {*}[gate $name $bottom $top]
        }

        # Pads next to a pad on another level move 0.02 apart for poly spacing
        foreach {name offset level} {tg1 0 1  tg1 0 3  mkc -0.02 2  mkc 0 above  mkd 0.02 1  i4 0 3
                                     tg2 0 2  tg2 0 above  skc 0 1  skc 0 3  skd 0.04 2  i2 0 1  i1 0 3} {
            lappend wires {*}[pad [x $name $offset] [y $level]]
        }
        lappend wires {*}[rect poly [x i5 -0.075] 1.275 [x i6 0.075] 1.545] \
            {*}[rect polycont [x rail3 -0.085] 1.325 [x rail3 0.085] 1.495] \
            {*}[rect locali [x rail3 -0.165] 1.325 [x rail3 0.165] 1.495]

        # LI
        lappend wires {*}[horizontal locali [y 1] [x mkd -0.065] [x mb 0.085] 0.17] \
            {*}[horizontal locali [y 2] [x skd -0.045] [x sb_riser 0.085] 0.17] \
            {*}[vertical locali [x mkc -0.02] 1.245 1.915 0.17] \
            {*}[vertical locali [x tg2] 1.245 1.915 0.17] \
            {*}[vertical locali [x i4] 1.325 1.995 0.17] \
            {*}[vertical locali [x i1] 1.325 1.995 0.17] \
            {*}[rect locali [x rail4 -0.025] 1.58 [x i1 0.085] 1.75] \
            {*}[riser ckb_riser 2.495 2.92]

        # METAL1
        dict set columns mkc_pad [x mkc -0.02]
        lappend wires {*}[metal1 1 tg1 ckb_riser {tg1 skc i2 ckb_riser}] \
            {*}[metal1 3 tg1 ckd_riser {tg1 mkc_pad tg2 skc ckd_riser}] \
            {*}[metal1 2 m i4 {m i4}] \
            {*}[metal1 2 s rail3 {s rail3}] \
            {*}[metal1 top mkc ckb_riser {mkc tg2 ckb_riser}]
        return $wires
    }
}

nivora::recipe dfxtp_1 [dict create \
    sites 16 \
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
    sequential {output Q clock CLK next_state D} \
    columns $nivora::layout::dfxtp_1::columns \
    rows $nivora::layout::dfxtp_1::rows \
    devices {
        {MN1  nfet     0.42 0.15 1 {ckb CLK VGND VNB} {i1 n}}
        {MN2  nfet     0.42 0.15 1 {ckd ckb VGND VNB} {i2 n}}
        {MN3  nfet     0.36 0.15 1 {m ckb D VNB}      {tg1 n}}
        {MN4  nfet     0.36 0.15 1 {m ckd mkn VNB}    {mkc n}}
        {MN5  nfet     0.36 0.15 1 {mkn mb VGND VNB}  {mkd n}}
        {MN6  nfet     0.36 0.15 1 {mb m VGND VNB}    {i4 n}}
        {MN7  nfet     0.42 0.15 1 {s ckd mb VNB}     {tg2 n}}
        {MN8  nfet     0.36 0.15 1 {s ckb skn VNB}    {skc n}}
        {MN9  nfet     0.36 0.15 1 {skn sb VGND VNB}  {skd n}}
        {MN10 nfet     0.65 0.15 1 {sb s VGND VNB}    {i5 n}}
        {MN11 nfet     0.65 0.15 1 {Q s VGND VNB}     {i6 n}}
        {MP1  pfet_hvt 0.64 0.15 1 {ckb CLK VPWR VPB} {i1 p}}
        {MP2  pfet_hvt 0.64 0.15 1 {ckd ckb VPWR VPB} {i2 p}}
        {MP3  pfet_hvt 0.42 0.15 1 {m ckd D VPB}      {tg1 p}}
        {MP4  pfet_hvt 0.42 0.15 1 {m ckb mkp VPB}    {mkc p}}
        {MP5  pfet_hvt 0.42 0.15 1 {mkp mb VPWR VPB}  {mkd p}}
        {MP6  pfet_hvt 0.42 0.15 1 {mb m VPWR VPB}    {i4 p}}
        {MP7  pfet_hvt 0.42 0.15 1 {s ckb mb VPB}     {tg2 p}}
        {MP8  pfet_hvt 0.42 0.15 1 {s ckd skp VPB}    {skc p}}
        {MP9  pfet_hvt 0.42 0.15 1 {skp sb VPWR VPB}  {skd p}}
        {MP10 pfet_hvt 0.90 0.15 1 {sb s VPWR VPB}    {i5 p}}
        {MP11 pfet_hvt 0.90 0.15 1 {Q s VPWR VPB}     {i6 p}}
    } \
    erase {{locali ndc pdc} 0 0 7.68 3.33} \
    wiring [nivora::layout::dfxtp_1::wiring] \
    pwell {{0.0 0.0 7.68 1.42}} \
    pins {
        CLK  {locali 7.035 1.325 7.205 1.995}
        D    {locali 0.155 0.295 0.325 2.525}
        Q    {locali 5.915 0.255 6.085 3.07}
        VPWR {metal1 rail}
        VGND {metal1 rail}
        VPB  {nwell 0.05 2.96 0.35 3.10}
        VNB  {pwell 0.05 0.27 0.35 0.40}
    }]
