source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval nivora::crosscheck {
    variable cell inv_1
    variable input A
    variable output Y
    variable point {slew 0 load 5}     ;# grid indices, short ramp and a load well above the cell's own
    variable relative 0.25
    variable currents {pulldown_full pulldown_half pullup_full pullup_half}

    # Setup sweep
    variable flop dfxtp_1
    variable setup_point {clock 0 data 0}   ;# constraint grid indices
    variable sweep_step 0.005               ;# ns
    variable sweep_reach 10                 ;# steps either side of the Liberty figure

    # Setup and hold check
    variable synchroniser sync2_1
    variable hold_point {clock 0 data 0}    ;# constraint grid indices
    variable hold_inside 0.01               ;# ns, the run inside the Liberty figure
    variable hold_late 1.5                  ;# ns, D of the reference run beyond the Liberty figure
    variable hold_lead 1.0                  ;# ns, D of a hold run at its old value before the clock ramp starts
}

# COMPARISON
# Both values in ps. The percentage and the limit are taken on the Liberty
# value.
proc nivora::crosscheck::compare {liberty estimate {relative 0.25}} {
    foreach value [list $liberty $estimate $relative] {
        if {![nivora::char::is_number $value]} {
            error "crosscheck: \"$value\" is not a number"
        }
    }
    if {$liberty == 0} {
        error "crosscheck: a Liberty value of 0 gives no percentage"
    }
    set difference [expr {$estimate - $liberty}]
    return [dict create \
        pass [expr {abs($difference) <= $relative * abs($liberty)}] \
        percent [expr {100.0 * $difference / abs($liberty)}]]
}

# Each figure is a dict of cell_rise and cell_fall in ps
proc nivora::crosscheck::verdict {label liberty estimate} {
    variable relative
    set lines {}
    set pass 1
    foreach edge {cell_rise cell_fall} {
        set result [compare [dict get $liberty $edge] [dict get $estimate $edge] $relative]
        lappend lines [format "crosscheck %s %s: Liberty %.1f ps, hand RC %.1f ps, %+.1f%% (limit %g%%)" \
            $label $edge [dict get $liberty $edge] [dict get $estimate $edge] \
            [dict get $result percent] [expr {100.0 * $relative}]]
        if {![dict get $result pass]} {
            set pass 0
        }
    }
    set ratios {}
    foreach figures [list $liberty $estimate] {
        if {[dict get $figures cell_fall] == 0} {
            error "crosscheck: $label has a cell_fall of 0"
        }
        lappend ratios [expr {double([dict get $figures cell_rise]) / [dict get $figures cell_fall]}]
    }
    lappend lines [format "crosscheck %s cell_rise/cell_fall: Liberty %.2f, hand RC %.2f" $label {*}$ratios]
    lappend lines "crosscheck $label: [expr {$pass ? "PASS" : "FAIL"}]"
    return [dict create pass $pass lines $lines]
}

# HAND RC
# Resistance in ohm and capacitance in pF give ps. The 50% delay is taken
# from the input's midpoint while the output starts to move near the start of
# the ramp, so a quarter of the full ramp (ns) is added.
proc nivora::crosscheck::estimate {resistance capacitance ramp} {
    return [expr {0.69 * $resistance * $capacitance + 1000.0 * $ramp / 4.0}]
}

# Mean of V/I at the two ends of the output swing, |Vds| = VDD and VDD/2
proc nivora::crosscheck::resistance {vdd full half} {
    foreach current [list $full $half] {
        if {![nivora::char::is_number $current]} {
            error "crosscheck: drive current \"$current\" is not a number"
        }
        if {$current <= 0} {
            error "crosscheck: drive current $current A is not positive"
        }
    }
    return [expr {($vdd / $full + 0.5 * $vdd / $half) / 2.0}]
}

# Sum in F of the capacitors between the net and any other net
proc nivora::crosscheck::self_load {text cell net} {
    set found 0
    set inside 0
    set total 0.0
    set count 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.subckt$} [lindex $words 0]]} {
            set inside [string equal -nocase [lindex $words 1] $cell]
            incr found $inside
            continue
        }
        if {[regexp -nocase {^\.ends$} [lindex $words 0]]} {
            set inside 0
            continue
        }
        if {!$inside || ![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != 4 || ![nivora::char::is_number [lindex $words 3]]} {
            error "crosscheck: capacitor line can't be read: [string trim $line]"
        }
        lassign $words - first second value
        if {[string equal -nocase $first $net] != [string equal -nocase $second $net]} {
            set total [expr {$total + $value}]
            incr count
        }
    }
    if {!$found} {
        error "crosscheck: the netlist holds no subcircuit $cell"
    }
    if {$count == 0} {
        error "crosscheck: no capacitor on $net in $cell"
    }
    return $total
}

# LIBERTY POINT
proc nivora::crosscheck::liberty_index {table name position} {
    foreach item [lindex $table 3] {
        if {[lindex $item 0] eq "complex" && [lindex $item 1] eq $name} {
            set value [string trim [lindex [split [lindex $item 2 0] ,] $position]]
            if {![nivora::char::is_number $value]} {
                error "crosscheck: Liberty table [lindex $table 1] has no $name entry $position"
            }
            return $value
        }
    }
    error "crosscheck: Liberty table [lindex $table 1] has no $name"
}

proc nivora::crosscheck::extracted_netlist {cell} {
    set netlist [file join $nivora::char::root build extracted nivora__$cell.spice]
    if {![file exists $netlist]} {
        error "crosscheck: no extracted netlist $netlist: run make extract"
    }
    return $netlist
}

# The library group of a Liberty file and the cell's group in it
proc nivora::crosscheck::liberty_cell {path cell} {
    if {![file exists $path]} {
        error "crosscheck: no Liberty file $path: run make sim"
    }
    if {[catch {nivora::char::liberty_parse [nivora::char::read_file $path]} parsed]} {
        regsub {^[a-z:]+: } $parsed {} parsed
        error "crosscheck: $path can't be read: $parsed"
    }
    set library [lindex [nivora::char::liberty_groups $parsed library] 0 3]
    set cells [nivora::char::liberty_groups $library cell nivora__$cell]
    if {[llength $cells] != 1} {
        error "crosscheck: $path holds no cell nivora__$cell"
    }
    return [list $library [lindex $cells 0]]
}

# Slew and load come from the table's own indices, and the ramp from the
# file's slew thresholds.
proc nivora::crosscheck::liberty_point {path} {
    variable cell
    variable input
    variable output
    variable point
    lassign [liberty_cell $path $cell] library found
    set cells [list $found]
    set pins [nivora::char::liberty_groups [lindex $cells 0 3] pin $output]
    if {[llength $pins] != 1} {
        error "crosscheck: $path gives nivora__$cell no pin $output"
    }
    set timings [lmap timing [nivora::char::liberty_groups [lindex $pins 0 3] timing] {
        expr {[nivora::char::liberty_attribute [lindex $timing 3] related_pin] eq $input ? $timing : [continue]}
    }]
    if {[llength $timings] != 1} {
        error "crosscheck: $path gives nivora__$cell [llength $timings] timing groups from $input to $output"
    }

    # The 0.69 of the hand figure is ln 2, which holds for 50% delay thresholds only
    foreach name {input_threshold_pct output_threshold_pct} {
        foreach edge {rise fall} {
            set value [nivora::char::liberty_attribute $library ${name}_$edge]
            if {![nivora::char::is_number $value] || $value != 50} {
                error "crosscheck: $path sets ${name}_$edge to \"$value\", and the hand figure needs 50"
            }
        }
    }
    set swing [nivora::char::liberty_slew_share $library $path]

    set result [dict create]
    set slew {}
    set load {}
    foreach edge {cell_rise cell_fall} {
        set table [lindex [nivora::char::liberty_groups [lindex $timings 0 3] $edge] 0]
        if {$table eq ""} {
            error "crosscheck: $path has no $edge table from $input to $output"
        }
        lappend slew [liberty_index $table index_1 [dict get $point slew]]
        lappend load [liberty_index $table index_2 [dict get $point load]]
        dict set result $edge [expr {1000.0 * [nivora::char::liberty_entry $table [dict get $point slew] [dict get $point load]]}]
    }
    if {[llength [lsort -unique -real $slew]] != 1 || [llength [lsort -unique -real $load]] != 1} {
        error "crosscheck: the cell_rise and cell_fall tables of $path have different indices"
    }
    dict set result slew [lindex $slew 0]
    dict set result load [lindex $load 0]
    dict set result ramp [expr {[lindex $slew 0] / $swing}]
    return $result
}

# DECK
# Y is held by a source while A sits at a rail. The pull-down's current is
# the one drawn out of Vy, hence the minus sign.
proc nivora::crosscheck::deck {netlist corner_name} {
    variable cell
    set corner [nivora::char::corner $corner_name]
    set vdd [dict get $corner vdd]
    set full nivora__$cell

    set nodes {}
    foreach port [nivora::char::netlist_ports $netlist $full] {
        switch -- [string toupper $port] {
            A { lappend nodes a }
            Y { lappend nodes y }
            VPWR - VPB { lappend nodes vpwr }
            VGND - VNB { lappend nodes vgnd }
            default { error "crosscheck: $full has a port $port this deck does not wire" }
        }
    }

    set half [expr {$vdd / 2.0}]
    set lines [list "* $full drive resistance at [nivora::char::corner_label $corner_name]: written by char/crosscheck.tcl"]
    lappend lines {*}[nivora::char::model_lines $corner_name]
    lappend lines ".temp [dict get $corner temp]" ".include $netlist" ""
    lappend lines "Xinv [join $nodes { }] $full" "Vvpwr vpwr 0 $vdd" "Vvgnd vgnd 0 0"
    lappend lines "Va a 0 0" "Vy y 0 0" ""
    lappend lines ".control" "set noaskquit"
    foreach {name a y sign} [list pulldown_full $vdd $vdd - pulldown_half $vdd $half - \
            pullup_full 0 0 {} pullup_half 0 $half {}] {
        lappend lines "alter va dc = $a" "alter vy dc = $y" "op" \
            "let $name = ${sign}i(vy)" "echo \"$name \$&$name\" >> currents.txt"
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# RUN
proc nivora::crosscheck::run {corner_name} {
    variable cell
    variable output
    variable currents
    set corner [nivora::char::corner $corner_name]
    set vdd [dict get $corner vdd]
    set root $nivora::char::root
    set label "$cell $corner_name"

    set figures [liberty_point [file join $root build liberty [nivora::char::liberty_name $corner_name].lib]]
    set netlist [extracted_netlist $cell]
    set self [self_load [nivora::char::read_file $netlist] nivora__$cell $output]

    # DC RUN
    set folder [file join $root build crosscheck $corner_name]
    file delete -force $folder
    file mkdir $folder
    nivora::char::write_file [file join $folder deck.sp] [deck $netlist $corner_name]
    nivora::char::run_ngspice $folder "the crosscheck of $label"
    set values [nivora::char::read_table [file join $folder currents.txt] $currents]

    # ESTIMATE
    set resistances [dict create]
    foreach network {pulldown pullup} {
        dict set resistances $network [resistance $vdd \
            [dict get $values ${network}_full] [dict get $values ${network}_half]]
    }
    set capacitance [expr {[dict get $figures load] + $self / 1e-12}]
    set hand [dict create \
        cell_rise [estimate [dict get $resistances pullup] $capacitance [dict get $figures ramp]] \
        cell_fall [estimate [dict get $resistances pulldown] $capacitance [dict get $figures ramp]]]

    # REPORT
    set lines [list [format "crosscheck %s at slew %g ns, load %g pF" $label [dict get $figures slew] [dict get $figures load]]]
    foreach {network title name} {pulldown pull-down R_n pullup pull-up R_p} {
        lappend lines [format "crosscheck %s %s: %.1f uA at |Vds| %g V, %.1f uA at |Vds| %g V, %s %.3f kohm" \
            $label $title [expr {[dict get $values ${network}_full] / 1e-6}] $vdd \
            [expr {[dict get $values ${network}_half] / 1e-6}] [expr {$vdd / 2.0}] \
            $name [expr {[dict get $resistances $network] / 1e3}]]
    }
    lappend lines [format "crosscheck %s self-load on %s: %.3f fF" $label $output [expr {$self / 1e-15}]]
    set outcome [verdict $label $figures $hand]
    return [dict create pass [dict get $outcome pass] lines [concat $lines [dict get $outcome lines]]]
}

# SETUP SWEEP
# The flip-flop's setup for D rising at one point of its table is held to a
# plain sweep of D arrival times in its own ngspice run. Each offset is D's
# 50% crossing before CLK's, as in the Liberty file.
proc nivora::crosscheck::setup_figure {path} {
    variable flop
    variable setup_point
    lassign [liberty_cell $path $flop] library found
    set cells [list $found]
    set body [lindex $cells 0 3]
    set state [lindex [nivora::char::liberty_groups $body ff] 0 3]
    if {$state eq ""} {
        error "crosscheck: $path gives nivora__$flop no ff group"
    }
    set clock [nivora::char::liberty_attribute $state clocked_on]
    set data [nivora::char::liberty_attribute $state next_state]
    set outputs {}
    foreach pin [nivora::char::liberty_groups $body pin] {
        if {![catch {nivora::char::liberty_attribute [lindex $pin 3] function} function] && $function eq "IQ"} {
            lappend outputs [lindex $pin 2 0]
        }
    }
    if {[llength $outputs] != 1} {
        error "crosscheck: $path gives nivora__$flop [llength $outputs] pins with the function IQ"
    }

    set pins [nivora::char::liberty_groups $body pin $data]
    set timings [lmap timing [nivora::char::liberty_groups [lindex $pins 0 3] timing] {
        set attributes [lindex $timing 3]
        if {[catch {nivora::char::liberty_attribute $attributes timing_type} type] || $type ne "setup_rising"
                || [nivora::char::liberty_attribute $attributes related_pin] ne $clock} {
            continue
        }
        set timing
    }]
    if {[llength $timings] != 1} {
        error "crosscheck: $path gives $data of nivora__$flop [llength $timings] setup_rising groups on $clock"
    }
    set table [lindex [nivora::char::liberty_groups [lindex $timings 0 3] rise_constraint] 0]
    if {$table eq ""} {
        error "crosscheck: $path has no rise_constraint for the setup of $data"
    }
    set clock_index [dict get $setup_point clock]
    set data_index [dict get $setup_point data]
    set swing [nivora::char::liberty_slew_share $library $path]
    set clock_slew [liberty_index $table index_1 $clock_index]
    set data_slew [liberty_index $table index_2 $data_index]
    return [dict create clock $clock data $data output [lindex $outputs 0] \
        setup [nivora::char::liberty_entry $table $clock_index $data_index] \
        clock_slew $clock_slew data_slew $data_slew \
        clock_ramp [expr {$clock_slew / $swing}] data_ramp [expr {$data_slew / $swing}]]
}

# Offsets (ns) on multiples of the step, reach steps either side of the figure
proc nivora::crosscheck::sweep_offsets {figure} {
    variable sweep_step
    variable sweep_reach
    set first [expr {int(floor($figure / $sweep_step)) - $sweep_reach}]
    set last [expr {int(ceil($figure / $sweep_step)) + $sweep_reach}]
    set offsets {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend offsets [format %.6g [expr {$k * $sweep_step}]]
    }
    return $offsets
}

# Signal ports keep their own names in lower case, and the supplies go to
# vpwr and vgnd.
proc nivora::crosscheck::flop_nodes {netlist full signals} {
    set nodes {}
    foreach port [nivora::char::netlist_ports $netlist $full] {
        if {$port in $signals} {
            lappend nodes [string tolower $port]
        } elseif {$port in {VPWR VPB}} {
            lappend nodes vpwr
        } elseif {$port in {VGND VNB}} {
            lappend nodes vgnd
        } else {
            error "crosscheck: $full has a port $port this deck does not wire"
        }
    }
    return $nodes
}

# One transient an offset, and one with D a nanosecond earlier than the
# earliest for the reference delay. A first clock pulse sets Q low. The delay
# is measured only where Q ends high, and is 0 otherwise.
proc nivora::crosscheck::sweep_deck {netlist corner_name figure offsets} {
    variable flop
    set corner [nivora::char::corner $corner_name]
    set vdd [dict get $corner vdd]
    set full nivora__$flop
    set load [lindex $nivora::char::loads [dict get $nivora::char::nominal load]]
    set clock [dict get $figure clock]
    set data [dict get $figure data]
    set output [dict get $figure output]

    set nodes [flop_nodes $netlist $full [list $clock $data $output]]
    set clock_node [string tolower $clock]
    set data_node [string tolower $data]
    set output_node [string tolower $output]

    set clock_half [expr {[dict get $figure clock_ramp] / 2.0}]
    set data_half [expr {[dict get $figure data_ramp] / 2.0}]
    set earliest [expr {[tcl::mathfunc::max {*}$offsets] + 1.0}]
    set latest [tcl::mathfunc::min 0.0 {*}$offsets]
    set edge [expr {1.0 + $data_half + $earliest + $clock_half}]
    set stop [expr {$edge + max($clock_half, $data_half - $latest) + 2.0}]
    set middle [format %.6g [expr {$vdd / 2.0}]]
    set clock_wave [list 0 0 0.1 0 0.12 $vdd 0.6 $vdd 0.62 0 \
        [expr {$edge - $clock_half}] 0 [expr {$edge + $clock_half}] $vdd]

    set lines [list "* $full setup sweep at [nivora::char::corner_label $corner_name]: written by char/crosscheck.tcl"]
    lappend lines {*}[nivora::char::model_lines $corner_name]
    lappend lines ".temp [dict get $corner temp]" ".include $netlist" ""
    lappend lines "Xff [join $nodes { }] $full" "Vvpwr vpwr 0 $vdd" "Vvgnd vgnd 0 0" \
        "V$clock_node $clock_node 0 pwl([join [lmap {time level} $clock_wave {format "%.6gn %s" $time $level}] { }])" \
        "V$data_node $data_node 0 pwl(0 0 1n 0)" "C$output_node $output_node 0 [format %.6g $load]p" ""
    lappend lines ".control" "set noaskquit" "option reltol=1e-4" "shell rm -f sweep.txt"
    set runs [list reference $earliest]
    foreach offset $offsets {
        lappend runs $offset $offset
    }
    foreach {name offset} $runs {
        set start [expr {$edge - $offset - $data_half}]
        set wave [list 0 0 [format %.6gn $start] 0 [format %.6gn [expr {$start + 2.0 * $data_half}]] $vdd]
        lappend lines "alter @v$data_node\[pwl\] = \[ [join $wave { }] \]" \
            "tran 5p [format %.6gn $stop] 0 5p" \
            "meas tran q_start find v($output_node) at=[format %.6gn [expr {$edge - $clock_half}]]" \
            "meas tran q_end find v($output_node) at=[format %.6gn [expr {$stop - 0.001}]]" \
            "if q_end > $middle" \
            "meas tran q_delay trig v($clock_node) val=$middle rise=2 targ v($output_node) val=$middle rise=last" \
            "else" "let q_delay = 0" "end" \
            "echo \"start/$name \$&q_start\" >> sweep.txt" \
            "echo \"end/$name \$&q_end\" >> sweep.txt" \
            "echo \"delay/$name \$&q_delay\" >> sweep.txt" \
            "destroy all"
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

proc nivora::crosscheck::sweep_keys {offsets} {
    set keys {}
    foreach name [list reference {*}$offsets] {
        lappend keys start/$name end/$name delay/$name
    }
    return $keys
}

# Each offset passes when Q starts low, ends high and its last midpoint
# crossing comes within the push-out of the reference delay.
proc nivora::crosscheck::sweep_results {values offsets vdd pushout} {
    foreach name [list reference {*}$offsets] {
        foreach part {start end delay} {
            if {![dict exists $values $part/$name] || ![nivora::char::is_number [dict get $values $part/$name]]} {
                error "crosscheck: the sweep has no number for $part/$name"
            }
        }
    }
    set reference [dict get $values delay/reference]
    if {[dict get $values start/reference] > 0.1 * $vdd || [dict get $values end/reference] < 0.9 * $vdd
            || $reference <= 0} {
        error "crosscheck: the sweep's reference run did not take D into Q"
    }
    set limit [expr {$pushout * $reference}]
    set results {}
    foreach offset $offsets {
        set delay [dict get $values delay/$offset]
        lappend results $offset [expr {[dict get $values start/$offset] < 0.1 * $vdd
            && [dict get $values end/$offset] > 0.9 * $vdd && $delay > 0 && $delay <= $limit}]
    }
    return [dict create reference $reference results $results]
}

# The last failing and the first passing offset, from {offset pass ...} in
# any order. Every pass must lie above every fail.
proc nivora::crosscheck::bracket {results} {
    set passing {}
    set failing {}
    foreach {offset pass} $results {
        if {![nivora::char::is_number $offset] || $pass ni {0 1}} {
            error "crosscheck: sweep result \"$offset $pass\" is not an offset and 0 or 1"
        }
        if {$pass} {
            lappend passing $offset
        } else {
            lappend failing $offset
        }
    }
    if {$passing eq {} || $failing eq {}} {
        error "crosscheck: the sweep [expr {$passing eq {} ? "passes nowhere" : "fails nowhere"}], so it brackets no setup"
    }
    set fail [tcl::mathfunc::max {*}$failing]
    set pass [tcl::mathfunc::min {*}$passing]
    if {$fail > $pass} {
        error "crosscheck: the sweep fails at $fail ns above a pass at $pass ns"
    }
    return [dict create fail $fail pass $pass]
}

# The figure may lie up to the tolerance outside the bracket, for the
# bisection's resolution.
proc nivora::crosscheck::setup_verdict {label figure bracket tolerance} {
    foreach value [list $figure $tolerance] {
        if {![nivora::char::is_number $value]} {
            error "crosscheck: \"$value\" is not a number"
        }
    }
    set fail [dict get $bracket fail]
    set pass [dict get $bracket pass]
    set inside [expr {$figure > $fail - $tolerance && $figure <= $pass + $tolerance}]
    set lines [list [format "crosscheck %s setup: Liberty %.1f ps, sweep fails at %.1f ps and passes at %.1f ps (tolerance %.1f ps)" \
        $label [expr {1000.0 * $figure}] [expr {1000.0 * $fail}] [expr {1000.0 * $pass}] [expr {1000.0 * $tolerance}]] \
        "crosscheck $label setup: [expr {$inside ? "PASS" : "FAIL"}]"]
    return [dict create pass $inside lines $lines]
}

proc nivora::crosscheck::setup_run {corner_name} {
    variable flop
    set corner [nivora::char::corner $corner_name]
    set root $nivora::char::root
    set label "$flop $corner_name"

    set figure [setup_figure [file join $root build liberty [nivora::char::liberty_name $corner_name].lib]]
    set netlist [extracted_netlist $flop]

    set folder [file join $root build crosscheck setup $corner_name]
    file delete -force $folder
    file mkdir $folder
    set offsets [sweep_offsets [dict get $figure setup]]
    nivora::char::write_file [file join $folder deck.sp] [sweep_deck $netlist $corner_name $figure $offsets]
    nivora::char::run_ngspice $folder "the setup sweep of $label"
    set values [nivora::char::read_table [file join $folder sweep.txt] [sweep_keys $offsets]]
    set swept [sweep_results $values $offsets [dict get $corner vdd] $nivora::char::pushout]
    set outcome [setup_verdict $label [dict get $figure setup] [bracket [dict get $swept results]] $nivora::char::resolution]
    set lines [list [format "crosscheck %s setup of %s rising at %s slew %g ns, %s slew %g ns: %d offsets of %g ps, reference delay %.1f ps" \
        $label [dict get $figure data] [dict get $figure clock] [dict get $figure clock_slew] \
        [dict get $figure data] [dict get $figure data_slew] [llength $offsets] \
        [expr {1000.0 * $nivora::crosscheck::sweep_step}] [expr {[dict get $swept reference] / 1e-12}]]]
    return [dict create pass [dict get $outcome pass] lines [concat $lines [dict get $outcome lines]]]
}

# SETUP AND HOLD CHECK
# The synchroniser's setup and hold for both D edges at one point of its
# tables are held to direct transients in an ngspice run of their own. The
# figures are bisected on the first stage, so each run is judged at the
# observe net by the characteriser's rule, and Q is read as well at the edge
# that brings the captured value out.
proc nivora::crosscheck::hold_figure {path} {
    variable synchroniser
    variable hold_point
    set roles [dict merge {stages 1} [dict get [nivora::char::recipe $synchroniser] sequential]]
    set stages [dict get $roles stages]
    if {![string is integer -strict $stages] || $stages < 2} {
        error "crosscheck: the setup and hold check needs a cell of several stages, and $synchroniser has \"$stages\""
    }
    foreach role {output clock next_state observe} {
        if {![dict exists $roles $role]} {
            error "crosscheck: the sequential entry of $synchroniser names no $role"
        }
    }
    set clock [dict get $roles clock]
    set data [dict get $roles next_state]

    lassign [liberty_cell $path $synchroniser] library found
    foreach edge {rise fall} {
        if {[catch {nivora::char::liberty_attribute $library input_threshold_pct_$edge} value]} {
            error "crosscheck: $path has no input_threshold_pct_$edge"
        }
        if {![nivora::char::is_number $value] || $value != 50} {
            error "crosscheck: $path sets input_threshold_pct_$edge to \"$value\", and the setup and hold runs take 50%"
        }
    }
    set pins [nivora::char::liberty_groups [lindex $found 3] pin $data]
    if {[llength $pins] != 1} {
        error "crosscheck: $path gives nivora__$synchroniser no pin $data"
    }

    # TABLES
    set clock_index [dict get $hold_point clock]
    set data_index [dict get $hold_point data]
    set result [dict create clock $clock data $data output [dict get $roles output] \
        observe [dict get $roles observe] stages $stages]
    set clock_slews {}
    set data_slews {}
    foreach {kind prefix} {hold {} setup setup/} {
        set timings [lmap timing [nivora::char::liberty_groups [lindex $pins 0 3] timing] {
            set attributes [lindex $timing 3]
            if {[catch {nivora::char::liberty_attribute $attributes timing_type} type] || $type ne "${kind}_rising"
                    || [catch {nivora::char::liberty_attribute $attributes related_pin} related] || $related ne $clock} {
                continue
            }
            set timing
        }]
        if {[llength $timings] != 1} {
            error "crosscheck: $path gives $data of nivora__$synchroniser [llength $timings] ${kind}_rising groups on $clock"
        }
        foreach edge {rise fall} {
            set tables [nivora::char::liberty_groups [lindex $timings 0 3] ${edge}_constraint]
            if {[llength $tables] != 1} {
                error "crosscheck: $path has [llength $tables] ${edge}_constraint tables for the $kind of $data of nivora__$synchroniser"
            }
            set table [lindex $tables 0]
            if {[catch {list [liberty_index $table index_1 $clock_index] [liberty_index $table index_2 $data_index] \
                    [nivora::char::liberty_entry $table $clock_index $data_index]} read]} {
                regsub {^[a-z:]+: } $read {} read
                error "crosscheck: $path, $kind of $data of nivora__$synchroniser: $read"
            }
            lassign $read clock_slew data_slew value
            lappend clock_slews $clock_slew
            lappend data_slews $data_slew
            dict set result $prefix$edge $value
        }
    }
    if {[llength [lsort -unique -real $clock_slews]] != 1 || [llength [lsort -unique -real $data_slews]] != 1} {
        error "crosscheck: the setup and hold tables of nivora__$synchroniser in $path have different indices"
    }
    set swing [nivora::char::liberty_slew_share $library $path]
    dict set result clock_slew [lindex $clock_slews 0]
    dict set result data_slew [lindex $data_slews 0]
    dict set result clock_ramp [expr {[lindex $clock_slews 0] / $swing}]
    dict set result data_ramp [expr {[lindex $data_slews 0] / $swing}]
    return $result
}

# A hold figure or run is named by D's edge (rise/at), and a setup one by
# setup/ and the edge (setup/rise/at).
proc nivora::crosscheck::hold_constraints {} {
    return {rise fall setup/rise setup/fall}
}

# Kind, edge and run of a name
proc nivora::crosscheck::name_parts {name} {
    set parts [split $name /]
    if {[lindex $parts 0] ne "setup"} {
        set parts [linsert $parts 0 hold]
    }
    return $parts
}

# Levels of the observe net before and after the measured edge. D's edge
# goes from the old value to the new one. A hold run keeps the old value and
# a setup run takes the new one.
proc nivora::crosscheck::constraint_levels {name vdd} {
    lassign [name_parts $name] kind edge
    set old [expr {$edge eq "rise" ? 0 : $vdd}]
    set new [expr {$edge eq "rise" ? $vdd : 0}]
    return [expr {$kind eq "hold" ? [list $new $old] : [list $old $new]}]
}

# Names and D offsets (ns) of the runs, after CLK for hold and before it for
# setup. The run at the figure takes it plus the bisection's resolution,
# because there the first stage's delay lies within a picosecond of its
# limit, less than the reference delays of this deck and of the
# characteriser's can differ (0.4 ps at tt on an earlier layout).
proc nivora::crosscheck::hold_runs {figure} {
    variable hold_inside
    variable hold_late
    set runs {}
    foreach name [hold_constraints] {
        set value [dict get $figure $name]
        lappend runs $name/reference [expr {$value + $hold_late}] $name/at [expr {$value + $nivora::char::resolution}] \
            $name/inside [expr {$value - $hold_inside}]
    }
    return $runs
}

proc nivora::crosscheck::hold_keys {} {
    set keys {}
    foreach name [hold_constraints] {
        foreach run {reference at inside} {
            foreach part {start end delay before after} {
                lappend keys $name/$run/$part
            }
        }
    }
    return $keys
}

proc nivora::crosscheck::hold_load {} {
    return [lindex $nivora::char::loads [dict get $nivora::char::nominal load]]
}

# Times (ns) shared by every run. A first pulse sets the first stage, D
# changes no earlier than 0.05 ns after that pulse has settled, and the
# measured edge follows. Every later stage takes the first stage's value one
# edge after the stage before it, so Q moves at the last edge. Edges other
# than the measured one have a slew of 0.01 ns.
proc nivora::crosscheck::hold_timing {figure runs vdd} {
    variable hold_lead
    set fast [nivora::char::ramp 0.01]
    set settle [nivora::char::flop_window 0.01 [hold_load]]
    set clock_half [expr {[dict get $figure clock_ramp] / 2.0}]
    set data_half [expr {[dict get $figure data_ramp] / 2.0}]
    set after {}
    set before {}
    foreach {name offset} $runs {
        if {[lindex [name_parts $name] 0] eq "setup"} {
            lappend before $offset
        } else {
            lappend after $offset
        }
    }

    set first 0.1
    set first_fall [expr {$first + $fast + $settle}]
    set change [expr {$first_fall + $fast + 0.05}]
    set settled [expr {$change + $fast}]
    set edge [expr {max($settled + $hold_lead + $clock_half,
        $settled + 0.05 + $data_half - [tcl::mathfunc::min {*}$after],
        $settled + 0.05 + $data_half + [tcl::mathfunc::max {*}$before])}]
    set fall [expr {max($edge + $clock_half, $edge + [tcl::mathfunc::max {*}$after] + $data_half,
        $edge - [tcl::mathfunc::min {*}$before] + $data_half) + $settle}]

    set wave [list 0 0 $first 0 [expr {$first + $fast}] $vdd $first_fall $vdd [expr {$first_fall + $fast}] 0 \
        [expr {$edge - $clock_half}] 0 [expr {$edge + $clock_half}] $vdd]
    set time $fall
    for {set k 1} {$k < [dict get $figure stages]} {incr k} {
        set next [expr {$time + $fast + $settle}]
        lappend wave $time $vdd [expr {$time + $fast}] 0 $next 0 [expr {$next + $fast}] $vdd
        set time [expr {$next + $fast + $settle}]
    }
    return [dict create edge $edge start [expr {$edge - $clock_half}] end [expr {$fall - 0.001}] \
        last $next stop $time change $change clock $wave]
}

# A hold run's D starts at the new value, takes the old one and returns at
# the offset after CLK. A setup run's D starts at the old value and takes
# the new one at the offset before CLK.
proc nivora::crosscheck::hold_data_wave {timing figure name offset vdd} {
    lassign [name_parts $name] kind edge
    set old [expr {$edge eq "rise" ? 0 : $vdd}]
    set new [expr {$edge eq "rise" ? $vdd : 0}]
    set fast [nivora::char::ramp 0.01]
    set data_half [expr {[dict get $figure data_ramp] / 2.0}]
    if {$kind eq "setup"} {
        set moved [expr {[dict get $timing edge] - $offset}]
        return [list 0 $old [expr {$moved - $data_half}] $old [expr {$moved + $data_half}] $new]
    }
    set change [dict get $timing change]
    set moved [expr {[dict get $timing edge] + $offset}]
    return [list 0 $new $change $new [expr {$change + $fast}] $old \
        [expr {$moved - $data_half}] $old [expr {$moved + $data_half}] $new]
}

# The runs take the bisection's largest time step and Gear integration.
# Against 5 ps steps the bisected figures of the kit's dfxtp_1 moved by up
# to 1.5 ps, a large share of the 10 ps between the two runs.
proc nivora::crosscheck::hold_deck {netlist corner_name figure} {
    variable synchroniser
    set corner [nivora::char::corner $corner_name]
    set vdd [dict get $corner vdd]
    set full nivora__$synchroniser
    set clock [string tolower [dict get $figure clock]]
    set data [string tolower [dict get $figure data]]
    set output [string tolower [dict get $figure output]]
    set observe xff.[string tolower [dict get $figure observe]]
    set nodes [flop_nodes $netlist $full [list [dict get $figure clock] [dict get $figure data] [dict get $figure output]]]
    set runs [hold_runs $figure]
    set timing [hold_timing $figure $runs $vdd]
    set middle [nivora::char::format_number [expr {$vdd / 2.0}]]
    set step [nivora::char::seconds $nivora::char::trial_step]
    set clock_points [join [nivora::char::nanoseconds [dict get $timing clock]] { }]

    set lines [list "* $full setup and hold runs at [nivora::char::corner_label $corner_name]: written by char/crosscheck.tcl"]
    lappend lines {*}[nivora::char::model_lines $corner_name]
    lappend lines ".temp [dict get $corner temp]" ".include $netlist" ""
    lappend lines "Xff [join $nodes { }] $full" "Vvpwr vpwr 0 $vdd" "Vvgnd vgnd 0 0" \
        "V$clock $clock 0 pwl($clock_points)" "V$data $data 0 pwl(0 0 1n 0)" \
        "C$output $output 0 [nivora::char::format_number [hold_load]]p" ""
    lappend lines ".control" "set noaskquit" "option reltol=1e-4 method=gear" "shell rm -f hold.txt"
    foreach {name offset} $runs {
        set captured [lindex [constraint_levels $name $vdd] 1]
        set wave [hold_data_wave $timing $figure $name $offset $vdd]
        lappend lines "alter @v$data\[pwl\] = [nivora::char::pwl [nivora::char::nanoseconds $wave]]" \
            "tran $step [nivora::char::seconds [dict get $timing stop]] 0 $step" \
            "meas tran h_start find v($observe) at=[nivora::char::seconds [dict get $timing start]]" \
            "meas tran h_end find v($observe) at=[nivora::char::seconds [dict get $timing end]]" \
            "meas tran h_before find v($output) at=[nivora::char::seconds [dict get $timing last]]" \
            "meas tran h_after find v($output) at=[nivora::char::seconds [expr {[dict get $timing stop] - 0.001}]]" \
            "if h_end [expr {$captured == 0 ? "<" : ">"}] $middle" \
            "meas tran h_delay trig v($clock) val=$middle td=[nivora::char::seconds [dict get $timing start]] rise=1 targ v($observe) val=$middle [expr {$captured == 0 ? "fall" : "rise"}]=last" \
            "else" "let h_delay = 0" "end"
        foreach part {start end delay before after} {
            lappend lines "echo \"$name/$part \$&h_$part\" >> hold.txt"
        }
        lappend lines "destroy all"
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# A run has kept the captured value in the first stage when the observe net
# lies within 10% of the supply of its earlier level as the clock ramp
# starts and of the captured level before the clock falls, for setup runs
# as well. It works when its last 50% crossing also comes within the
# push-out of the reference delay. Q must move between the same two levels
# at the last edge.
proc nivora::crosscheck::hold_results {values vdd pushout} {
    foreach key [hold_keys] {
        if {![dict exists $values $key] || ![nivora::char::is_number [dict get $values $key]]} {
            error "crosscheck: the setup and hold runs have no number for $key"
        }
    }
    set near [expr {0.1 * $vdd}]
    set results [dict create]
    foreach name [hold_constraints] {
        lassign [name_parts $name] kind edge
        lassign [constraint_levels $name $vdd] prior captured
        set outcome [dict create]
        foreach run {reference at inside} {
            lassign [lmap part {start end delay before after} {dict get $values $name/$run/$part}] \
                start end delay before after
            dict set outcome $run delay $delay
            dict set outcome $run kept [expr {abs($start - $prior) < $near && abs($end - $captured) < $near && $delay > 0}]
            dict set outcome $run q [expr {abs($before - $prior) < $near && abs($after - $captured) < $near}]
        }
        if {![dict get $outcome reference kept] || ![dict get $outcome reference q]} {
            error "crosscheck: the $kind reference run of D [expr {$edge eq "rise" ? "rising" : "falling"}] did not [expr {
                $kind eq "hold" ? "keep the old value in" : "take the new value into"}] the first stage and Q"
        }
        set limit [expr {$pushout * [dict get $outcome reference delay]}]
        dict set outcome limit $limit
        foreach run {at inside} {
            dict set outcome $run works [expr {[dict get $outcome $run kept] && [dict get $outcome $run delay] <= $limit}]
        }
        dict set results $name $outcome
    }
    return $results
}

# Each figure must work at its Liberty value, with Q, and must be disturbed
# at the run inside it.
proc nivora::crosscheck::hold_verdict {label figure results} {
    variable hold_inside
    set data [dict get $figure data]
    set observe [dict get $figure observe]
    set output [dict get $figure output]
    set lines {}
    set pass 1
    foreach name [hold_constraints] {
        lassign [name_parts $name] kind edge
        set sense [expr {$edge eq "rise" ? "rising" : "falling"}]
        set level [expr {($edge eq "rise") == ($kind eq "setup")}]
        lassign [expr {$kind eq "hold" ? {keeps keep} : {takes take}}] verb plain
        set value [dict get $figure $name]
        set outcome [dict get $results $name]
        lappend lines [format "crosscheck %s %s of %s %s (%s_constraint): Liberty %.1f ps, reference delay %.1f ps, limit %.1f ps" \
            $label $kind $data $sense $edge [expr {1000.0 * $value}] [expr {[dict get $outcome reference delay] / 1e-12}] \
            [expr {[dict get $outcome limit] / 1e-12}]]
        foreach run {at inside} offset [list [expr {$value + $nivora::char::resolution}] [expr {$value - $hold_inside}]] {
            set delay [expr {[dict get $outcome $run delay] / 1e-12}]
            if {[dict get $outcome $run works]} {
                set text [format "%s %s %d in %.1f ps" $observe $verb $level $delay]
            } elseif {[dict get $outcome $run kept]} {
                set text [format "%s %s %d in %.1f ps, past the limit" $observe $verb $level $delay]
            } else {
                set text [format "%s does not %s %d" $observe $plain $level]
            }
            if {$run eq "at"} {
                append text [format ", %s %s %d after edge %d, %s" $output \
                    [expr {[dict get $outcome at q] ? "shows" : "does not show"}] $level [dict get $figure stages] \
                    [expr {[dict get $outcome at works] && [dict get $outcome at q] ? "works" : "fails"}]]
            } else {
                append text [expr {[dict get $outcome inside works] ? ", undisturbed" : ", disturbed"}]
            }
            lappend lines [format "crosscheck %s %s of %s %s at %.1f ps: %s" $label $kind $data $sense [expr {1000.0 * $offset}] $text]
        }
        set good [expr {[dict get $outcome at works] && [dict get $outcome at q] && ![dict get $outcome inside works]}]
        if {!$good} {
            set pass 0
        }
        lappend lines "crosscheck $label $kind of $data $sense: [expr {$good ? "PASS" : "FAIL"}]"
    }
    lappend lines "crosscheck $label setup and hold: [expr {$pass ? "PASS" : "FAIL"}]"
    return [dict create pass $pass lines $lines]
}

proc nivora::crosscheck::hold_run {corner_name} {
    variable synchroniser
    set corner [nivora::char::corner $corner_name]
    set root $nivora::char::root
    set label "$synchroniser $corner_name"

    set path [file join $root build liberty [nivora::char::liberty_name $corner_name].lib]
    set figure [hold_figure $path]
    set netlist [extracted_netlist $synchroniser]

    set folder [file join $root build crosscheck hold $corner_name]
    file delete -force $folder
    file mkdir $folder
    nivora::char::write_file [file join $folder deck.sp] [hold_deck $netlist $corner_name $figure]
    set seconds [nivora::char::run_ngspice $folder "the setup and hold runs of $label"]
    set values [nivora::char::read_table [file join $folder hold.txt] [hold_keys]]
    set results [hold_results $values [dict get $corner vdd] $nivora::char::pushout]
    set outcome [hold_verdict $label $figure $results]
    set lines [list [format "crosscheck %s setup and hold of %s at %s slew %g ns, %s slew %g ns, from %s: %d transients, %.1f s" \
        $label [dict get $figure data] [dict get $figure clock] [dict get $figure clock_slew] \
        [dict get $figure data] [dict get $figure data_slew] $path [dict size [hold_runs $figure]] $seconds]]
    return [dict create pass [dict get $outcome pass] lines [concat $lines [dict get $outcome lines]]]
}

# COMMAND LINE
# Every check runs even when one before it fails, so each prints its verdict.
proc nivora::crosscheck::main {arguments} {
    variable cell
    variable flop
    variable synchroniser
    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh char/crosscheck.tcl ?CORNER?"
        return 1
    }
    set corner_name [expr {[llength $arguments] ? [lindex $arguments 0] : "tt"}]
    set status 0
    foreach check {run setup_run hold_run} \
            label [list "$cell $corner_name" "$flop $corner_name setup" "$synchroniser $corner_name setup and hold"] {
        if {[catch {$check $corner_name} outcome]} {
            puts stderr $outcome
            puts "crosscheck $label: FAIL"
            set status 1
            continue
        }
        puts [join [dict get $outcome lines] \n]
        if {![dict get $outcome pass]} {
            set status 1
        }
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [nivora::crosscheck::main $argv]
}
