source [file join [file dirname [file dirname [file normalize [info script]]]] session.tcl]

namespace eval nivora::mh {
    variable full nivora__mh_dfxtp_1
    variable candidates [dict create]

    # PLAN LIMITS
    variable fields {about sites columns devices runs}
    variable sites_most 21
    variable rows {n 0.28 p 2.15}              ;# as nivora::layout::flipflop
    variable row_kinds {nfet n pfet p pfet_hvt p}
    variable bodies {n VNB p VPB}
    variable prefixes {n MN p MP}
    variable length 0.15                       ;# um, the shortest gate
    variable ports {CLK D Q VPWR VGND VPB VNB}
    variable supplies {VPWR VGND VPB VNB}
    variable signal_ports {CLK D Q}
    variable latch_nets {m mb}

    # JUNCTIONS  um
    variable own_length 0.29                   ;# contact to gate at a row end or break
    variable own_offset 0.22                   ;# gate column to its own contact
    variable pitch_most 0.78                   ;# farther apart, two short gates share no diffusion

    # WIRE
    # Least squares over the signal nets of our extracted dfxtp_1 (fit_wire).
    # The calibration on both cells may move them once.
    variable c_terminal 0.217                  ;# fF a gate or diffusion region
    variable c_run 0.180                       ;# fF/um of run
    variable line_end 0.145                    ;# um of metal1 past its end vias
    variable tolerance 1e-6

    # COUPLING  fF, taken out of each net's wire capacitance above
    # Nets that swing against each other draw twice the charge of a grounded
    # capacitor, so the input and output of every inverter and the two clock
    # phases are coupled. Means over both extracted cells: 0.18 for nine
    # inverters (0.05 to 0.31), 0.78 for the phases (0.58 ours, 0.98 the kit's).
    variable c_inverter 0.18
    variable c_phases 0.78
    variable phases {ckb ckd}

    # Kit nodes under the names the benches probe: the kick check forces m,
    # and the clock phase delays are read on ckb and ckd
    variable kit_names {a_466_413# m a_634_159# mb a_27_47# ckb a_193_47# ckd}
}

proc nivora::mh::fail {message} {
    return -code error "nivora::mh: $message"
}

interp alias {} nivora::mh::is_number {} nivora::char::is_number

# CANDIDATES
proc nivora::mh::candidate {name body} {
    variable candidates
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        fail "a candidate named \"$name\": use letters, digits and underscores"
    }
    dict set candidates $name [check_candidate $name $body]
    return $name
}

proc nivora::mh::candidates {} {
    variable candidates
    return [dict keys $candidates]
}

proc nivora::mh::check_candidate {name body} {
    variable fields
    variable sites_most
    set label "candidate $name"
    if {[catch {dict size $body}]} {
        fail "$label: the body is not a list of fields and values"
    }
    foreach field [dict keys $body] {
        if {$field ni $fields} {
            fail "$label: unknown field \"$field\": use [join $fields {, }]"
        }
    }
    foreach field $fields {
        if {![dict exists $body $field]} {
            fail "$label lacks the field $field"
        }
    }

    set sites [dict get $body sites]
    if {![string is integer -strict $sites] || $sites < 1 || $sites > $sites_most} {
        fail "$label: sites \"$sites\" is not a whole number from 1 to $sites_most"
    }

    set columns [dict get $body columns]
    if {[catch {dict size $columns}]} {
        fail "$label: columns is not a list of names and x"
    }
    dict for {column x} $columns {
        if {![is_number $x]} {
            fail "$label: column $column has the x \"$x\", not a number"
        }
    }

    set devices [dict get $body devices]
    check_devices $label $devices $columns
    set nets [device_nets $devices]

    variable ports
    variable latch_nets
    foreach net [concat $ports $latch_nets] {
        if {$net ni $nets} {
            fail "$label: no device is on the net $net"
        }
    }

    check_runs $label [dict get $body runs] $nets
    return $body
}

proc nivora::mh::check_runs {label runs nets} {
    if {[catch {dict size $runs}]} {
        fail "$label: runs is not a list of nets and um"
    }
    dict for {net run} $runs {
        if {$net ni $nets} {
            fail "$label: runs names the net $net, which no device is on"
        }
        if {![is_number $run] || $run < 0} {
            fail "$label: the run of $net is \"$run\", not a length of 0 um or more"
        }
    }
}

proc nivora::mh::check_devices {label devices columns} {
    variable rows
    variable row_kinds
    variable bodies
    variable prefixes
    set names {}
    set places {}
    foreach device $devices {
        if {[llength $device] != 7} {
            fail "$label: the device \"$device\" has [llength $device] fields, not 7 (name kind width length fingers nets place)"
        }
        lassign $device name kind width device_length fingers nets place
        set where "$label device $name"
        if {$name in $names} {
            fail "$where: the name is used twice"
        }
        lappend names $name
        if {![dict exists $row_kinds $kind]} {
            fail "$where: unknown kind \"$kind\": use one of [join [dict keys $row_kinds] {, }]"
        }
        if {[catch {nivora::device::check $kind $width $device_length} message]} {
            fail "$where: [regsub {^nivora: } $message {}]"
        }
        if {$fingers ne "1"} {
            fail "$where: $fingers fingers, the estimate takes one finger a device"
        }
        if {[llength $nets] != 4} {
            fail "$where: [llength $nets] nets \"$nets\", not 4 (drain gate source body)"
        }
        set row [dict get $row_kinds $kind]
        if {![regexp "^[dict get $prefixes $row]\\d+\$" $name]} {
            fail "$where: a $kind is named [dict get $prefixes $row]<k>"
        }
        if {[lindex $nets 3] ne [dict get $bodies $row]} {
            fail "$where: the body is [lindex $nets 3], not [dict get $bodies $row]"
        }
        if {[llength $place] != 2} {
            fail "$where: the place \"$place\" is not {column row}"
        }
        lassign $place column place_row
        if {![dict exists $columns $column]} {
            fail "$where: the column \"$column\" is not in the plan's columns"
        }
        if {![dict exists $rows $place_row]} {
            fail "$where: the row \"$place_row\" is not one of [join [dict keys $rows] {, }]"
        }
        if {$place_row ne $row} {
            fail "$where: a $kind stands on row $row, not $place_row"
        }
        if {[dict exists $places $place]} {
            fail "$where: the column $column of row $row already holds [dict get $places $place]"
        }
        dict set places $place $name
    }
    if {$names eq {}} {
        fail "$label: no devices"
    }
}

proc nivora::mh::device_nets {devices} {
    set nets {}
    foreach device $devices {
        foreach net [lindex $device 5] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

proc nivora::mh::flipflop_ports {} {
    return [dict get [nivora::layout::flipflop::recipe 1 {}] ports]
}

proc nivora::mh::recipe {name} {
    variable candidates
    variable rows
    if {![dict exists $candidates $name]} {
        fail "no candidate \"$name\": registered are [join [dict keys $candidates] {, }]"
    }
    set body [dict get $candidates $name]
    return [dict merge $body [dict create ports [flipflop_ports] rows $rows]]
}

# REGIONS
# Each row is read left to right. Every device is turned so that as many
# neighbours as possible share a diffusion net, since the device list does
# not say which of drain and source faces left.
proc nivora::mh::regions {devices columns} {
    variable tolerance
    set rows [dict create]
    foreach device $devices {
        lassign $device name kind width device_length fingers nets place
        lassign $place column row
        if {![dict exists $columns $column]} {
            fail "device $name stands at the column \"$column\", which has no x"
        }
        lassign $nets drain gate source
        dict lappend rows $row [dict create name $name x [dict get $columns $column] width $width \
            length $device_length drain $drain source $source]
    }

    set regions {}
    dict for {row members} $rows {
        set members [lmap pair [lsort -real -index 0 [lmap member $members {list [dict get $member x] $member}]] {
            lindex $pair 1
        }]
        for {set i 1} {$i < [llength $members]} {incr i} {
            set left [lindex $members [expr {$i - 1}]]
            set right [lindex $members $i]
            if {abs([dict get $right x] - [dict get $left x]) < $tolerance} {
                fail "devices [dict get $left name] and [dict get $right name] stand at one x on row $row"
            }
        }
        lappend regions {*}[row_regions $row [orient $members]]
    }
    return $regions
}

proc nivora::mh::sides {member turn} {
    if {$turn == 0} {
        return [list [dict get $member drain] drain [dict get $member source] source]
    }
    return [list [dict get $member source] source [dict get $member drain] drain]
}

proc nivora::mh::shares {left left_turn right right_turn} {
    variable pitch_most
    variable tolerance
    variable length
    set gap [expr {[dict get $right x] - [dict get $left x] - ([dict get $left length] + [dict get $right length]) / 2.0}]
    if {$gap > $pitch_most - $length + $tolerance} {
        return 0
    }
    return [expr {[lindex [sides $left $left_turn] 2] eq [lindex [sides $right $right_turn] 0]}]
}

# Turns of a row by dynamic programming over the two turns of each device,
# the unturned one kept on a tie
proc nivora::mh::orient {members} {
    set count [llength $members]
    set scores [list [list 0 0]]
    set back [list {0 0}]
    for {set i 1} {$i < $count} {incr i} {
        set previous [lindex $members [expr {$i - 1}]]
        set member [lindex $members $i]
        set row_scores {}
        set row_back {}
        foreach turn {0 1} {
            set best -1
            set from 0
            foreach previous_turn {0 1} {
                set score [expr {[lindex $scores end $previous_turn] + [shares $previous $previous_turn $member $turn]}]
                if {$score > $best} {
                    set best $score
                    set from $previous_turn
                }
            }
            lappend row_scores $best
            lappend row_back $from
        }
        lappend scores $row_scores
        lappend back $row_back
    }
    set turn [expr {[lindex $scores end 1] > [lindex $scores end 0] ? 1 : 0}]
    set turns [list $turn]
    for {set i [expr {$count - 1}]} {$i > 0} {incr i -1} {
        set turn [lindex $back $i $turn]
        set turns [linsert $turns 0 $turn]
    }
    set turned {}
    foreach member $members turn $turns {
        lappend turned [dict set member turn $turn]
    }
    return $turned
}

proc nivora::mh::row_regions {row members} {
    variable own_length
    variable own_offset
    variable length
    set regions {}
    set count [llength $members]
    for {set i 0} {$i < $count} {incr i} {
        set member [lindex $members $i]
        lassign [sides $member [dict get $member turn]] left_net left_terminal right_net right_terminal
        set x [dict get $member x]
        set width [dict get $member width]
        set name [dict get $member name]
        set offset [expr {$own_offset + ([dict get $member length] - $length) / 2.0}]

        set shared_left 0
        if {$i > 0} {
            set previous [lindex $members [expr {$i - 1}]]
            set shared_left [shares $previous [dict get $previous turn] $member [dict get $member turn]]
        }
        if {!$shared_left} {
            lappend regions [dict create net $left_net row $row x [expr {$x - $offset}] length $own_length \
                terminals [list $name $left_terminal] widths [list $width $width]]
        }

        if {$i < $count - 1} {
            set next [lindex $members [expr {$i + 1}]]
            if {[shares $member [dict get $member turn] $next [dict get $next turn]]} {
                set next_x [dict get $next x]
                set next_terminal [lindex [sides $next [dict get $next turn]] 1]
                lappend regions [dict create net $right_net row $row x [expr {($x + $next_x) / 2.0}] \
                    length [expr {$next_x - $x - ([dict get $member length] + [dict get $next length]) / 2.0}] \
                    terminals [list $name $right_terminal [dict get $next name] $next_terminal] \
                    widths [list $width [dict get $next width]]]
                continue
            }
        }
        lappend regions [dict create net $right_net row $row x [expr {$x + $offset}] length $own_length \
            terminals [list $name $right_terminal] widths [list $width $width]]
    }
    return $regions
}

# JUNCTIONS
proc nivora::mh::junctions {devices columns} {
    set table [dict create]
    foreach device $devices {
        dict set table [lindex $device 0] [dict create]
    }
    foreach region [regions $devices $columns] {
        lassign [dict get $region widths] wa wb
        set lr [dict get $region length]
        set area [expr {$lr * ($wa + $wb) / 2.0}]
        set perimeter [expr {2.0 * $lr + $wa + $wb}]
        set share [expr {[dict size [dict get $region terminals]]}]
        dict for {name terminal} [dict get $region terminals] {
            set keys [expr {$terminal eq "drain" ? {ad pd} : {as ps}}]
            dict set table $name [lindex $keys 0] [expr {$area / $share}]
            dict set table $name [lindex $keys 1] [expr {$perimeter / $share}]
        }
    }
    dict for {name values} $table {
        dict set table $name [dict create ad [dict get $values ad] as [dict get $values as] \
            pd [dict get $values pd] ps [dict get $values ps]]
    }
    return $table
}

# WIRE
# Terminals and run of every signal net that gets a capacitor. A net made
# only of one region shared by two gates is an uncontacted series node,
# which carries no wire.
proc nivora::mh::wire_terms {devices columns extra} {
    variable supplies
    variable signal_ports
    set nets [device_nets $devices]
    check_runs "the plan" $extra $nets

    set regions [regions $devices $columns]
    set gates [dict create]
    set places [dict create]
    foreach device $devices {
        lassign $device name kind width device_length fingers device_nets place
        set gate [lindex $device_nets 1]
        dict incr gates $gate
        dict lappend places $gate [dict get $columns [lindex $place 0]]
    }
    set region_counts [dict create]
    set shared [dict create]
    foreach region $regions {
        set net [dict get $region net]
        dict incr region_counts $net
        dict lappend places $net [dict get $region x]
        if {[dict size [dict get $region terminals]] == 2} {
            dict set shared $net 1
        }
    }

    set terms [dict create]
    foreach net [lsort -dictionary $nets] {
        if {$net in $supplies || ![dict exists $places $net]} {
            continue
        }
        set gate_count [expr {[dict exists $gates $net] ? [dict get $gates $net] : 0}]
        set region_count [expr {[dict exists $region_counts $net] ? [dict get $region_counts $net] : 0}]
        set planned [expr {[dict exists $extra $net] ? [dict get $extra $net] : 0.0}]
        if {$net ni $signal_ports && $gate_count == 0 && $region_count == 1 && [dict exists $shared $net] && $planned == 0} {
            continue
        }
        set xs [dict get $places $net]
        set span [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
        dict set terms $net [dict create terminals [expr {$gate_count + $region_count}] \
            span $span run [expr {$span + $planned}]]
    }
    return $terms
}

proc nivora::mh::wire_caps {devices columns extra} {
    variable c_terminal
    variable c_run
    set caps [dict create]
    dict for {net term} [wire_terms $devices $columns $extra] {
        dict set caps $net [expr {$c_terminal * [dict get $term terminals] + $c_run * [dict get $term run]}]
    }
    return $caps
}

# Least squares of C = c_terminal x terminals + c_run x run through the
# origin, over the nets of terms
proc nivora::mh::fit_wire {terms totals} {
    set stt 0.0
    set srr 0.0
    set str 0.0
    set stc 0.0
    set src 0.0
    dict for {net term} $terms {
        if {![dict exists $totals $net]} {
            fail "the extracted netlist has no wire capacitance on $net"
        }
        set t [dict get $term terminals]
        set r [dict get $term run]
        set c [dict get $totals $net]
        set stt [expr {$stt + $t * $t}]
        set srr [expr {$srr + $r * $r}]
        set str [expr {$str + $t * $r}]
        set stc [expr {$stc + $t * $c}]
        set src [expr {$src + $r * $c}]
    }
    set determinant [expr {$stt * $srr - $str * $str}]
    if {[dict size $terms] < 2 || abs($determinant) < 1e-12 * max(1.0, $stt * $srr)} {
        fail "the wire fit needs nets of different terminal counts and runs"
    }
    return [dict create c_terminal [expr {($stc * $srr - $src * $str) / $determinant}] \
        c_run [expr {($src * $stt - $stc * $str) / $determinant}]]
}

# Extra run of our dfxtp_1: ckb has a second metal1 line from mkc to its
# riser, past both end vias
proc nivora::mh::dfxtp_extra {columns} {
    variable line_end
    return [dict create ckb [expr {[dict get $columns ckb_riser] - [dict get $columns mkc] + 2 * $line_end}]]
}

# NETLISTS
proc nivora::mh::spice_number {text} {
    set scales {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$} $text -> mantissa unit]} {
        fail "\"$text\" is not a SPICE number"
    }
    set unit [string tolower $unit]
    foreach {suffix scale} $scales {
        if {[string first $suffix $unit] == 0} {
            return [expr {$mantissa * $scale}]
        }
    }
    return [expr {double($mantissa)}]
}

# One subcircuit as devices {name nets model parameters line} and
# capacitors {name a b farads}. Anything else in it is an error, so that a
# garbled netlist is never read as a smaller one.
proc nivora::mh::read_netlist {text origin} {
    set lines [split [string map {\r ""} $text] \n]
    set start -1
    set stop -1
    set index 0
    foreach line $lines {
        if {$start < 0 && [regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell ports]} {
            set start $index
        } elseif {$start >= 0 && [regexp -nocase {^\s*\.ends\M} $line]} {
            set stop $index
            break
        }
        incr index
    }
    if {$start < 0} {
        fail "$origin holds no subcircuit"
    }
    if {$stop < 0} {
        fail "$origin has no .ends after the subcircuit $cell"
    }

    set devices {}
    set capacitors {}
    for {set index [expr {$start + 1}]} {$index < $stop} {incr index} {
        set line [string trim [lindex $lines $index]]
        set number [expr {$index + 1}]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^x} $line] && [llength $words] >= 6 && [string first = [lrange $words 0 5]] < 0} {
            lassign $words name drain gate source body model
            set parameters [dict create]
            foreach word [lrange $words 6 end] {
                if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value]} {
                    fail "$origin line $number: \"$word\" is not key=value: $line"
                }
                dict set parameters [string tolower $key] $value
            }
            if {![dict exists $parameters w]} {
                fail "$origin line $number: device $name has no w: $line"
            }
            lappend devices [dict create name $name nets [list $drain $gate $source $body] model $model \
                parameters $parameters w [spice_number [dict get $parameters w]] line $line]
        } elseif {[regexp -nocase {^c} $line] && [llength $words] == 4} {
            lassign $words name a b value
            set farads [spice_number $value]
            if {$farads < 0} {
                fail "$origin line $number: a negative capacitor: $line"
            }
            lappend capacitors [list $name $a $b $farads]
        } else {
            fail "$origin line $number is neither a device nor a capacitor: $line"
        }
    }
    if {$devices eq {}} {
        fail "$origin: the subcircuit $cell holds no devices"
    }
    return [dict create cell $cell ports [regexp -all -inline {\S+} $ports] devices $devices capacitors $capacitors]
}

proc nivora::mh::read_netlist_file {path} {
    if {![file exists $path]} {
        fail "no netlist $path"
    }
    return [read_netlist [nivora::views::read_text $path] $path]
}

# Total wire capacitance on every signal net, in fF
proc nivora::mh::extracted_totals {netlist} {
    variable supplies
    set totals [dict create]
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor name a b farads
        foreach net [lsort -unique [list $a $b]] {
            if {$net ni $supplies} {
                dict set totals $net [expr {([dict exists $totals $net] ? [dict get $totals $net] : 0.0) + $farads * 1e15}]
            }
        }
    }
    return $totals
}

# Magic leaves the # off a net name and may swap drain and source, so a
# device is known by model, gate, the set of drain and source, and w.
proc nivora::mh::bare {net} {
    return [string trimright $net #]
}

proc nivora::mh::device_key {model nets width} {
    lassign $nets drain gate source
    return [list $model [bare $gate] [lsort [list [bare $drain] [bare $source]]] [format %.4f $width]]
}

proc nivora::mh::find_device {key records label} {
    set found [lsearch -all -exact [lmap record $records {dict get $record key}] $key]
    if {[llength $found] == 0} {
        fail "$label has no match"
    }
    if {[llength $found] > 1} {
        fail "$label matches [llength $found] devices"
    }
    return [lindex $records [lindex $found 0]]
}

proc nivora::mh::keyed {devices} {
    return [lmap device $devices {
        dict set device key [device_key [dict get $device model] [dict get $device nets] [dict get $device w]]
    }]
}

# Junction figures of one device from its match, turned to its own drain
proc nivora::mh::matched_junctions {device match source} {
    foreach key {ad as pd ps} {
        if {![dict exists $match parameters $key]} {
            fail "$source: device [dict get $match name] has no $key"
        }
        spice_number [dict get $match parameters $key]
        set $key [dict get $match parameters $key]
    }
    if {[bare [lindex [dict get $match nets] 0]] eq [bare [lindex [dict get $device nets] 0]]} {
        return [dict create ad $ad as $as pd $pd ps $ps]
    }
    return [dict create ad $as as $ad pd $ps ps $pd]
}

# ESTIMATED NETLISTS
proc nivora::mh::magic_number {value} {
    return [format %.6g [expr {round($value * 1e6) / 1e6}]]
}

proc nivora::mh::cap_lines {caps names {couplings {}}} {
    set lumped [dict create]
    dict for {net value} $caps {
        dict set lumped $net $value
    }
    dict for {pair value} $couplings {
        foreach net $pair {
            if {![dict exists $lumped $net]} {
                fail "a coupling on $net, which has no wire capacitance"
            }
            dict set lumped $net [expr {max(0.0, [dict get $lumped $net] - $value)}]
        }
    }
    set lines {}
    set k 0
    foreach net [lsort -dictionary [dict keys $lumped]] {
        set node [expr {[dict exists $names $net] ? [dict get $names $net] : $net}]
        lappend lines "Cw$k $node VGND [format %.4g [dict get $lumped $net]]f"
        incr k
    }
    set k 0
    foreach pair [lsort [dict keys $couplings]] {
        set nodes [lmap net $pair {expr {[dict exists $names $net] ? [dict get $names $net] : $net}}]
        lappend lines "Cc$k [join $nodes { }] [format %.4g [dict get $couplings $pair]]f"
        incr k
    }
    return $lines
}

# Inverter input and output pairs, and the clock phases, each once. An
# inverter is an nfet to VGND and a pfet to VPWR on one gate and one output.
proc nivora::mh::couplings {devices phase_nets} {
    variable c_inverter
    variable c_phases
    set outputs [dict create]
    foreach device $devices {
        lassign $device name kind width device_length fingers nets
        lassign $nets drain gate source
        set rail [expr {$kind eq "nfet" ? "VGND" : "VPWR"}]
        if {$source eq $rail} {
            set output $drain
        } elseif {$drain eq $rail} {
            set output $source
        } else {
            continue
        }
        dict set outputs [list $gate $output] $kind 1
    }
    set pairs [dict create]
    dict for {pair kinds} $outputs {
        if {[dict exists $kinds nfet] && [llength [dict keys $kinds]] == 2} {
            dict set pairs [lsort $pair] $c_inverter
        }
    }
    set nets [device_nets $devices]
    lassign $phase_nets first second
    if {$first in $nets && $second in $nets} {
        dict set pairs [lsort $phase_nets] $c_phases
    }
    return $pairs
}

proc nivora::mh::plain_text {full devices} {
    set recipe [dict create ports [flipflop_ports] devices $devices]
    set lines [split [string trimright [nivora::views::cdl $full $recipe {}] \n] \n]
    return "[join [lrange $lines 1 end] \n]\n"
}

proc nivora::mh::estimated_text {full devices junctions caps {couplings {}}} {
    set lines {}
    foreach line [split [string trimright [plain_text $full $devices] \n] \n] {
        if {[regexp -nocase {^\.ends} $line]} {
            lappend lines {*}[cap_lines $caps {} $couplings]
        } elseif {[regexp {^X(\S+)} $line -> name]} {
            if {![dict exists $junctions $name]} {
                fail "no junction figures for device $name"
            }
            set values [dict get $junctions $name]
            foreach key {ad as pd ps} {
                append line " $key=[magic_number [dict get $values $key]]"
            }
        }
        lappend lines $line
    }
    return "[join $lines \n]\n"
}

# KIT CELL
proc nivora::mh::renamed_line {line names} {
    set words [regexp -all -inline {\S+} $line]
    set nets [lmap net [lrange $words 1 4] {
        expr {[dict exists $names $net] ? [dict get $names $net] : $net}
    }]
    return [join [list [lindex $words 0] {*}$nets {*}[lrange $words 5 end]] " "]
}

# Positions come as {model gate {drain source} w x row}, one a device, from
# studies/mh/kit_positions.tcl.
proc nivora::mh::read_positions {text source} {
    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 6} {
            fail "$source line $number is not {model gate {drain source} w x row}: $line"
        }
        lassign $line model gate terminals width x row
        if {[llength $terminals] != 2 || ![is_number $width] || ![is_number $x] || $row ni {n p}} {
            fail "$source line $number is not {model gate {drain source} w x row}: $line"
        }
        set nets [list [lindex $terminals 0] $gate [lindex $terminals 1]]
        lappend records [dict create model $model nets $nets w $width x $x row $row \
            key [device_key $model $nets $width]]
    }
    if {$records eq {}} {
        fail "$source holds no positions"
    }
    return $records
}

# The kit cell in recipe form, each device its own column, with the
# junction figures of its match in the extracted netlist
proc nivora::mh::kit_plan {plain_text extracted_text positions} {
    set plain [read_netlist $plain_text "the kit netlist"]
    set extracted [read_netlist $extracted_text "the extracted kit netlist"]
    set records [read_positions $positions "the kit positions"]
    set extracted_devices [keyed [dict get $extracted devices]]

    set devices {}
    set columns [dict create]
    set junctions [dict create]
    set used {}
    foreach device [keyed [dict get $plain devices]] {
        set name [dict get $device name]
        set label "kit device $name ([dict get $device model] [dict get $device nets] w=[format %g [dict get $device w]])"
        set match [find_device [dict get $device key] $extracted_devices "$label in the extracted netlist"]
        lappend used [dict get $match name]
        dict set junctions $name [matched_junctions $device $match "the extracted kit netlist"]
        set place [find_device [dict get $device key] $records "$label in the kit positions"]
        set row [dict get $place row]
        dict set columns $name [dict get $place x]
        lappend devices [list $name [expr {$row eq "n" ? "nfet" : "pfet_hvt"}] [dict get $device w] 0.15 1 \
            [dict get $device nets] [list $name $row]]
    }
    set left {}
    foreach device $extracted_devices {
        if {[dict get $device name] ni $used} {
            lappend left [dict get $device name]
        }
    }
    if {$left ne {}} {
        fail "extracted kit devices [join $left {, }] match no device of the kit netlist"
    }

    return [dict create plain $plain devices $devices columns $columns junctions $junctions]
}

proc nivora::mh::kit_estimate {plain_text extracted_text positions} {
    variable full
    variable kit_names
    set plan [kit_plan $plain_text $extracted_text $positions]
    set plain [dict get $plan plain]
    set junctions [dict get $plan junctions]
    set caps [wire_caps [dict get $plan devices] [dict get $plan columns] {}]
    set kit_phases [lmap phase $nivora::mh::phases {lindex $kit_names [expr {[lsearch -exact $kit_names $phase] - 1}]}]
    set couplings [couplings [dict get $plan devices] $kit_phases]
    set lines [list ".subckt $full [join [dict get $plain ports] { }]"]
    foreach device [dict get $plain devices] {
        set line [renamed_line [dict get $device line] $kit_names]
        dict for {key value} [dict get $junctions [dict get $device name]] {
            append line " $key=$value"
        }
        lappend lines $line
    }
    lappend lines {*}[cap_lines $caps $kit_names $couplings] ".ends $full"
    return "[join $lines \n]\n"
}

# DFXTP_1 FOR CALIBRATION
proc nivora::mh::dfxtp_plan {} {
    set columns [nivora::layout::flipflop::columns 1]
    return [dict create devices [nivora::layout::flipflop::devices 1] columns $columns \
        extra [dfxtp_extra $columns]]
}

proc nivora::mh::candidate_texts {name} {
    variable full
    set recipe [recipe $name]
    set devices [dict get $recipe devices]
    set columns [dict get $recipe columns]
    return [dict create plain [plain_text $full $devices] estimated [estimated_text $full $devices \
        [junctions $devices $columns] [wire_caps $devices $columns [dict get $recipe runs]] \
        [couplings $devices $nivora::mh::phases]]]
}

proc nivora::mh::dfxtp_texts {} {
    variable full
    set plan [dfxtp_plan]
    set devices [dict get $plan devices]
    set columns [dict get $plan columns]
    return [dict create plain [plain_text $full $devices] estimated [estimated_text $full $devices \
        [junctions $devices $columns] [wire_caps $devices $columns [dict get $plan extra]] \
        [couplings $devices $nivora::mh::phases]]]
}

proc nivora::mh::kit_texts {extracted_path positions_path} {
    variable full
    variable kit_names
    set kit sky130_fd_sc_hd__dfxtp_1
    foreach path [list $extracted_path $positions_path] {
        if {![file exists $path]} {
            fail "no file $path"
        }
    }
    set plain [nivora::study::kit_cell $kit]
    set extracted [nivora::study::check_extracted [nivora::views::read_text $extracted_path] $kit $extracted_path]
    set estimated [kit_estimate $plain $extracted [nivora::views::read_text $positions_path]]

    set lines [split $plain \n]
    set header [lindex $lines 0]
    regsub -nocase "^(\\s*\\.subckt\\s+)$kit" $header "\\1$full" header
    set body [lmap line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*x} $line]} {
            set line [renamed_line $line $kit_names]
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set line ".ends $full"
        }
        set line
    }]
    return [dict create plain "[join [list $header {*}$body] \n]\n" estimated $estimated]
}

# WRITER
proc nivora::mh::write_pair {folder name texts source} {
    variable full
    set written {}
    foreach view {plain estimated} {
        set path [file join $folder $name.$view.cdl]
        nivora::views::write_text $path "* $full ($name, $view): written by studies/mh/write.tcl from $source\n[dict get $texts $view]"
        lappend written $path
    }
    return $written
}

proc nivora::mh::write_all {folder root} {
    variable candidates
    set candidates_path [file join $root studies mh candidates.tcl]
    set extracted_path [file join $root build extracted sky130_fd_sc_hd__dfxtp_1.spice]
    set positions_path [file join $root studies mh kit_positions.txt]
    if {[file exists $folder] && ![file isdirectory $folder]} {
        fail "the output folder $folder is a file"
    }
    if {![file exists $candidates_path]} {
        fail "no candidate file $candidates_path"
    }
    set candidates [dict create]
    uplevel #0 [list source $candidates_path]
    if {[dict size $candidates] == 0} {
        fail "$candidates_path registers no candidate"
    }
    file mkdir $folder

    set written {}
    foreach name [dict keys $candidates] {
        lappend written {*}[write_pair $folder $name [candidate_texts $name] "studies/mh/candidates.tcl"]
    }
    lappend written {*}[write_pair $folder cal_dfxtp [dfxtp_texts] "nivora::layout::flipflop (dfxtp_1)"]
    if {[file exists $extracted_path]} {
        lappend written {*}[write_pair $folder cal_kit [kit_texts $extracted_path $positions_path] \
            "the kit's sky130_fd_sc_hd__dfxtp_1, with junctions from build/extracted; for a bench run only"]
    }
    return $written
}
