source [file join [file dirname [file dirname [file normalize [info script]]]] session.tcl]
package require math::statistics

namespace eval nivora::tau {
    # Bisection
    variable window {-0.2 0.4}      ;# ns of D's source edge before CLK's, failing end first
    variable steps 24

    # Sweep past t0
    variable first_offset 1e-14     ;# s
    variable offset_count 9

    # Transient, times in ns
    variable prepare {0.1 0.5}      ;# CLK up and down, so that Q starts low
    variable capture 1.2
    variable ready 1.15             ;# Q still low here
    variable stop 3.7
    variable ramp 0.02              ;# ns, 0 to 100% of each source edge
    variable largest_step 1e-12     ;# s; 2 ps left the kit cell's fit at r² 0.994
    variable load 5                 ;# fF on Q
    variable options "reltol=1e-6 vntol=1e-9 abstol=1e-15"

    # Fit limits
    variable r2_least 0.995
    variable drop_most 5.0          ;# percent, at either end

    # Kick check
    variable kick 1e-6              ;# V
    variable kick_levels {1e-5 1e-2}
    variable balance_steps 50
    variable kick_stop 3e-9
    variable kick_step 1e-12

    # Sessions: label, cell, source. mh_dfxtp_1 runs from whichever netlist
    # signoff gives, its schematic until it is drawn.
    variable sessions {
        mh             nivora__mh_dfxtp_1       signoff
        dfxtp          nivora__dfxtp_1          extracted
        kit            sky130_fd_sc_hd__dfxtp_1 plain
        kit_extracted  sky130_fd_sc_hd__dfxtp_1 extracted
    }

    # Master latches, keyed by the session whose fit each is held to. The first
    # node is driven; pins are held at fractions of the supply that close the
    # loop and open the slave.
    variable kicks {
        mh {cell nivora__mh_dfxtp_1 kind signoff nodes {m mb} pins {CLK 1 D 0}}
        dfxtp {cell nivora__dfxtp_1 kind extracted nodes {m mb} pins {CLK 1 D 0}}
        kit {cell sky130_fd_sc_hd__dfxtp_1 kind plain nodes {a_466_413# a_634_159#} pins {CLK 1 D 0}}
        kit_extracted {cell sky130_fd_sc_hd__dfxtp_1 kind extracted nodes {a_466_413 a_634_159} pins {CLK 1 D 0}}
    }
}

proc nivora::tau::offsets {} {
    variable first_offset
    variable offset_count
    return [lmap k [nivora::char::range 0 [expr {$offset_count - 1}]] {
        expr {$first_offset * pow(10.0, $k / 4.0)}
    }]
}

proc nivora::tau::kick_levels {} {
    variable kick_levels
    lassign $kick_levels low high
    set count [expr {int(round(4.0 * log10($high / $low)))}]
    return [lmap k [nivora::char::range 0 $count] {expr {$low * pow(10.0, $k / 4.0)}}]
}

interp alias {} nivora::tau::seconds {} nivora::char::seconds

proc nivora::tau::number {value} {
    return [format %.17g $value]
}

# DECK
# verdict: 1 captured, 0 missed, 2 undecided
proc nivora::tau::trial_keys {prefix {settling 0}} {
    set keys [lmap field {verdict ready final reached} {set _ $prefix/$field}]
    if {$settling} {
        lappend keys $prefix/ts
    }
    return $keys
}

proc nivora::tau::planned_keys {} {
    variable steps
    variable offset_count
    set keys [concat [trial_keys bisect/high] [trial_keys bisect/low]]
    foreach step [nivora::char::range 1 $steps] {
        lappend keys {*}[trial_keys bisect/$step]
    }
    lappend keys t0
    foreach k [nivora::char::range 0 [expr {$offset_count - 1}]] {
        lappend keys {*}[trial_keys sweep/$k 1]
    }
    return $keys
}

# One transient at the offset vector x
proc nivora::tau::trial_lines {key vdd {settling 0}} {
    variable capture
    variable ready
    variable stop
    variable ramp
    variable largest_step
    set half [seconds [expr {$ramp / 2.0}]]
    set middle [format %.6g [expr {$vdd / 2.0}]]
    # ngspice writes a vector into text with six digits, which would round
    # the edge near 1.2 ns to 1 fs, so the source takes the vector itself.
    set lines [list \
        "let dw\[2\] = [seconds $capture] - x - $half" \
        "let dw\[4\] = [seconds $capture] - x + $half" \
        "alter @vdin\[pwl\] = dw" \
        "let final = -1" "let q_ready = -1" "let reached = 0" "let ts = -1" \
        "tran $largest_step [seconds $stop]" \
        "let reached = time\[length(time) - 1\]" \
        "meas tran m_ready find v(q) at=[seconds $ready]" \
        "meas tran m_final find v(q) at=[seconds [expr {$stop - 0.01}]]" \
        "let q_ready = m_ready" "let final = m_final"]
    if {$settling} {
        lappend lines "meas tran m_ts trig v(clk) val=$middle td=[seconds [expr {$capture - 0.1}]] rise=1 targ v(q) val=$middle rise=last" \
            "let ts = m_ts"
    }
    lappend lines "let verdict = 2" \
        "if final > [format %.6g [expr {0.9 * $vdd}]]" "let verdict = 1" "end" \
        "if final < [format %.6g [expr {0.1 * $vdd}]]" "let verdict = 0" "end" \
        "destroy all"
    foreach field {verdict ready final reached} vector {verdict q_ready final reached} {
        lappend lines "echo \"$key/$field \$&$vector\" >> table.txt"
    }
    if {$settling} {
        lappend lines "echo \"$key/ts \$&ts\" >> table.txt"
    }
    return $lines
}

proc nivora::tau::source_pwl {edges vdd} {
    variable ramp
    set half [expr {$ramp / 2.0}]
    set level $vdd
    set words [list 0 $level]
    foreach edge $edges {
        lappend words [seconds [expr {$edge - $half}]] $level
        set level [expr {$level == 0 ? $vdd : 0}]
        lappend words [seconds [expr {$edge + $half}]] $level
    }
    return "pwl([join $words { }])"
}

proc nivora::tau::deck {label cell text dut header vdd} {
    variable window
    variable steps
    variable prepare
    variable capture
    variable load
    variable options
    set vdd_text [format %.6g $vdd]
    set lines [list "* tau session $label, $cell: written by studies/tau/tau.tcl" \
        ".include $header" [nivora::study::driver_text] ".include $dut" \
        "Vvpwr vpwr 0 $vdd_text" "Vvdrv vdrv 0 $vdd_text" "Vvgnd vgnd 0 0" \
        "Vclkin clkin 0 [source_pwl [list {*}$prepare $capture] $vdd]" \
        "Vdin din 0 pwl(0 $vdd_text 1e-9 $vdd_text)" \
        "Xclk clkin clk vdrv vgnd drv" "Xd din d vdrv vgnd drv" \
        [nivora::study::instance Xdut $text $cell] \
        "Cq q vgnd ${load}f" ".options $options" \
        ".control" "set noaskquit" "shell rm -f table.txt"]
    foreach vector {x low high verdict q_ready final reached ts step t0} {
        lappend lines "let $vector = 0"
    }
    lappend lines "let dw = vector(6)" "let dw\[0\] = 0" "let dw\[1\] = $vdd_text" \
        "let dw\[3\] = $vdd_text" "let dw\[5\] = 0" \
        "let low = [seconds [lindex $window 0]]" "let high = [seconds [lindex $window 1]]"
    foreach end {high low} {
        lappend lines "let x = $end" {*}[trial_lines bisect/$end $vdd]
    }
    lappend lines "let step = 1" "while step < [expr {$steps + 0.5}]" "let x = (low + high) / 2" \
        {*}[trial_lines "bisect/\$&step" $vdd] \
        "if verdict > 0.5" "let high = x" "else" "let low = x" "end" \
        "let step = step + 1" "end" \
        "let t0 = (low + high) / 2" "echo \"t0 \$&t0\" >> table.txt"
    set k 0
    foreach offset [offsets] {
        lappend lines "let x = t0 + [number $offset]" {*}[trial_lines sweep/$k $vdd 1]
        incr k
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# RESULTS
# t0 is worked out again from the verdicts, to catch a misread table
proc nivora::tau::read_results {path vdd} {
    variable window
    variable steps
    variable stop
    set table [nivora::char::check_keys $path [nivora::char::parse_table $path] [planned_keys]]
    set labels [list bisect/high bisect/low {*}[lmap s [nivora::char::range 1 $steps] {set _ bisect/$s}] \
        {*}[lmap k [nivora::char::range 0 [expr {[llength [offsets]] - 1}]] {set _ sweep/$k}]]
    foreach label $labels {
        if {[dict get $table $label/reached] < [seconds $stop] - 1e-13} {
            error "nivora::tau: $path: the transient $label stopped at [dict get $table $label/reached] s"
        }
        if {[dict get $table $label/ready] > 0.1 * $vdd} {
            error "nivora::tau: $path: Q was not low before the capturing edge in $label"
        }
        set verdict [dict get $table $label/verdict]
        if {$verdict ni {0 1}} {
            error "nivora::tau: $path: Q was [dict get $table $label/final] V at the end of $label, neither low nor high"
        }
    }
    if {[dict get $table bisect/high/verdict] != 1 || [dict get $table bisect/low/verdict] != 0} {
        error "nivora::tau: $path: the window [lindex $window 0] to [lindex $window 1] ns does not hold the tipping offset"
    }
    set low [seconds [lindex $window 0]]
    set high [seconds [lindex $window 1]]
    foreach s [nivora::char::range 1 $steps] {
        set x [expr {($low + $high) / 2.0}]
        if {[dict get $table bisect/$s/verdict] == 1} {
            set high $x
        } else {
            set low $x
        }
    }
    set t0 [expr {($low + $high) / 2.0}]
    if {abs($t0 - [dict get $table t0]) > 1e-5 * abs($t0) + 1e-17} {
        error "nivora::tau: $path: ngspice's t0 [dict get $table t0] is not the $t0 of its verdicts"
    }
    set points {}
    set k 0
    foreach offset [offsets] {
        if {[dict get $table sweep/$k/verdict] != 1} {
            error "nivora::tau: $path: the offset $offset s did not capture D"
        }
        lappend points $offset [dict get $table sweep/$k/ts]
        incr k
    }
    return [dict create t0 $t0 points $points]
}

# FIT
# points: offset and settling time pairs in s; tau in ps
proc nivora::tau::regress {points} {
    set xs {}
    set ys {}
    foreach {offset ts} $points {
        foreach value [list $offset $ts] {
            if {![nivora::char::is_number $value]} {
                error "nivora::tau: \"$value\" is not a number"
            }
        }
        if {$offset <= 0} {
            error "nivora::tau: an offset of $offset s has no logarithm"
        }
        if {$ts <= 0} {
            error "nivora::tau: a settling time of $ts s at the offset $offset s is not a measurement"
        }
        lappend xs [expr {log($offset)}]
        lappend ys $ts
    }
    if {[llength $xs] < 3} {
        error "nivora::tau: [llength $xs] points are too few for a fit"
    }
    if {[llength [lsort -unique -real $xs]] < [llength $xs]} {
        error "nivora::tau: two points share an offset"
    }
    set model [math::statistics::linear-model $xs $ys]
    return [dict create tau [expr {-1e12 * [lindex $model 1]}] r2 [lindex $model 3]]
}

proc nivora::tau::fit {points} {
    if {[llength $points] % 2 != 0} {
        error "nivora::tau: points must come in pairs of offset and settling time"
    }
    if {[llength $points] < 8} {
        error "nivora::tau: [expr {[llength $points] / 2}] points are too few to drop one at each end"
    }
    set sorted [lsort -real -stride 2 -index 0 $points]
    set whole [regress $sorted]
    set tau [dict get $whole tau]
    if {$tau <= 0} {
        error "nivora::tau: settling time does not fall as the offset grows (tau $tau ps)"
    }
    set small [dict get [regress [lrange $sorted 2 end]] tau]
    set large [dict get [regress [lrange $sorted 0 end-2]] tau]

    # Halves, sharing the middle point, show a slope that drifts smoothly,
    # which neither r² nor the drop-one changes catch
    set half [expr {2 * (([llength $sorted] / 2 + 1) / 2)}]
    set lower [dict get [regress [lrange $sorted 0 [expr {$half - 1}]]] tau]
    set upper [dict get [regress [lrange $sorted end-[expr {$half - 1}] end]] tau]
    return [dict create tau $tau r2 [dict get $whole r2] \
        drop_small [expr {100.0 * ($small - $tau) / $tau}] \
        drop_large [expr {100.0 * ($large - $tau) / $tau}] \
        lower $lower upper $upper]
}

proc nivora::tau::judge {fit {point offset}} {
    variable r2_least
    variable drop_most
    set reasons {}
    if {[dict get $fit r2] < $r2_least} {
        lappend reasons [format "r² %.5f is under %g" [dict get $fit r2] $r2_least]
    }
    foreach end {small large} word {smallest largest} {
        set change [dict get $fit drop_$end]
        if {abs($change) >= $drop_most} {
            lappend reasons [format "dropping the %s %s moves tau by %+.2f%%, not under %g%%" $word $point $change $drop_most]
        }
    }
    return $reasons
}

# KICK CHECK
# The first node is held through a switch at its balance point, bisected
# between 0.2 and 0.8 of the supply. The holding source then steps by the
# kick at 1 ps and the switch opens near 1.6 ps, so only that node moves
# before the latch is let go.
proc nivora::tau::kick_deck {label cell text dut header vdd nodes pins} {
    variable kick
    variable balance_steps
    variable kick_stop
    variable kick_step
    variable options
    set vdd_text [format %.6g $vdd]
    lassign $nodes first second
    set lines [list "* kick check $label, $cell: written by studies/tau/tau.tcl" \
        ".include $header" ".include $dut" \
        "Vvpwr vpwr 0 $vdd_text" "Vvgnd vgnd 0 0"]
    foreach {pin level} $pins {
        set net [string tolower $pin]
        lappend lines "V$net $net 0 [format %.6g [expr {$level * $vdd}]]"
    }
    lappend lines [nivora::study::instance Xdut $text $cell [list $first kick_a $second kick_b]] \
        "Cq q vgnd 5f" "Vforce force 0 0" "Vkick kicked force pwl(0 0 1e-12 0 1.1e-12 [number $kick])" \
        "Sforce kicked kick_a ctl 0 kickswitch" "Vctl ctl 0 pwl(0 1 1e-12 1 2e-12 0)" \
        ".model kickswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15" \
        ".options $options" \
        ".control" "set noaskquit" "shell rm -f table.txt kick.txt"
    foreach vector {low high v current low_current high_current step balance reached} {
        lappend lines "let $vector = 0"
    }
    lappend lines "let low = [format %.6g [expr {0.2 * $vdd}]]" "let high = [format %.6g [expr {0.8 * $vdd}]]"
    foreach end {low high} {
        lappend lines "alter @vforce\[dc\] = $end" "op" "let ${end}_current = i(vforce)" "destroy all" \
            "echo \"kick/${end}_current \$&${end}_current\" >> table.txt"
    }
    lappend lines "let step = 1" "while step < [expr {$balance_steps + 0.5}]" \
        "let v = (low + high) / 2" "alter @vforce\[dc\] = v" "op" "let current = i(vforce)" "destroy all" \
        "if current * low_current > 0" "let low = v" "else" "let high = v" "end" \
        "let step = step + 1" "end" \
        "let balance = (low + high) / 2" "echo \"kick/balance \$&balance\" >> table.txt" \
        "alter @vforce\[dc\] = balance" \
        "tran $kick_step $kick_stop" "let growth = v(kick_a) - balance" "wrdata kick.txt growth" \
        "let reached = time\[length(time) - 1\]" "echo \"kick/reached \$&reached\" >> table.txt" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# growth: wrdata's lines of time and rise above the balance point. Once the
# rise has crossed the first level it must never go below the balance point.
proc nivora::tau::kick_fit {growth} {
    set samples {}
    set number 0
    foreach line [split $growth \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![nivora::char::is_number [lindex $words 0]] \
                || ![nivora::char::is_number [lindex $words 1]]} {
            error "nivora::tau: kick line $number is not \"time growth\": $line"
        }
        lappend samples {*}$words
    }
    if {[llength $samples] < 4} {
        error "nivora::tau: the kick run wrote no growth"
    }
    set levels [kick_levels]
    set times {}
    set next 0
    for {set i 0} {$i + 3 < [llength $samples] && $next < [llength $levels]} {incr i 2} {
        lassign [lrange $samples $i [expr {$i + 3}]] t1 g1 t2 g2
        if {$next > 0 && $g2 < 0} {
            error "nivora::tau: the kicked node fell below its balance point at $t2 s"
        }
        while {$next < [llength $levels] && $g1 < [lindex $levels $next] && $g2 >= [lindex $levels $next]} {
            set level [lindex $levels $next]
            lappend times [expr {$t1 + ($level - $g1) * ($t2 - $t1) / ($g2 - $g1)}]
            incr next
        }
    }
    if {$next < [llength $levels]} {
        error "nivora::tau: the kick never grew to [format %g [lindex $levels $next]] V"
    }
    set points {}
    foreach level $levels time $times {
        lappend points $level $time
    }
    set whole [kick_regress $points]
    set small [kick_regress [lrange $points 2 end]]
    set large [kick_regress [lrange $points 0 end-2]]
    return [dict create tau [dict get $whole tau] r2 [dict get $whole r2] \
        drop_small [expr {100.0 * ([dict get $small tau] - [dict get $whole tau]) / [dict get $whole tau]}] \
        drop_large [expr {100.0 * ([dict get $large tau] - [dict get $whole tau]) / [dict get $whole tau]}]]
}

# Crossing times on the log of the levels; tau in ps
proc nivora::tau::kick_regress {points} {
    set xs {}
    set ys {}
    foreach {level time} $points {
        lappend xs [expr {log($level)}]
        lappend ys $time
    }
    set model [math::statistics::linear-model $xs $ys]
    return [dict create tau [expr {1e12 * [lindex $model 1]}] r2 [lindex $model 3]]
}

# Signed, in percent of the fitted tau
proc nivora::tau::kick_difference {kick_tau fitted_tau} {
    foreach value [list $kick_tau $fitted_tau] {
        if {![nivora::char::is_number $value] || $value <= 0} {
            error "nivora::tau: \"$value\" is not a time constant"
        }
    }
    return [expr {100.0 * ($kick_tau - $fitted_tau) / $fitted_tau}]
}

# BENCH
proc nivora::tau::prepare {signoff} {
    variable sessions
    variable kicks
    set inputs [nivora::study::bench_inputs $signoff]
    dict with inputs {}
    set jobs {}
    set plan [dict create]
    foreach {label cell kind} $sessions {
        set kind [nivora::study::netlist_kind $kind $netlist_text $cell $netlist]
        set folder [file normalize [file join $dir tau_$label]]
        file mkdir $folder
        set text [nivora::study::cell_text $kind $cell $netlist_text $netlist]
        set dut [nivora::study::dut_file $kind $netlist $folder $cell $text studies/tau/tau.tcl]
        nivora::study::write_file [file join $folder deck.sp] [deck $label $cell $text $dut $header $vdd]
        lappend jobs [dict create label $label folder $folder]
        dict set plan $label [dict create cell $cell kind $kind folder $folder]
    }
    foreach {label entry} $kicks {
        set cell [dict get $entry cell]
        set kind [nivora::study::netlist_kind [dict get $entry kind] $netlist_text $cell $netlist]
        set folder [file normalize [file join $dir kick_$label]]
        file mkdir $folder
        set text [nivora::study::cell_text $kind $cell $netlist_text $netlist]
        set exposed [nivora::study::expose $text $cell kick_$cell [dict get $entry nodes]]
        set dut [file join $folder kick_$cell.spice]
        nivora::study::write_file $dut "* $cell ($kind) with its latch nodes as ports: written by studies/tau/tau.tcl\n$exposed\n"
        nivora::study::write_file [file join $folder deck.sp] [kick_deck $label kick_$cell $exposed $dut $header \
            $vdd [dict get $entry nodes] [dict get $entry pins]]
        lappend jobs [dict create label kick_$label folder $folder]
        dict set plan kick_$label [dict create cell $cell kind kick source $kind folder $folder]
    }
    return [dict create jobs $jobs plan $plan vdd $vdd]
}

proc nivora::tau::figures {fits kick_fits} {
    set figures {}
    set failures {}
    foreach label [dict keys $fits] {
        set fit [dict get $fits $label]
        lappend figures tau_${label}_ps [dict get $fit tau] r2_$label [dict get $fit r2] \
            drop_small_${label}_pct [dict get $fit drop_small] drop_large_${label}_pct [dict get $fit drop_large]
        if {[dict exists $fit lower]} {
            lappend figures tau_lower_${label}_ps [dict get $fit lower] tau_upper_${label}_ps [dict get $fit upper]
        }
        foreach reason [judge $fit] {
            lappend failures "$label: $reason"
        }
    }
    foreach {name numerator denominator} {mh_over_kit mh kit  mh_over_dfxtp mh dfxtp  dfxtp_over_kit dfxtp kit
                                          kit_extracted_over_kit kit_extracted kit} {
        if {[dict exists $fits $numerator] && [dict exists $fits $denominator]} {
            lappend figures $name [expr {[dict get $fits $numerator tau] / [dict get $fits $denominator tau]}]
        }
    }
    # The locked row bounds the kick error from above only, so it is printed
    # without its sign, and the signed difference beside it.
    foreach label [dict keys $kick_fits] {
        if {![dict exists $fits $label]} {
            error "nivora::tau: the kick check $label has no fit to compare with"
        }
        set kick [dict get $kick_fits $label]
        set difference [kick_difference [dict get $kick tau] [dict get $fits $label tau]]
        lappend figures ${label}_kick_ps [dict get $kick tau] ${label}_kick_r2 [dict get $kick r2] \
            ${label}_kick_drop_small_pct [dict get $kick drop_small] ${label}_kick_drop_large_pct [dict get $kick drop_large] \
            ${label}_kick_difference_pct $difference ${label}_kick_error_pct [expr {abs($difference)}]
        foreach reason [judge $kick level] {
            lappend failures "kick $label: $reason"
        }
    }

    # The locked row reads mh_dfxtp_1's kick error under the plain name
    if {[dict exists $kick_fits mh]} {
        set difference [kick_difference [dict get $kick_fits mh tau] [dict get $fits mh tau]]
        lappend figures kick_error_pct [expr {abs($difference)}]
        if {[dict exists $kick_fits kit]} {
            lappend figures mh_kick_over_kit_kick [expr {[dict get $kick_fits mh tau] / [dict get $kick_fits kit tau]}]
        }
    }
    return [dict create figures $figures failures $failures]
}

proc nivora::tau::read_kick {folder label} {
    set path [file join $folder table.txt]
    set table [nivora::char::check_keys $path [nivora::char::parse_table $path] \
        {kick/low_current kick/high_current kick/balance kick/reached}]
    if {[dict get $table kick/reached] < $nivora::tau::kick_stop - 1e-13} {
        error "nivora::tau: the kick check $label stopped at [dict get $table kick/reached] s"
    }
    if {[dict get $table kick/low_current] * [dict get $table kick/high_current] >= 0} {
        error "nivora::tau: the kick check $label found no balance point between 0.2 and 0.8 of the supply"
    }
    set path [file join $folder kick.txt]
    if {![file exists $path]} {
        error "nivora::tau: the kick check $label wrote no $path"
    }
    return [kick_fit [nivora::study::read_file $path]]
}

proc nivora::tau::run {} {
    set signoff [nivora::study::signoff_env]
    set prepared [prepare $signoff]
    set seconds [nivora::study::run_sessions [dict get $prepared jobs]]
    set vdd [dict get $prepared vdd]
    set fits [dict create]
    set kick_fits [dict create]
    set rows [list "netlist,offset_s,ts_s"]
    dict for {label entry} [dict get $prepared plan] {
        set folder [dict get $entry folder]
        if {[dict get $entry kind] eq "kick"} {
            dict set kick_fits [string range $label 5 end] [read_kick $folder $label]
            continue
        }
        set results [read_results [file join $folder table.txt] $vdd]
        dict set fits $label [fit [dict get $results points]]
        foreach {offset ts} [dict get $results points] {
            lappend rows "$label,$offset,$ts"
        }
    }
    set outcome [figures $fits $kick_fits]
    set lines {}
    foreach {name value} [dict get $outcome figures] {
        lappend lines [nivora::study::figure_line $name $value]
    }
    set dir [dict get $signoff SIGNOFF_DIR]
    nivora::study::write_file [file join $dir tau_points.csv] "[join $rows \n]\n"
    nivora::study::write_file [file join $dir tau_figures.txt] "[join $lines \n]\n"
    nivora::study::write_file [file join $dir tau_sessions.txt] [nivora::study::sessions_text [dict get $prepared plan]]
    set timing [join [lmap {label s} $seconds {format "%s %.0f s" $label $s}] ", "]
    return [dict create lines $lines failures [dict get $outcome failures] timing $timing]
}

proc nivora::tau::main {} {
    if {[catch {run} outcome]} {
        puts stderr "tau: $outcome"
        return 1
    }
    puts [join [dict get $outcome lines] \n]
    puts stderr "tau: sessions [dict get $outcome timing]"
    if {[dict get $outcome failures] ne {}} {
        foreach failure [dict get $outcome failures] {
            puts stderr "tau: fit failed: $failure"
        }
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [nivora::tau::main]
}
