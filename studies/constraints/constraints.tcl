source [file join [file dirname [file dirname [file normalize [info script]]]] session.tcl]

namespace eval nivora::constraints {
    variable cells {dfxtp_1 sync2_1}
    # The case of the fault found on the tables of three slew points: D
    # falling at the hold of dfxtp_1 at CLK slew 0.3 ns and D slew 0.01 ns
    variable fixed {{cell dfxtp_1 table hold_fall clock 0.3 data 0.01}}
    variable late 1.5          ;# ns, D before the edge in a reference run
    variable lead 1.0          ;# ns, D settled before the measured clock ramp starts
    variable first 0.1         ;# ns, the first preparing clock edge
    variable near 0.1          ;# share of the supply within which a node is at a rail
    variable chunk 60          ;# cases a deck
    variable tables {
        setup_rise {pin D type setup_rising group rise_constraint}
        setup_fall {pin D type setup_rising group fall_constraint}
        hold_rise {pin D type hold_rising group rise_constraint}
        hold_fall {pin D type hold_rising group fall_constraint}
        pulse_high {pin CLK type min_pulse_width group rise_constraint}
        pulse_low {pin CLK type min_pulse_width group fall_constraint}
    }
}

# LIBERTY
# Each table comes back as a dict of its CLK index, its D index (none for a
# pulse width) and its values in ns, rows along CLK. The axes are taken from
# the table's template, so a file whose template puts D first is read the
# same way.
proc nivora::constraints::numbers {text what} {
    set values {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![nivora::char::is_number $word]} {
            error "nivora::constraints: $what holds \"$word\", not a number"
        }
        lappend values [expr {double($word)}]
    }
    return $values
}

proc nivora::constraints::complex_values {body name} {
    foreach item $body {
        if {[lindex $item 0] eq "complex" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    return {}
}

proc nivora::constraints::template {library name} {
    set found {}
    foreach item $library {
        if {[lindex $item 0] eq "group" && [lindex $item 1] eq "lu_table_template" && [lindex $item 2 0] eq $name} {
            lappend found [lindex $item 3]
        }
    }
    if {[llength $found] != 1} {
        error "nivora::constraints: the Liberty file has [llength $found] templates named \"$name\""
    }
    return [lindex $found 0]
}

proc nivora::constraints::read_table {library table what} {
    set body [lindex $table 3]
    set template [template $library [lindex $table 2 0]]
    set variables {}
    set indices {}
    foreach k {1 2} {
        if {[catch {nivora::char::liberty_attribute $template variable_$k} variable]} {
            break
        }
        lappend variables $variable
        set index [complex_values $body index_$k]
        if {$index eq {}} {
            set index [complex_values $template index_$k]
        }
        if {[llength $index] != 1} {
            error "nivora::constraints: $what has no index_$k"
        }
        set index [numbers [lindex $index 0] "index_$k of $what"]
        if {[llength $index] < 2} {
            error "nivora::constraints: index_$k of $what has [llength $index] point, and a table between points needs two"
        }
        foreach a [lrange $index 0 end-1] b [lrange $index 1 end] {
            if {$b <= $a} {
                error "nivora::constraints: index_$k of $what does not increase ($a then $b)"
            }
        }
        lappend indices $index
    }
    set rows [lmap row [complex_values $body values] {numbers $row "values of $what"}]
    set expected [lmap index $indices {llength $index}]
    if {[llength $expected] == 1} {
        set rows [lindex $rows 0]
        if {[llength $rows] != [lindex $expected 0]} {
            error "nivora::constraints: $what has [llength $rows] values for [lindex $expected 0] index points"
        }
    } elseif {[llength $rows] != [lindex $expected 0]
            || [llength [lsort -unique [lmap row $rows {llength $row}]]] != 1
            || [llength [lindex $rows 0]] != [lindex $expected 1]} {
        error "nivora::constraints: $what has values that are not [lindex $expected 0] rows of [lindex $expected 1]"
    }

    switch -- $variables {
        related_pin_transition {
            return [dict create clock [lindex $indices 0] data {} values $rows]
        }
        {related_pin_transition constrained_pin_transition} {
            return [dict create clock [lindex $indices 0] data [lindex $indices 1] values $rows]
        }
        {constrained_pin_transition related_pin_transition} {
            set columns {}
            for {set j 0} {$j < [llength [lindex $indices 1]]} {incr j} {
                lappend columns [lmap row $rows {lindex $row $j}]
            }
            return [dict create clock [lindex $indices 1] data [lindex $indices 0] values $columns]
        }
    }
    error "nivora::constraints: $what has a template on \"[join $variables {, }]\", not on the slews of CLK and D"
}

# The supply, temperature and slew share of the file, and the six tables
# of each cell
proc nivora::constraints::read_liberty {path cells} {
    variable tables
    if {![file exists $path]} {
        error "nivora::constraints: no Liberty file $path: run make sim"
    }
    if {[catch {nivora::char::liberty_parse [nivora::char::read_file $path]} parsed]} {
        regsub {^[a-z:]+: } $parsed {} parsed
        error "nivora::constraints: $path can't be read: $parsed"
    }
    set libraries [nivora::char::liberty_groups $parsed library]
    if {[llength $libraries] != 1} {
        error "nivora::constraints: $path holds [llength $libraries] library groups"
    }
    set library [lindex $libraries 0 3]
    set result [dict create]
    foreach name {nom_voltage nom_temperature} key {vdd temp} {
        if {[catch {nivora::char::liberty_attribute $library $name} value] || ![nivora::char::is_number $value]} {
            error "nivora::constraints: $path has no number for $name"
        }
        dict set result $key $value
    }
    foreach edge {rise fall} {
        foreach name {input_threshold_pct output_threshold_pct} {
            if {[catch {nivora::char::liberty_attribute $library ${name}_$edge} value] || $value != 50} {
                error "nivora::constraints: $path sets ${name}_$edge to \"$value\", and the bench takes offsets between 50% points"
            }
        }
    }
    if {[catch {nivora::char::liberty_slew_share $library $path} swing]} {
        regsub {^[a-z:]+: } $swing {} swing
        error "nivora::constraints: $swing"
    }
    dict set result swing $swing

    foreach cell $cells {
        set found [nivora::char::liberty_groups $library cell nivora__$cell]
        if {[llength $found] != 1} {
            error "nivora::constraints: $path holds [llength $found] cells nivora__$cell"
        }
        set body [lindex $found 0 3]
        dict for {name spec} $tables {
            set what "the [dict get $spec type] [dict get $spec group] of [dict get $spec pin] of nivora__$cell in $path"
            set pins [nivora::char::liberty_groups $body pin [dict get $spec pin]]
            if {[llength $pins] != 1} {
                error "nivora::constraints: $path gives nivora__$cell [llength $pins] pins [dict get $spec pin]"
            }
            set groups {}
            foreach timing [nivora::char::liberty_groups [lindex $pins 0 3] timing] {
                set attributes [lindex $timing 3]
                if {[catch {nivora::char::liberty_attribute $attributes timing_type} type] || $type ne [dict get $spec type]
                        || [catch {nivora::char::liberty_attribute $attributes related_pin} related] || $related ne "CLK"} {
                    continue
                }
                lappend groups {*}[nivora::char::liberty_groups $attributes [dict get $spec group]]
            }
            if {[llength $groups] != 1} {
                error "nivora::constraints: $path has [llength $groups] tables for $what"
            }
            dict set result cells $cell $name [read_table $library [lindex $groups 0] $what]
        }
    }
    return $result
}

# INTERPOLATION
# The segment of an axis that holds x, and x's share of the way along it.
# Values past the ends are refused: OpenSTA would extrapolate there, and
# no case of the bench lies outside a table.
proc nivora::constraints::segment {axis x} {
    if {$x < [lindex $axis 0] - 1e-12 || $x > [lindex $axis end] + 1e-12} {
        error "nivora::constraints: $x lies outside the index [lindex $axis 0] to [lindex $axis end]"
    }
    set last [expr {[llength $axis] - 2}]
    for {set i 0} {$i < $last} {incr i} {
        if {$x <= [lindex $axis $i+1]} {
            break
        }
    }
    set low [lindex $axis $i]
    set high [lindex $axis $i+1]
    return [list $i [expr {min(1.0, max(0.0, ($x - $low) / ($high - $low)))}]]
}

# Linear along each axis, as OpenSTA's table lookup
proc nivora::constraints::interpolate {table clock {data {}}} {
    lassign [segment [dict get $table clock] $clock] i u
    set values [dict get $table values]
    if {[dict get $table data] eq {}} {
        if {$data ne {}} {
            error "nivora::constraints: a table of one index takes no D slew"
        }
        return [expr {(1.0 - $u) * [lindex $values $i] + $u * [lindex $values $i+1]}]
    }
    if {$data eq {}} {
        error "nivora::constraints: a table of two indices needs a D slew"
    }
    lassign [segment [dict get $table data] $data] j v
    return [expr {(1.0 - $u) * (1.0 - $v) * [lindex $values $i $j] + $u * (1.0 - $v) * [lindex $values $i+1 $j]
        + (1.0 - $u) * $v * [lindex $values $i $j+1] + $u * $v * [lindex $values $i+1 $j+1]}]
}

proc nivora::constraints::midpoints {axis} {
    return [lmap a [lrange $axis 0 end-1] b [lrange $axis 1 end] {expr {($a + $b) / 2.0}}]
}

# CASES
# Every point midway between neighbours of each table: along CLK at each D
# index point, along D at each CLK index point, and the centre of each
# square; a pulse width at each midpoint of its CLK index. Each case names
# the stage that it judges and the edge that this stage's output makes.
proc nivora::constraints::table_points {table} {
    set clock [dict get $table clock]
    set data [dict get $table data]
    if {$data eq {}} {
        return [lmap c [midpoints $clock] {list $c {}}]
    }
    set points {}
    foreach c [midpoints $clock] {
        foreach d $data {
            lappend points [list $c $d]
        }
    }
    foreach c $clock {
        foreach d [midpoints $data] {
            lappend points [list $c $d]
        }
    }
    foreach c [midpoints $clock] {
        foreach d [midpoints $data] {
            lappend points [list $c $d]
        }
    }
    return $points
}

# Setup of D rising and hold of D falling make the output rise. A pulse
# width is judged capturing a rise and a fall, at the first stage and, in a
# cell of several stages, at the last.
proc nivora::constraints::case_runs {cell name clock data value stages} {
    set runs {}
    if {[string match pulse_* $name]} {
        foreach stage [expr {$stages > 1 ? {first last} : {first}}] {
            foreach capture {rise fall} {
                lappend runs [dict create cell $cell table $name clock $clock data {} value $value \
                    stage $stage capture $capture]
            }
        }
        return $runs
    }
    lassign [split $name _] kind edge
    set capture [expr {($kind eq "setup") == ($edge eq "rise") ? "rise" : "fall"}]
    return [list [dict create cell $cell table $name clock $clock data $data value $value stage first capture $capture]]
}

proc nivora::constraints::cases {liberty stages} {
    variable fixed
    set cases {}
    foreach entry $fixed {
        dict with entry {}
        set value [interpolate [dict get $liberty cells $cell $table] $clock $data]
        lappend cases {*}[case_runs $cell $table $clock $data $value [dict get $stages $cell]]
    }
    dict for {cell tables} [dict get $liberty cells] {
        dict for {name table} $tables {
            foreach point [table_points $table] {
                lassign $point clock data
                lappend cases {*}[case_runs $cell $name $clock $data [interpolate $table $clock $data] \
                    [dict get $stages $cell]]
            }
        }
    }
    return $cases
}

proc nivora::constraints::case_label {case} {
    set label "[dict get $case cell] [dict get $case table] CLK [format %g [dict get $case clock]] ns"
    if {[dict get $case data] ne {}} {
        append label " D [format %g [dict get $case data]] ns"
    }
    if {[string match pulse_* [dict get $case table]]} {
        append label " [dict get $case stage] stage, output [dict get $case capture]s"
    }
    return $label
}

# WAVEFORMS
# Times in ns. Edges that are not measured take slew 0.01 ns, and each
# preparing pulse is high and low for the settling window, which lets a
# later stage of sync2_1 charge its master from the stage before.
proc nivora::constraints::settle {} {
    set load [lindex $nivora::char::loads [dict get $nivora::char::nominal load]]
    return [nivora::char::flop_window 0.01 $load]
}

# A measured clock: 50% rising at edge; a high pulse falls x later, and a
# low pulse falls x before it. Shorter than the full ramp, a pulse is a
# triangle whose 50% points still lie x apart.
proc nivora::constraints::measured_clock {kind edge x ramp vdd} {
    set half [expr {$ramp / 2.0}]
    switch -- $kind {
        rise {
            return [list [expr {$edge - $half}] 0 [expr {$edge + $half}] $vdd]
        }
        high {
            if {$x <= $ramp} {
                return [list [expr {$edge - $half}] 0 [expr {$edge + $x / 2.0}] [expr {$vdd * (0.5 + $x / (2.0 * $ramp))}] \
                    [expr {$edge + $x + $half}] 0]
            }
            return [list [expr {$edge - $half}] 0 [expr {$edge + $half}] $vdd [expr {$edge + $x - $half}] $vdd \
                [expr {$edge + $x + $half}] 0]
        }
        low {
            if {$x <= $ramp} {
                return [list [expr {$edge - $x - $half}] $vdd [expr {$edge - $x / 2.0}] [expr {$vdd * (0.5 - $x / (2.0 * $ramp))}] \
                    [expr {$edge + $half}] $vdd]
            }
            return [list [expr {$edge - $x - $half}] $vdd [expr {$edge - $x + $half}] 0 [expr {$edge - $half}] 0 \
                [expr {$edge + $half}] $vdd]
        }
    }
    error "nivora::constraints: no measured clock \"$kind\""
}

# Preparing pulses from time on, the last left high when stay_high is set;
# returns the points and the time at which the last pulse has settled
proc nivora::constraints::pulses {time count stay_high vdd} {
    set fast [nivora::char::ramp 0.01]
    set settle [settle]
    set points {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend points $time 0 [expr {$time + $fast}] $vdd
        if {$stay_high && $k == $count} {
            return [list $points [expr {$time + $fast + $settle}]]
        }
        set fall [expr {$time + $fast + $settle}]
        lappend points $fall $vdd [expr {$fall + $fast}] 0
        set time [expr {$fall + $fast + $settle}]
    }
    return [list $points $time]
}

# One run: the clock and D waves, the node judged, its level before and
# after, the times between which it is judged, and the measured edge. A
# case's offset x is D before CLK for setup, D after CLK for hold, and the
# width between 50% points for a pulse. A reference run is a setup of late
# at the first stage, and a long high pulse at the last.
proc nivora::constraints::run_waves {case vdd swing} {
    variable late
    variable lead
    variable first
    set fast [nivora::char::ramp 0.01]
    set settle [settle]
    set clock_ramp [expr {[dict get $case clock] / $swing}]
    set half [expr {$clock_ramp / 2.0}]
    set x [dict get $case value]
    set table [dict get $case table]
    set rises [expr {[dict get $case capture] eq "rise"}]
    set old [expr {$rises ? 0.0 : $vdd}]
    set new [expr {$vdd - $old}]
    set watched [expr {[dict get $case stage] eq "last" || [dict get $case stages] == 1 ? "q" : "xdut.[dict get $case observe]"}]
    if {$table eq "reference"} {
        set table [expr {[dict get $case stage] eq "last" ? "pulse_high" : "setup"}]
        set x [expr {[dict get $case stage] eq "last" ? $settle + $clock_ramp : $late}]
    }

    if {[string match pulse_* $table]} {
        set low [expr {$table eq "pulse_low"}]
        set count [expr {[dict get $case stage] eq "last" ? 3 : 1}]
        # A last stage takes two pulses with D old, so that both stages
        # hold it, and a third after D changed, so that the first holds
        # the new value
        if {$count == 3} {
            lassign [pulses $first 2 0 $vdd] clock changed
            lassign [pulses [expr {$changed + $fast + $lead}] 1 $low $vdd] more ready
            lappend clock {*}$more
        } else {
            lassign [pulses $first 1 $low $vdd] clock ready
            set changed [expr {$low ? $ready + 0.05 : $ready - $settle + 0.05}]
        }
        set data [list 0 $old $changed $old [expr {$changed + $fast}] $new]
        set start [expr {max($ready, $changed + $fast + $lead)}]
        if {$low} {
            set edge [expr {$start + $x + $half}]
            set end [expr {$edge + $half + $settle}]
        } else {
            set edge [expr {$start + $half}]
            set end [expr {$edge + $x + $half + $settle}]
        }
        lappend clock {*}[measured_clock [expr {$low ? "low" : "high"}] $edge $x $clock_ramp $vdd]
        return [dict create clock [linsert $clock 0 0 0] data $data watched $watched prior $old captured $new \
            edge $edge start $start end $end]
    }

    # Setup and hold: the first pulse sets the stage to its level before
    # the measured edge. In a setup run D then moves to the captured level
    # x before CLK. In a hold run D takes the captured level before the
    # edge and returns x after it, so D's edge under test leaves the
    # captured level.
    set data_ramp [expr {[dict get $case data] / $swing}]
    set data_half [expr {$data_ramp / 2.0}]
    set captured $new
    set prior $old
    lassign [pulses $first 1 0 $vdd] clock ready
    set changed [expr {$ready - $settle + 0.05}]
    if {[string match setup* $table]} {
        set edge [expr {max($ready + $half, $changed + $x + $data_half)}]
        set moved [expr {$edge - $x}]
        set data [list 0 $prior [expr {$moved - $data_half}] $prior [expr {$moved + $data_half}] $captured]
    } else {
        set edge [expr {max($ready + $half, $changed + $fast + $lead + $half, $changed + $fast + 0.05 + $data_half - $x)}]
        set moved [expr {$edge + $x}]
        set data [list 0 $prior $changed $prior [expr {$changed + $fast}] $captured \
            [expr {$moved - $data_half}] $captured [expr {$moved + $data_half}] $prior]
    }
    lappend clock {*}[measured_clock rise $edge $x $clock_ramp $vdd]
    set end [expr {max($edge + $half, $moved + $data_half) + $settle}]
    return [dict create clock [linsert $clock 0 0 0] data $data watched $watched prior $prior captured $captured \
        edge $edge start [expr {$edge - $half}] end $end]
}

# A wave's times must rise, or ngspice would take another wave than meant
proc nivora::constraints::wave_text {points} {
    set previous -1
    foreach {time level} $points {
        if {$time <= $previous} {
            error "nivora::constraints: a wave's times do not rise: [format %.6g $previous] then [format %.6g $time] ns"
        }
        set previous $time
    }
    return [nivora::char::pwl [nivora::char::nanoseconds $points]]
}

# REFERENCES
# One for each cell, stage, CLK slew and output edge that a case needs
proc nivora::constraints::reference_of {case} {
    return [dict create cell [dict get $case cell] table reference clock [dict get $case clock] data 0.01 \
        value 0 stage [dict get $case stage] capture [dict get $case capture]]
}

proc nivora::constraints::reference_key {case} {
    return [join [list [dict get $case cell] [dict get $case stage] [format %.6g [dict get $case clock]] \
        [dict get $case capture]] /]
}

# DECK
# Each run echoes its node's level at start and end, and the time of its
# last 50% crossing toward the captured level where it got there.
proc nivora::constraints::deck {cell text netlist header vdd runs} {
    set middle [nivora::char::format_number [expr {$vdd / 2.0}]]
    set load [lindex $nivora::char::loads [dict get $nivora::char::nominal load]]
    set step [nivora::char::seconds $nivora::char::trial_step]
    set lines [list "* constraints between index points, nivora__$cell: written by studies/constraints/constraints.tcl" \
        ".include $header" ".include $netlist" \
        [nivora::study::instance Xdut $text nivora__$cell] "Vvpwr vpwr 0 $vdd" "Vvgnd vgnd 0 0" \
        "Vclk clk 0 pwl(0 0 1n 0)" "Vd d 0 pwl(0 0 1n 0)" "Cq q 0 [nivora::char::format_number $load]p" \
        ".control" "set noaskquit" "option reltol=1e-4 method=gear" "shell rm -f runs.txt"]
    dict for {name waves} $runs {
        set node [dict get $waves watched]
        set direction [expr {[dict get $waves captured] > [dict get $waves prior] ? "rise" : "fall"}]
        set compare [expr {$direction eq "rise" ? ">" : "<"}]
        lappend lines "alter @vclk\[pwl\] = [wave_text [dict get $waves clock]]" \
            "alter @vd\[pwl\] = [wave_text [dict get $waves data]]" \
            "tran $step [nivora::char::seconds [expr {[dict get $waves end] + 0.002}]] 0 $step" \
            "meas tran r_start find v($node) at=[nivora::char::seconds [dict get $waves start]]" \
            "meas tran r_end find v($node) at=[nivora::char::seconds [dict get $waves end]]" \
            "let r_cross = 0" "if r_end $compare $middle" \
            "meas tran r_crossed when v($node)=$middle $direction=last" "let r_cross = r_crossed" "end" \
            "echo \"$name/start \$&r_start\" >> runs.txt" "echo \"$name/end \$&r_end\" >> runs.txt" \
            "echo \"$name/cross \$&r_cross\" >> runs.txt" "destroy all"
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

proc nivora::constraints::run_keys {names} {
    set keys {}
    foreach name $names {
        lappend keys $name/start $name/end $name/cross
    }
    return $keys
}

# VERDICTS
# A run captured when its node lay within near of the supply of its level
# before as the measured clock started, and of the captured level at the
# end. Its delay runs from the measured edge's 50% point (s).
proc nivora::constraints::judge {values name waves vdd} {
    variable near
    foreach part {start end cross} {
        if {![dict exists $values $name/$part] || ![nivora::char::is_number [dict get $values $name/$part]]} {
            error "nivora::constraints: the runs have no number for $name/$part"
        }
    }
    set start [dict get $values $name/start]
    set end [dict get $values $name/end]
    set captured [expr {abs($start - [dict get $waves prior]) < $near * $vdd
        && abs($end - [dict get $waves captured]) < $near * $vdd}]
    set delay [expr {$captured ? [dict get $values $name/cross] - [dict get $waves edge] * 1e-9 : 0.0}]
    return [dict create captured $captured delay $delay start $start end $end]
}

# Each case's push-out over its reference in %, and the figures: the cases,
# those that took the wrong value, and the greatest push-out of the rest
proc nivora::constraints::summary {results references} {
    set wrong 0
    set worst {}
    set lines {}
    foreach {case outcome} $results {
        set reference [dict get $references [reference_key $case]]
        if {![dict get $reference captured] || [dict get $reference delay] <= 0} {
            error "nivora::constraints: the reference run of [case_label $case] did not take D to the output"
        }
        set label [case_label $case]
        set value [expr {1000.0 * [dict get $case value]}]
        if {![dict get $outcome captured]} {
            incr wrong
            lappend lines [format "%s: at %.1f ps the output takes the wrong value" $label $value]
            continue
        }
        set pushout [expr {100.0 * ([dict get $outcome delay] / [dict get $reference delay] - 1.0)}]
        if {$worst eq {} || $pushout > [lindex $worst 0]} {
            set worst [list $pushout $label]
        }
        lappend lines [format "%s: at %.1f ps captured in %.1f ps, %+.1f%% over the reference %.1f ps" $label $value \
            [expr {[dict get $outcome delay] / 1e-12}] $pushout [expr {[dict get $reference delay] / 1e-12}]]
    }
    if {[llength $lines] == 0} {
        error "nivora::constraints: no case was judged"
    }
    return [dict create cases [expr {[llength $results] / 2}] wrong $wrong worst $worst lines $lines]
}

# RUN
proc nivora::constraints::stages {} {
    variable cells
    set stages [dict create]
    foreach cell $cells {
        set pins [nivora::char::flop_pins [nivora::char::recipe $cell]]
        dict set stages $cell [dict create stages [dict get $pins stages] observe [string tolower [dict get $pins observe]]]
    }
    return $stages
}

proc nivora::constraints::prepare {signoff} {
    variable cells
    variable chunk
    set inputs [nivora::study::bench_inputs $signoff]
    dict with inputs {}
    set corner [dict get $signoff SIGNOFF_CORNER]
    set path [file join $nivora::char::root build liberty [nivora::char::liberty_name $corner].lib]
    set liberty [read_liberty $path $cells]
    if {abs([dict get $liberty vdd] - $vdd) > 1e-6} {
        error "nivora::constraints: $path is for [dict get $liberty vdd] V, and signoff runs corner $corner at $vdd V"
    }
    set stages [stages]
    set cases [cases $liberty [dict map {cell entry} $stages {dict get $entry stages}]]
    set swing [dict get $liberty swing]

    # Each deck holds up to chunk cases of one cell and the reference runs
    # that they need
    set jobs {}
    foreach cell $cells {
        set text [nivora::study::check_extracted $netlist_text nivora__$cell $netlist]
        set own [lmap case $cases {expr {[dict get $case cell] eq $cell ? [dict merge $case [dict get $stages $cell]] : [continue]}}]
        for {set part 0} {$part * $chunk < [llength $own]} {incr part} {
            set runs {}
            set entries {}
            set references [dict create]
            foreach case [lrange $own [expr {$part * $chunk}] [expr {($part + 1) * $chunk - 1}]] {
                set key [reference_key $case]
                if {![dict exists $references $key]} {
                    set name reference[dict size $references]
                    dict set references $key $name
                    set reference [dict merge [reference_of $case] [dict get $stages $cell]]
                    dict set runs $name [run_waves $reference $vdd $swing]
                }
                set name case[llength $entries]
                dict set runs $name [run_waves $case $vdd $swing]
                lappend entries [dict create case $case name $name reference [dict get $references $key]]
            }
            set folder [file normalize [file join $dir constraints_${cell}_$part]]
            file mkdir $folder
            nivora::study::write_file [file join $folder deck.sp] [deck $cell $text $netlist $header $vdd $runs]
            lappend jobs [dict create label constraints_${cell}_$part folder $folder runs $runs entries $entries]
        }
    }
    return [dict create jobs $jobs vdd $vdd path $path]
}

# Every deck's runs are read and judged before the figures are made
proc nivora::constraints::outcomes {jobs vdd} {
    set results {}
    set references [dict create]
    foreach job $jobs {
        set runs [dict get $job runs]
        set values [nivora::char::read_table [file join [dict get $job folder] runs.txt] [run_keys [dict keys $runs]]]
        foreach entry [dict get $job entries] {
            set case [dict get $entry case]
            set name [dict get $entry name]
            set reference [dict get $entry reference]
            lappend results $case [judge $values $name [dict get $runs $name] $vdd]
            dict set references [reference_key $case] [judge $values $reference [dict get $runs $reference] $vdd]
        }
    }
    return [list $results $references]
}

proc nivora::constraints::run {} {
    set signoff [nivora::study::signoff_env]
    set prepared [prepare $signoff]
    set seconds [nivora::study::run_sessions [dict get $prepared jobs]]
    set summary [summary {*}[outcomes [dict get $prepared jobs] [dict get $prepared vdd]]]
    set worst [dict get $summary worst]
    set lines [list [nivora::study::figure_line cases [dict get $summary cases]] \
        [nivora::study::figure_line wrong_captures [dict get $summary wrong]]]
    set notes [list "from [dict get $prepared path]"]
    if {$worst ne {}} {
        lappend lines [nivora::study::figure_line worst_pushout_pct [lindex $worst 0]]
        lappend notes [format "greatest push-out %+.1f%%: %s" {*}$worst]
    }
    nivora::study::write_file [file join [dict get $signoff SIGNOFF_DIR] constraints_cases.txt] \
        "[join [dict get $summary lines] \n]\n"
    lappend notes {*}[lmap line [dict get $summary lines] {expr {[string match "*wrong value*" $line] ? $line : [continue]}}]
    set timing [join [lmap {label s} $seconds {format "%s %.0f s" $label $s}] ", "]
    return [dict create lines $lines timing $timing notes $notes]
}

proc nivora::constraints::main {} {
    if {[catch {run} outcome]} {
        puts stderr "constraints: $outcome"
        return 1
    }
    puts [join [dict get $outcome lines] \n]
    foreach note [dict get $outcome notes] {
        puts stderr "constraints: $note"
    }
    puts stderr "constraints: sessions [dict get $outcome timing]"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [nivora::constraints::main]
}
