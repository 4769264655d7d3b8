source [file join [file dirname [info script]] helpers.tcl]
source [file join $root studies mh estimate.tcl]

set mh_cases [file join [file dirname [info script]] cases]
set mh_fixtures [file join [file dirname [info script]] fixtures]

# Rounded figures of junctions, device by device in the order given
proc mh_junctions {devices columns} {
    set table [nivora::mh::junctions $devices $columns]
    return [lmap device $devices {
        set name [lindex $device 0]
        list $name {*}[lmap key {ad as pd ps} {format %.5g [dict get $table $name $key]}]
    }]
}

proc mh_nfet {name width nets column} {
    return [list $name nfet $width 0.15 1 [list {*}$nets VNB] [list $column n]]
}

proc mh_wire {terminals run} {
    return [format %.4f [expr {$nivora::mh::c_terminal * $terminals + $nivora::mh::c_run * $run}]]
}

proc mh_rounded {caps} {
    return [lmap {net value} $caps {list $net [format %.4f $value]}]
}

# JUNCTIONS
test mh-junction-1 {an own end region of a 0.42 um nfet on both sides} -body {
    mh_junctions [list [mh_nfet MN1 0.42 {ckb CLK VGND} a]] {a 1.0}
} -result {{MN1 0.1218 0.1218 1.42 1.42}}

test mh-junction-2 {a region shared at 0.44 is split between both devices} -body {
    mh_junctions [list [mh_nfet MN1 0.42 {ckb CLK VGND} a] [mh_nfet MN2 0.42 {ckd ckb VGND} b]] {a 1.44 b 1.0}
} -result {{MN1 0.1218 0.0609 1.42 0.71} {MN2 0.1218 0.0609 1.42 0.71}}

test mh-junction-3 {a full node at 0.78 between unequal widths, in both orders} -body {
    set results {}
    foreach {left right} {0.36 0.42 0.42 0.36} {
        lappend results [mh_junctions [list [mh_nfet MN1 $left {mb m VGND} a] [mh_nfet MN2 $right {s ckd mb} b]] {a 1.0 b 1.78}]
    }
    set results
} -result {{{MN1 0.12285 0.1044 1.02 1.3} {MN2 0.1218 0.12285 1.42 1.02}} {{MN1 0.12285 0.1218 1.02 1.42} {MN2 0.1044 0.12285 1.3 1.02}}}

test mh-junction-4 {gates 0.79 apart share nothing, 0.78 apart they do} -body {
    set results {}
    foreach pitch {0.79 0.78} {
        set table [nivora::mh::junctions [list [mh_nfet MN1 0.42 {x a VGND} a] [mh_nfet MN2 0.42 {y b VGND} b]] \
            [list a 1.0 b [expr {1.0 + $pitch}]]]
        lappend results [format %.4f [dict get $table MN1 as]]
    }
    set results
} -result {0.1218 0.1323}

test mh-junction-5 {an uncontacted series node between stacked gates} -body {
    mh_junctions [list [mh_nfet MN4 0.36 {m ckd mkn} a] [mh_nfet MN5 0.36 {mkn mb VGND} b]] {a 1.36 b 1.80}
} -result {{MN4 0.1044 0.0522 1.3 0.65} {MN5 0.0522 0.1044 0.65 1.3}}

test mh-junction-6 {a device is turned to share its net, whichever of drain and source it is} -body {
    set results {}
    foreach nets {{VGND b mid} {mid b VGND}} {
        set table [nivora::mh::junctions [list [mh_nfet MN1 0.42 {x a mid} a] [mh_nfet MN2 0.42 $nets b] \
            [mh_nfet MN3 0.42 {VGND c y} c]] {a 1.0 b 1.44 c 1.88}]
        lappend results [lmap key {ad as} {format %.4f [dict get $table MN2 $key]}]
    }
    set results
} -result {{0.0609 0.0609} {0.0609 0.0609}}

test mh-junction-7 {two devices at one x on a row fail} -body {
    nivora::mh::junctions [list [mh_nfet MN1 0.42 {a g VGND} a] [mh_nfet MN2 0.42 {b h VGND} b]] {a 1.0 b 1.0}
} -returnCodes error -match glob -result {*devices MN1 and MN2 stand at one x on row n*}

test mh-junction-8 {a column without an x fails} -body {
    nivora::mh::junctions [list [mh_nfet MN1 0.42 {a g VGND} nowhere]] {a 1.0}
} -returnCodes error -match glob -result {*device MN1 stands at the column "nowhere"*}

# WIRE
test mh-wire-1 {a shared region counts once, a series node gets no capacitor} -body {
    set devices [list [mh_nfet MN1 0.36 {m ckd mkn} a] [mh_nfet MN2 0.36 {mkn mb VGND} b] \
        [mh_nfet MN3 0.36 {mb m VGND} c]]
    set caps [mh_rounded [nivora::mh::wire_caps $devices {a 1.36 b 1.80 c 2.24} {}]]
    list [lmap pair $caps {lindex $pair 0}] \
        [expr {$caps eq [list [list ckd [mh_wire 1 0.0]] [list m [mh_wire 2 1.10]] [list mb [mh_wire 2 0.66]]]}]
} -result {{ckd m mb} 1}

test mh-wire-2 {a planned run adds to the span, and a series node with a run is wired} -body {
    set devices [list [mh_nfet MN1 0.36 {m ckd mkn} a] [mh_nfet MN2 0.36 {mkn mb VGND} b]]
    set caps [nivora::mh::wire_caps $devices {a 1.36 b 1.80} {ckd 2.0 mkn 0.5}]
    list [dict keys $caps] [expr {[format %.4f [dict get $caps ckd]] eq [mh_wire 1 2.0]}] \
        [expr {[format %.4f [dict get $caps mkn]] eq [mh_wire 1 0.5]}]
} -result {{ckd m mb mkn} 1 1}

test mh-wire-3 {a port made of one region still gets its capacitor} -body {
    set caps [nivora::mh::wire_caps [list [mh_nfet MN1 0.42 {m ckb D} a]] {a 0.58} {}]
    list [dict keys $caps] [expr {[format %.4f [dict get $caps D]] eq [mh_wire 1 0.0]}]
} -result {{ckb D m} 1}

test mh-wire-4 {a run on a net that no device is on fails, and so does a negative run} -body {
    set devices [list [mh_nfet MN1 0.42 {m ckb D} a]]
    list [catch {nivora::mh::wire_caps $devices {a 0.58} {ckd 1.0}} first] $first \
        [catch {nivora::mh::wire_caps $devices {a 0.58} {m -0.1}} second] $second
} -match glob -result {1 {*runs names the net ckd, which no device is on*} 1 {*run of m is "-0.1"*}}

test mh-fit-1 {the fit recovers known constants} -body {
    set terms [dict create a {terminals 2 run 0.0} b {terminals 4 run 3.0} c {terminals 8 run 13.0}]
    set totals [dict create]
    dict for {net term} $terms {
        dict set totals $net [expr {0.3 * [dict get $term terminals] + 0.1 * [dict get $term run]}]
    }
    set fit [nivora::mh::fit_wire $terms $totals]
    list [format %.6f [dict get $fit c_terminal]] [format %.6f [dict get $fit c_run]]
} -result {0.300000 0.100000}

test mh-fit-2 {a net without an extracted total fails, and so does a fit of one net} -body {
    list [catch {nivora::mh::fit_wire {a {terminals 2 run 1.0} b {terminals 3 run 0.0}} {a 1.0}} first] $first \
        [catch {nivora::mh::fit_wire {a {terminals 2 run 1.0}} {a 1.0}} second] $second
} -match glob -result {1 {*no wire capacitance on b*} 1 {*needs nets of different*}}

# OUR DFXTP_1
# tests/fixtures/mh_nivora__dfxtp_1.spice is build/extracted/nivora__dfxtp_1.spice
# as signoff extracted it from the layout of tcl/nivora/flipflop.tcl.
proc mh_dfxtp_errors {} {
    set plan [nivora::mh::dfxtp_plan]
    set table [nivora::mh::junctions [dict get $plan devices] [dict get $plan columns]]
    set extracted [nivora::mh::keyed [dict get [nivora::mh::read_netlist_file \
        [file join $::mh_fixtures mh_nivora__dfxtp_1.spice]] devices]]
    set errors {}
    set used {}
    foreach device [dict get $plan devices] {
        lassign $device name kind width length fingers nets
        set model [nivora::device::model $kind $width]
        set match [nivora::mh::find_device [nivora::mh::device_key $model $nets $width] $extracted $name]
        lappend used [dict get $match name]
        set figures [nivora::mh::matched_junctions [dict create nets $nets] $match fixture]
        foreach key {ad as pd ps} {
            set magic [dict get $figures $key]
            lappend errors [list [expr {100.0 * abs([dict get $table $name $key] - $magic) / $magic}] $name $key]
        }
    }
    return [list [lsort -real -index 0 $errors] [llength [lsort -unique $used]] [llength $extracted]]
}

test mh-dfxtp-1 {every junction of dfxtp_1 is within 3% of Magic's} -body {
    lassign [mh_dfxtp_errors] errors used count
    lassign [lindex $errors end] worst name key
    list [expr {$worst < 3.0}] [format %.2f $worst] $key $used $count
} -result {1 2.86 pd 22 22}

test mh-dfxtp-2 {the second ckb line runs 6.39 um from mkc past the ckb riser} -body {
    format %.2f [dict get [nivora::mh::dfxtp_plan] extra ckb]
} -result 6.39

test mh-dfxtp-3 {the stored wire constants are the fit to dfxtp_1's signal nets} -body {
    set plan [nivora::mh::dfxtp_plan]
    set terms [nivora::mh::wire_terms [dict get $plan devices] [dict get $plan columns] [dict get $plan extra]]
    set totals [nivora::mh::extracted_totals [nivora::mh::read_netlist_file \
        [file join $mh_fixtures mh_nivora__dfxtp_1.spice]]]
    set fit [nivora::mh::fit_wire $terms $totals]
    list [lsort [dict keys $terms]] [format %.3f [dict get $fit c_terminal]] [format %.3f [dict get $fit c_run]] \
        $nivora::mh::c_terminal $nivora::mh::c_run
} -result {{CLK D Q ckb ckd m mb s sb} 0.217 0.180 0.217 0.180}

# NETLISTS
test mh-netlist-1 {SPICE numbers with and without scale} -body {
    list {*}[lmap text {420000u 1e+06u 2.174e-17 0.42 1.5f} {format %.6g [nivora::mh::spice_number $text]}] \
        [catch {nivora::mh::spice_number 0.4x2} message] $message
} -match glob -result {0.42 1 2.174e-17 0.42 1.5e-15 1 {*"0.4x2" is not a SPICE number*}}

test mh-netlist-2 {a missing netlist fails} -body {
    nivora::mh::read_netlist_file [file join [scratch_dir] none.spice]
} -returnCodes error -match glob -result {*no netlist*none.spice*}

test mh-netlist-3 {a garbled line fails, naming its line} -body {
    set text [read_text [file join $mh_cases mh_kit_extracted.spice]]
    set garbled [string map {"X2 a_634_159" "X2a_634_159"} $text]
    nivora::mh::read_netlist $garbled garbled.spice
} -returnCodes error -match glob -result {*garbled.spice line 5 is neither a device nor a capacitor*}

test mh-netlist-4 {a netlist without a subcircuit or its .ends fails} -body {
    set text [read_text [file join $mh_cases mh_kit_extracted.spice]]
    list [catch {nivora::mh::read_netlist "* nothing\n" a} first] $first \
        [catch {nivora::mh::read_netlist [regsub {\.ends[^\n]*} $text {}] b} second] $second
} -match glob -result {1 {*a holds no subcircuit*} 1 {*b has no .ends*}}

test mh-netlist-5 {wire totals add every capacitor on a signal net} -body {
    set totals [nivora::mh::extracted_totals [nivora::mh::read_netlist_file [file join $mh_cases mh_kit_extracted.spice]]]
    lsort -index 0 [lmap {net value} $totals {list $net [format %.3f $value]}]
} -result {{A 0.300} {a_466_413 0.100}}

# KIT CELL
proc mh_kit_texts {} {
    return [lmap name {mh_kit_plain.spice mh_kit_extracted.spice mh_kit_positions.txt} {
        read_text [file join $::mh_cases $name]
    }]
}

test mh-kit-1 {junctions are copied device by device, turned where Magic swapped drain and source} -body {
    lassign [mh_kit_texts] plain extracted positions
    set lines [split [nivora::mh::kit_estimate $plain $extracted $positions] \n]
    lrange $lines 0 4
} -result {{.subckt nivora__mh_dfxtp_1 A VGND VNB VPB VPWR} {X0 m A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.0609 pd=1.42 ps=0.71} {X1 m A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.1856 as=0.0928 pd=1.86 ps=0.93} {X2 VGND m mb VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.0609 as=0.1218 pd=0.71 ps=1.42} {X3 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.1856 as=0.0928 pd=1.86 ps=0.93}}

test mh-kit-2 {the kit's wire capacitors take the rule, on the renamed nodes} -body {
    lassign [mh_kit_texts] plain extracted positions
    set lines [split [string trimright [nivora::mh::kit_estimate $plain $extracted $positions] \n] \n]
    expr {[lrange $lines 5 end] eq [list "Cw0 A VGND [format %.4g [expr {[mh_wire 2 0.0] - 0.18}]]f" \
        "Cw1 m VGND [format %.4g [expr {[mh_wire 4 0.66] - 0.36}]]f" \
        "Cw2 mb VGND [format %.4g [expr {[mh_wire 2 0.0] - 0.18}]]f" \
        "Cc0 A m 0.18f" "Cc1 m mb 0.18f" ".ends nivora__mh_dfxtp_1"]}
} -result 1

test mh-kit-3 {a kit device without a match in the extracted netlist fails} -body {
    lassign [mh_kit_texts] plain extracted positions
    nivora::mh::kit_estimate [string map {"w=640000u l=150000u\nX2" "w=650000u l=150000u\nX2"} $plain] $extracted $positions
} -returnCodes error -match glob -result {*kit device X1 *w=0.65* in the extracted netlist has no match*}

test mh-kit-4 {a kit device with two matches fails} -body {
    lassign [mh_kit_texts] plain extracted positions
    set doubled [string map {"Cw0" "X4 VGND A a_466_413 VNB sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.15\nCw0"} $extracted]
    nivora::mh::kit_estimate $plain $doubled $positions
} -returnCodes error -match glob -result {*kit device X0 * matches 2 devices*}

test mh-kit-5 {an extracted device that no kit device takes fails} -body {
    lassign [mh_kit_texts] plain extracted positions
    set extra [string map {"Cw0" "X4 VGND D a_9_9 VNB sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.15\nCw0"} $extracted]
    nivora::mh::kit_estimate $plain $extra $positions
} -returnCodes error -match glob -result {*extracted kit devices X4 match no device*}

test mh-kit-6 {a device missing from the positions, or a garbled position, fails} -body {
    lassign [mh_kit_texts] plain extracted positions
    set short [join [lrange [split $positions \n] 0 3] \n]
    set garbled [string map {" 0.940 p" " 0.940 q"} $positions]
    list [catch {nivora::mh::kit_estimate $plain $extracted $short} first] $first \
        [catch {nivora::mh::kit_estimate $plain $extracted $garbled} second] $second
} -match glob -result {1 {*kit device X3 * in the kit positions has no match*} 1 {*positions line 5 is not*}}

test mh-kit-7 {an extracted device without ad fails} -body {
    lassign [mh_kit_texts] plain extracted positions
    nivora::mh::kit_estimate $plain [string map {"ad=0.1856 " ""} $extracted] $positions
} -returnCodes error -match glob -result {*device X1 has no ad*}

# CANDIDATES
proc mh_tiny {} {
    set text [read_text [file join $::mh_cases mh_candidate.tcl]]
    regexp {candidate tiny \{(.*)\}\s*$} $text -> body
    return $body
}

proc mh_try {body} {
    set saved $nivora::mh::candidates
    try {
        catch {nivora::mh::candidate tiny $body} message
    } finally {
        set nivora::mh::candidates $saved
    }
    return $message
}

proc mh_device_changed {index position value} {
    set body [mh_tiny]
    set devices [dict get $body devices]
    lset devices $index $position $value
    return [dict replace $body devices $devices]
}

test mh-candidate-1 {the case registers, and its recipe has the flip-flop's ports} -body {
    set saved $nivora::mh::candidates
    try {
        source [file join $mh_cases mh_candidate.tcl]
        set recipe [nivora::mh::recipe tiny]
        list [dict keys [dict get $recipe ports]] [llength [dict get $recipe devices]] [dict get $recipe sites]
    } finally {
        set nivora::mh::candidates $saved
    }
} -result {{CLK D Q VPWR VGND VPB VNB} 5 6}

test mh-candidate-2 {an unknown kind fails, naming candidate and device} -body {
    mh_try [mh_device_changed 1 1 nfet_lvt]
} -match glob -result {*candidate tiny device MN2: unknown kind "nfet_lvt"*}

test mh-candidate-3 {a column that is not in the plan fails} -body {
    mh_try [mh_device_changed 1 6 {c9 n}]
} -match glob -result {*candidate tiny device MN2: the column "c9" is not in the plan*}

test mh-candidate-4 {a row that is not in the plan fails} -body {
    mh_try [mh_device_changed 1 6 {c2 x}]
} -match glob -result {*candidate tiny device MN2: the row "x" is not one of n, p*}

test mh-candidate-5 {a net list of three or five fails} -body {
    list [mh_try [mh_device_changed 1 5 {mb m VGND}]] [mh_try [mh_device_changed 1 5 {mb m VGND VNB VNB}]]
} -match glob -result {{*candidate tiny device MN2: 3 nets*} {*candidate tiny device MN2: 5 nets*}}

test mh-candidate-6 {22 sites fail, 21 pass} -body {
    list [mh_try [dict replace [mh_tiny] sites 22]] [mh_try [dict replace [mh_tiny] sites 21]]
} -match glob -result {{*candidate tiny: sites "22" is not a whole number from 1 to 21*} tiny}

test mh-candidate-7 {every missing field fails} -body {
    lmap field {about sites columns devices runs} {mh_try [dict remove [mh_tiny] $field]}
} -match glob -result {*candidate tiny lacks the field about* *lacks the field sites* *lacks the field columns* *lacks the field devices* *lacks the field runs*}

test mh-candidate-8 {an unknown field, a wrong body or a wrong name prefix fails} -body {
    list [mh_try [dict replace [mh_tiny] rows {n 0.28}]] [mh_try [mh_device_changed 1 5 {mb m VGND VPB}]] \
        [mh_try [mh_device_changed 3 0 MN7]]
} -match glob -result {{*unknown field "rows"*} {*device MN2: the body is VPB, not VNB*} {*device MN7: a pfet_hvt is named MP<k>*}}

test mh-candidate-9 {a narrow nfet, two fingers, and two gates in one place fail} -body {
    list [mh_try [mh_device_changed 1 2 0.35]] [mh_try [mh_device_changed 1 4 2]] \
        [mh_try [mh_device_changed 2 6 {c2 n}]]
} -match glob -result {{*device MN2: nfet width "0.35" is below the minimum 0.36 um*} {*device MN2: 2 fingers*} {*device MN3: the column c2 of row n already holds MN2*}}

test mh-candidate-10 {a plan without m, or with a run on a missing net, fails} -body {
    list [mh_try [string map [list "\{m " "\{mx " " m V" " mx V"] [mh_tiny]]] [mh_try [dict replace [mh_tiny] runs {ckb 1.0}]]
} -match glob -result {{*candidate tiny: no device is on the net m} {*runs names the net ckb*}}

test mh-candidate-11 {an unknown candidate has no recipe} -body {
    nivora::mh::recipe no_such
} -returnCodes error -match glob -result {*no candidate "no_such"*}

# WRITER
proc mh_write_root {candidates} {
    set root [scratch_dir]
    file mkdir [file join $root studies mh]
    if {$candidates ne ""} {
        file copy $candidates [file join $root studies mh candidates.tcl]
    }
    return $root
}

test mh-write-1 {the writer writes each candidate and our dfxtp_1, and the kit only with its netlist} -body {
    set saved $nivora::mh::candidates
    try {
        set write_root [mh_write_root [file join $mh_cases mh_candidate.tcl]]
        set out [file join $write_root out]
        set written [lmap path [nivora::mh::write_all $out $write_root] {file tail $path}]
        set estimated [split [string trimright [read_text [file join $out tiny.estimated.cdl]] \n] \n]
        set plain [split [string trimright [read_text [file join $out tiny.plain.cdl]] \n] \n]
        list $written [lindex $estimated 0] [lindex $plain 1] [lindex $estimated 2] [lrange $estimated 7 end] \
            [lindex $plain end]
    } finally {
        set nivora::mh::candidates $saved
    }
} -result [list {tiny.plain.cdl tiny.estimated.cdl cal_dfxtp.plain.cdl cal_dfxtp.estimated.cdl} \
    {* nivora__mh_dfxtp_1 (tiny, estimated): written by studies/mh/write.tcl from studies/mh/candidates.tcl} \
    {.subckt nivora__mh_dfxtp_1 CLK D Q VPWR VGND VPB VNB} \
    {XMN1 m CLK D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42} \
    [list "Cw0 CLK VGND [format %.4g [mh_wire 1 0.0]]f" "Cw1 D VGND [format %.4g [mh_wire 1 0.0]]f" \
        "Cw2 m VGND [format %.4g [expr {[mh_wire 3 2.5] - 0.18}]]f" \
        "Cw3 mb VGND [format %.4g [expr {[mh_wire 4 0.66] - 0.36}]]f" \
        "Cw4 Q VGND [format %.4g [expr {[mh_wire 2 0.0] - 0.18}]]f" "Cc0 Q mb 0.18f" "Cc1 m mb 0.18f" \
        ".ends nivora__mh_dfxtp_1"] \
    {.ends nivora__mh_dfxtp_1}]

test mh-write-2 {the estimated devices of the case} -body {
    set saved $nivora::mh::candidates
    try {
        source [file join $mh_cases mh_candidate.tcl]
        lrange [split [dict get [nivora::mh::candidate_texts tiny] estimated] \n] 2 5
    } finally {
        set nivora::mh::candidates $saved
    }
} -result {{XMN2 mb m VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.1044 as=0.05655 pd=1.3 ps=0.68} {XMN3 Q mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.05655 pd=1.42 ps=0.68} {XMP1 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71} {XMP2 Q mb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71}}

test mh-write-3 {no candidate file, or one that registers nothing, fails} -body {
    set saved $nivora::mh::candidates
    try {
        set missing [mh_write_root ""]
        set empty [mh_write_root ""]
        nivora::views::write_text [file join $empty studies mh candidates.tcl] "\n"
        list [catch {nivora::mh::write_all [file join $missing out] $missing} first] $first \
            [catch {nivora::mh::write_all [file join $empty out] $empty} second] $second
    } finally {
        set nivora::mh::candidates $saved
    }
} -match glob -result {1 {*no candidate file*candidates.tcl} 1 {*registers no candidate}}

test mh-write-4 {the script exits non-zero without a folder, or on a file in its place} -body {
    set file [file join [scratch_dir] taken]
    nivora::views::write_text $file "\n"
    set script [file join $root studies mh write.tcl]
    list [catch {exec [info nameofexecutable] $script 2>@1} first] [string match *usage* $first] \
        [catch {exec [info nameofexecutable] $script $file 2>@1} second] [string match {*is a file*} $second]
} -result {1 1 1 1}

# COUPLING
test mh-couple-1 {inverters couple input to output once, drain and source either way, and a switch is no inverter} -body {
    set devices {
        {MN1 nfet     0.42 0.15 1 {mb m VGND VNB}   {a n}}
        {MP1 pfet     0.42 0.15 1 {VPWR m mb VPB}   {a p}}
        {MN2 nfet     0.42 0.15 1 {mb m VGND VNB}   {b n}}
        {MP2 pfet     0.42 0.15 1 {mb m VPWR VPB}   {b p}}
        {MN3 nfet     0.42 0.15 1 {s ckd mb VNB}    {c n}}
        {MP3 pfet_hvt 0.42 0.15 1 {s ckb mb VPB}    {c p}}
        {MN4 nfet     0.42 0.15 1 {Q s VGND VNB}    {d n}}
    }
    nivora::mh::couplings $devices {ckb ckd}
} -result {{m mb} 0.18 {ckb ckd} 0.78}

test mh-couple-2 {a coupling comes out of both nets' wire capacitance, never below zero, and needs both nets} -body {
    set lines [nivora::mh::cap_lines {a 1.0 b 0.1 c 0.5} {b B} {{a b} 0.3}]
    list $lines [catch {nivora::mh::cap_lines {a 1.0} {} {{a z} 0.3}} message] $message
} -result {{{Cw0 a VGND 0.7f} {Cw1 B VGND 0f} {Cw2 c VGND 0.5f} {Cc0 a B 0.3f}} 1 {nivora::mh: a coupling on z, which has no wire capacitance}}

# LONG GATES
test mh-junction-9 {a long gate shares a region by its edge gap, 0.63 um at most, and ends further out} -body {
    set results {}
    foreach gap {0.29 0.63 0.64} {
        set long [list MN2 nfet 0.42 0.5 1 {x b VGND VNB} {b n}]
        set table [nivora::mh::junctions [list [mh_nfet MN1 0.42 {y a VGND} a] $long] \
            [list a 1.0 b [expr {1.0 + 0.325 + $gap}]]]
        lappend results [format %.4f [dict get $table MN1 as]] [format %.4f [dict get $table MN2 ad]]
    }
    set regions [nivora::mh::regions [list [list MN2 nfet 0.42 0.5 1 {x b VGND VNB} {b n}]] {b 2.0}]
    lappend results {*}[lmap region $regions {format %.3f [dict get $region x]}]
} -result {0.0609 0.1218 0.1323 0.1218 0.1218 0.1218 1.605 2.395}
