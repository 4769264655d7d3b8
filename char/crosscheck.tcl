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

# The share of the swing between the slew thresholds, equal for both edges
proc nivora::crosscheck::slew_share {library path} {
    set swing {}
    foreach edge {rise fall} {
        set lower [nivora::char::liberty_attribute $library slew_lower_threshold_pct_$edge]
        set upper [nivora::char::liberty_attribute $library slew_upper_threshold_pct_$edge]
        if {![nivora::char::is_number $lower] || ![nivora::char::is_number $upper] || $upper <= $lower} {
            error "crosscheck: $path has slew thresholds \"$lower\" and \"$upper\" for $edge"
        }
        lappend swing [expr {($upper - $lower) / 100.0}]
    }
    if {[lindex $swing 0] != [lindex $swing 1]} {
        error "crosscheck: $path sets the rise and fall slew thresholds apart"
    }
    return [lindex $swing 0]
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
    set library [lindex [nivora::char::liberty_groups [nivora::char::liberty_parse [nivora::char::read_file $path]] library] 0 3]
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
    set swing [slew_share $library $path]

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
    set swing [slew_share $library $path]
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

    set nodes {}
    foreach port [nivora::char::netlist_ports $netlist $full] {
        if {$port in [list $clock $data $output]} {
            lappend nodes [string tolower $port]
        } elseif {$port in {VPWR VPB}} {
            lappend nodes vpwr
        } elseif {$port in {VGND VNB}} {
            lappend nodes vgnd
        } else {
            error "crosscheck: $full has a port $port this deck does not wire"
        }
    }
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

# COMMAND LINE
# Both checks run even when the first fails, so each prints its verdict.
proc nivora::crosscheck::main {arguments} {
    variable cell
    variable flop
    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh char/crosscheck.tcl ?CORNER?"
        return 1
    }
    set corner_name [expr {[llength $arguments] ? [lindex $arguments 0] : "tt"}]
    set status 0
    foreach check {run setup_run} label [list "$cell $corner_name" "$flop $corner_name setup"] {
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
