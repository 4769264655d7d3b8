source [file join [file dirname [info script]] helpers.tcl]
source [file join $root studies constraints constraints.tcl]

set constraints_cases [file join [file dirname [info script]] cases]
set constraints_liberty [file join $root lib liberty nivora__tt_025C_1v80.lib]

# A table of two indices as read_table returns it
proc constraints_grid {} {
    return [dict create clock {0.01 0.5 1.5} data {0.01 0.5 1.5} \
        values {{0.006 -0.088 -0.174} {0.078 -0.088 -0.182} {0.2 0.1 0.0}}]
}

# A one-cell Liberty file with a hold table written by the caller, a
# template on variables and the setup, pulse and other tables filled in
proc constraints_library {template_variables hold_lines {extra {}}} {
    set lines [list "library (\"test\") \{" "    nom_voltage : 1.80;" "    nom_temperature : 25;"]
    foreach edge {rise fall} {
        lappend lines "    input_threshold_pct_$edge : 50;" "    output_threshold_pct_$edge : 50;" \
            "    slew_lower_threshold_pct_$edge : 20;" "    slew_upper_threshold_pct_$edge : 80;"
    }
    lassign $template_variables first second
    lappend lines "    lu_table_template (c2) \{" "        variable_1 : $first;" "        variable_2 : $second;" \
        "        index_1(\"0.01, 0.5\");" "        index_2(\"0.01, 0.5\");" "    \}" \
        "    lu_table_template (p2) \{" "        variable_1 : related_pin_transition;" "        index_1(\"0.01, 0.5\");" "    \}" \
        {*}$extra \
        "    cell (\"nivora__dfxtp_1\") \{" \
        "        pin (\"CLK\") \{" "            timing () \{" "                related_pin : \"CLK\";" \
        "                timing_type : min_pulse_width;" \
        "                rise_constraint (\"p2\") \{ values(\"0.2, 0.4\"); \}" \
        "                fall_constraint (\"p2\") \{ values(\"0.3, 0.5\"); \}" "            \}" "        \}" \
        "        pin (\"D\") \{" "            timing () \{" "                related_pin : \"CLK\";" \
        "                timing_type : setup_rising;" \
        "                rise_constraint (\"c2\") \{ values(\"0.1, 0.2\", \"0.3, 0.4\"); \}" \
        "                fall_constraint (\"c2\") \{ values(\"0.1, 0.2\", \"0.3, 0.4\"); \}" "            \}" \
        "            timing () \{" "                related_pin : \"CLK\";" "                timing_type : hold_rising;" \
        {*}$hold_lines "            \}" "        \}" "    \}" "\}"
    set path [file join [scratch_dir] test.lib]
    nivora::char::write_file $path "[join $lines \n]\n"
    return $path
}

proc constraints_hold {rise fall} {
    return [list "                rise_constraint (\"c2\") \{ values($rise); \}" \
        "                fall_constraint (\"c2\") \{ values($fall); \}"]
}

# INTERPOLATION
test constraints-interp-1 {at index points the table's own values, midway the mean of the neighbours} -body {
    set table [constraints_grid]
    list [nivora::constraints::interpolate $table 0.5 0.01] [nivora::constraints::interpolate $table 1.5 1.5] \
        [format %.6f [nivora::constraints::interpolate $table 0.255 0.01]] \
        [format %.6f [nivora::constraints::interpolate $table 1.0 1.0]]
} -result {0.078 0.0 0.042000 -0.042500}

test constraints-interp-2 {the hold of the fault's case reads as OpenSTA read it, 48.6 ps} -body {
    set table [constraints_grid]
    format %.1f [expr {1000.0 * [nivora::constraints::interpolate $table 0.3 0.01]}]
} -result 48.6

test constraints-interp-3 {a pulse table is linear along CLK} -body {
    format %.6f [nivora::constraints::interpolate {clock {0.01 0.5 1.5} data {} values {0.194 0.512 0.938}} 1.0]
} -result 0.725000

test constraints-interp-4 {a slew past either end of the index fails} -body {
    set table [constraints_grid]
    list [catch {nivora::constraints::interpolate $table 1.51 0.01} low] $low \
        [catch {nivora::constraints::interpolate $table 0.5 0.009} high] $high
} -result {1 {nivora::constraints: 1.51 lies outside the index 0.01 to 1.5} 1 {nivora::constraints: 0.009 lies outside the index 0.01 to 1.5}}

test constraints-interp-5 {a D slew for a pulse table, or none for a setup table, fails} -body {
    list [catch {nivora::constraints::interpolate {clock {0.01 0.5} data {} values {0.1 0.2}} 0.2 0.01} one] $one \
        [catch {nivora::constraints::interpolate [constraints_grid] 0.2} two] $two
} -result {1 {nivora::constraints: a table of one index takes no D slew} 1 {nivora::constraints: a table of two indices needs a D slew}}

# CHECK AGAINST OPENSTA
# OpenSTA reads the committed Liberty file with one dfxtp_1 whose CLK and D
# have the case's slews, the clock propagated so that CLK takes its port's
# slew; its library hold time, and its setup time (which it prints with
# the sign of a required time), must equal the bench's interpolation.
proc constraints_sta {clock data edge path_delay} {
    set folder [scratch_dir]
    nivora::char::write_file [file join $folder top.v] \
        "module top (clk, d, q);\n  input clk, d;\n  output q;\n  nivora__dfxtp_1 u (.CLK(clk), .D(d), .Q(q));\nendmodule\n"
    nivora::char::write_file [file join $folder run.tcl] [join [list \
        "read_liberty $::constraints_liberty" "read_verilog [file join $folder top.v]" "link_design top" \
        "create_clock -name c -period 10 \[get_ports clk\]" "set_propagated_clock \[all_clocks\]" \
        "set_input_transition $clock \[get_ports clk\]" \
        "set_input_transition $data \[get_ports d\]" "set_input_delay 0 -clock c \[get_ports d\]" \
        "report_checks -path_delay $path_delay -${edge}_to u/D -format full -digits 6" "exit"] \n]
    set output [exec sta -no_init -no_splash -exit [file join $folder run.tcl] 2>@1]
    if {![regexp -line {^\s*(\S+)\s+\S+\s+library (?:hold|setup) time$} $output -> value]} {
        error "no library time in: $output"
    }
    return $value
}

test constraints-sta-1 {OpenSTA's hold of D falling at CLK 0.3 ns, D 0.01 ns equals the bench's} -body {
    set table [dict get [nivora::constraints::read_liberty $constraints_liberty dfxtp_1] cells dfxtp_1 hold_fall]
    set ours [nivora::constraints::interpolate $table 0.3 0.01]
    set theirs [constraints_sta 0.3 0.01 fall min]
    expr {abs($theirs - $ours) < 1e-5 ? "equal" : "OpenSTA $theirs, bench $ours"}
} -result equal

test constraints-sta-2 {OpenSTA's setup of D rising at CLK 0.3 ns, D 0.7 ns equals the bench's} -body {
    set table [dict get [nivora::constraints::read_liberty $constraints_liberty dfxtp_1] cells dfxtp_1 setup_rise]
    set ours [nivora::constraints::interpolate $table 0.3 0.7]
    set theirs [constraints_sta 0.3 0.7 rise max]
    expr {abs(-$theirs - $ours) < 1e-5 ? "equal" : "OpenSTA $theirs, bench $ours"}
} -result equal

# LIBERTY
test constraints-read-1 {the committed Liberty gives each cell its six tables, CLK along the first index} -body {
    set liberty [nivora::constraints::read_liberty $constraints_liberty {dfxtp_1 sync2_1}]
    set hold [dict get $liberty cells dfxtp_1 hold_fall]
    list [dict get $liberty vdd] [dict get $liberty swing] [dict keys [dict get $liberty cells]] \
        [dict keys [dict get $liberty cells sync2_1]] [expr {[dict get $hold clock] == $nivora::char::constraint_slews}] \
        [expr {[llength [dict get $hold values]] == [llength [dict get $hold clock]]}] \
        [dict get $liberty cells dfxtp_1 pulse_high data]
} -result {1.80 0.6 {dfxtp_1 sync2_1} {setup_rise setup_fall hold_rise hold_fall pulse_high pulse_low} 1 1 {}}

test constraints-read-2 {a template with D first is read along the same axes as one with CLK first} -body {
    set straight [constraints_library {related_pin_transition constrained_pin_transition} \
        [constraints_hold {"0.1, 0.2", "0.3, 0.4"} {"0.01, 0.05", "0.07, 0.2"}]]
    set turned [constraints_library {constrained_pin_transition related_pin_transition} \
        [constraints_hold {"0.1, 0.3", "0.2, 0.4"} {"0.01, 0.07", "0.05, 0.2"}]]
    set values {}
    foreach path [list $straight $turned] {
        set table [dict get [nivora::constraints::read_liberty $path dfxtp_1] cells dfxtp_1 hold_fall]
        lappend values [format %.4f [nivora::constraints::interpolate $table 0.5 0.01]] \
            [format %.4f [nivora::constraints::interpolate $table 0.01 0.5]]
    }
    set values
} -result {0.0700 0.0500 0.0700 0.0500}

test constraints-read-3 {a missing or garbled file fails} -body {
    set garbled [file join [scratch_dir] garbled.lib]
    nivora::char::write_file $garbled "library (\"x\") \{\n    nom_voltage : 1.80\n"
    list [catch {nivora::constraints::read_liberty [file join [scratch_dir] none.lib] dfxtp_1} missing] \
        [string match {*no Liberty file*run make sim} $missing] \
        [catch {nivora::constraints::read_liberty $garbled dfxtp_1} broken] [string match {*can't be read*} $broken]
} -result {1 1 1 1}

test constraints-read-4 {a row short of its index fails} -body {
    set path [constraints_library {related_pin_transition constrained_pin_transition} \
        [constraints_hold {"0.1, 0.2", "0.3"} {"0.01, 0.05", "0.07, 0.2"}]]
    catch {nivora::constraints::read_liberty $path dfxtp_1} message
    set message
} -match glob -result {nivora::constraints: the hold_rising rise_constraint of D of nivora__dfxtp_1 in * has values that are not 2 rows of 2}

test constraints-read-5 {an index that does not rise fails} -body {
    set path [constraints_library {related_pin_transition constrained_pin_transition} \
        [list "                rise_constraint (\"c2\") \{ index_1(\"0.5, 0.5\"); values(\"0.1, 0.2\", \"0.3, 0.4\"); \}" \
            "                fall_constraint (\"c2\") \{ values(\"0.1, 0.2\", \"0.3, 0.4\"); \}"]]
    catch {nivora::constraints::read_liberty $path dfxtp_1} message
    set message
} -match glob -result {nivora::constraints: index_1 of the hold_rising rise_constraint * does not increase (0.5 then 0.5)}

test constraints-read-6 {a template on another variable fails} -body {
    set path [constraints_library {related_pin_transition total_output_net_capacitance} \
        [constraints_hold {"0.1, 0.2", "0.3, 0.4"} {"0.01, 0.05", "0.07, 0.2"}]]
    catch {nivora::constraints::read_liberty $path dfxtp_1} message
    set message
} -match glob -result {nivora::constraints: the setup_rising rise_constraint * has a template on "related_pin_transition, total_output_net_capacitance", not on the slews of CLK and D}

test constraints-read-7 {a missing hold table, or two of them, fails} -body {
    set none [constraints_library {related_pin_transition constrained_pin_transition} \
        [list "                rise_constraint (\"c2\") \{ values(\"0.1, 0.2\", \"0.3, 0.4\"); \}"]]
    set two [constraints_library {related_pin_transition constrained_pin_transition} \
        [concat [constraints_hold {"0.1, 0.2", "0.3, 0.4"} {"0.01, 0.05", "0.07, 0.2"}] \
            [list "                fall_constraint (\"c2\") \{ values(\"0.1, 0.2\", \"0.3, 0.4\"); \}"]]]
    list [catch {nivora::constraints::read_liberty $none dfxtp_1} first] [string match {*has 0 tables for the hold_rising fall_constraint*} $first] \
        [catch {nivora::constraints::read_liberty $two dfxtp_1} second] [string match {*has 2 tables for the hold_rising fall_constraint*} $second]
} -result {1 1 1 1}

test constraints-read-8 {a cell the file lacks fails} -body {
    set path [constraints_library {related_pin_transition constrained_pin_transition} \
        [constraints_hold {"0.1, 0.2", "0.3, 0.4"} {"0.01, 0.05", "0.07, 0.2"}]]
    catch {nivora::constraints::read_liberty $path {dfxtp_1 sync2_1}} message
    string match {*holds 0 cells nivora__sync2_1} $message
} -result 1

test constraints-read-9 {slew thresholds set apart for rise and fall fail} -body {
    set path [constraints_library {related_pin_transition constrained_pin_transition} \
        [constraints_hold {"0.1, 0.2", "0.3, 0.4"} {"0.01, 0.05", "0.07, 0.2"}]]
    nivora::char::write_file $path [string map {"slew_upper_threshold_pct_fall : 80" "slew_upper_threshold_pct_fall : 70"} \
        [nivora::char::read_file $path]]
    catch {nivora::constraints::read_liberty $path dfxtp_1} message
    set message
} -match glob -result {nivora::constraints: * sets the rise and fall slew thresholds apart}

# CASES
test constraints-cases-1 {every point midway between neighbours: along CLK, along D and the centres} -body {
    set points [nivora::constraints::table_points [constraints_grid]]
    list [llength $points] [lrange $points 0 2] [lrange $points 6 7] [lrange $points end-1 end]
} -result {16 {{0.255 0.01} {0.255 0.5} {0.255 1.5}} {{0.01 0.255} {0.01 1.0}} {{1.0 0.255} {1.0 1.0}}}

test constraints-cases-2 {a pulse table gives the midpoints of its CLK index} -body {
    nivora::constraints::table_points {clock {0.01 0.5 1.5} data {} values {0.1 0.2 0.3}}
} -result {{0.255 {}} {1.0 {}}}

test constraints-cases-3 {the output rises at setup of D rising and at hold of D falling, and falls otherwise} -body {
    lmap name {setup_rise setup_fall hold_rise hold_fall} {
        dict get [lindex [nivora::constraints::case_runs dfxtp_1 $name 0.3 0.01 0.05 1] 0] capture
    }
} -result {rise fall fall rise}

test constraints-cases-4 {a pulse width is judged for both edges, at the last stage too in a cell of two} -body {
    list [lmap run [nivora::constraints::case_runs dfxtp_1 pulse_low 0.3 {} 0.4 1] {dict get $run capture}] \
        [lmap run [nivora::constraints::case_runs sync2_1 pulse_low 0.3 {} 0.4 2] {list [dict get $run stage] [dict get $run capture]}]
} -result {{rise fall} {{first rise} {first fall} {last rise} {last fall}}}

test constraints-cases-5 {the fault's case comes first, at the interpolated hold of the committed file} -body {
    set liberty [nivora::constraints::read_liberty $constraints_liberty {dfxtp_1 sync2_1}]
    set first [lindex [nivora::constraints::cases $liberty {dfxtp_1 1 sync2_1 2}] 0]
    list [dict get $first cell] [dict get $first table] [dict get $first clock] [dict get $first data] \
        [expr {[dict get $first value] == [nivora::constraints::interpolate [dict get $liberty cells dfxtp_1 hold_fall] 0.3 0.01]}]
} -result {dfxtp_1 hold_fall 0.3 0.01 1}

# WAVEFORMS
# Where a wave crosses a level, between the two points that straddle it,
# rising or falling
proc constraints_crossings {points level} {
    set found {}
    set previous {}
    foreach {time value} $points {
        if {$previous ne {}} {
            lassign $previous t0 v0
            if {($v0 - $level) * ($value - $level) < 0 || ($value == $level && $v0 != $level)} {
                set at [expr {$t0 + ($level - $v0) * ($time - $t0) / double($value - $v0)}]
                lappend found [list [format %.6f $at] [expr {$value > $v0 ? "rise" : "fall"}]]
            }
        }
        set previous [list $time $value]
    }
    return $found
}

proc constraints_case {table x capture {clock 0.3} {data 0.06} {stage first} {stages 1}} {
    return [dict create cell dfxtp_1 table $table clock $clock data $data value $x stage $stage capture $capture \
        stages $stages observe q1]
}

test constraints-waves-1 {hold of D falling: D falls x after CLK's 50% point, leaving the captured high} -body {
    set waves [nivora::constraints::run_waves [constraints_case hold_fall 0.05 rise] 1.8 0.6]
    set clock [lindex [constraints_crossings [dict get $waves clock] 0.9] end]
    set data [lindex [constraints_crossings [dict get $waves data] 0.9] end]
    list [format %.4f [expr {[lindex $data 0] - [lindex $clock 0]}]] [lindex $clock 1] [lindex $data 1] \
        [dict get $waves prior] [dict get $waves captured] [format %.4f [expr {[dict get $waves edge] - [lindex $clock 0]}]]
} -result {0.0500 rise fall 0.0 1.8 0.0000}

test constraints-waves-2 {setup of D rising: D rises x before CLK's 50% point, and the output goes from low to high} -body {
    set waves [nivora::constraints::run_waves [constraints_case setup_rise 0.12 rise] 1.8 0.6]
    set clock [lindex [constraints_crossings [dict get $waves clock] 0.9] end]
    set data [constraints_crossings [dict get $waves data] 0.9]
    list [format %.4f [expr {[lindex $clock 0] - [lindex $data end 0]}]] [llength $data] [lindex $data end 1] \
        [dict get $waves prior] [dict get $waves captured]
} -result {0.1200 1 rise 0.0 1.8}

test constraints-waves-3 {hold of D rising with a negative hold: D rises before CLK, and the captured level is low} -body {
    set waves [nivora::constraints::run_waves [constraints_case hold_rise -0.09 fall 0.3 0.5] 1.8 0.6]
    set clock [lindex [constraints_crossings [dict get $waves clock] 0.9] end]
    set data [lindex [constraints_crossings [dict get $waves data] 0.9] end]
    list [format %.4f [expr {[lindex $data 0] - [lindex $clock 0]}]] [lindex $data 1] [dict get $waves prior] [dict get $waves captured]
} -result {-0.0900 rise 1.8 0.0}

test constraints-waves-4 {the measured edges take the case's slews between 20% and 80%} -body {
    set waves [nivora::constraints::run_waves [constraints_case setup_fall 0.1 fall 0.3 0.06] 1.8 0.6]
    set clock [constraints_crossings [dict get $waves clock] 0.36]
    set upper [constraints_crossings [dict get $waves clock] 1.44]
    set data [constraints_crossings [dict get $waves data] 1.44]
    set lower [constraints_crossings [dict get $waves data] 0.36]
    list [format %.4f [expr {[lindex $upper end 0] - [lindex $clock end 0]}]] \
        [format %.4f [expr {[lindex $lower end 0] - [lindex $data end 0]}]]
} -result {0.3000 0.0600}

test constraints-waves-5 {a high pulse lies x between its 50% points, as a trapezoid and as a triangle} -body {
    set widths {}
    foreach x {0.7 0.3} {
        set waves [nivora::constraints::run_waves [constraints_case pulse_high $x rise 0.3] 1.8 0.6]
        set crossings [lrange [constraints_crossings [dict get $waves clock] 0.9] end-1 end]
        lappend widths [format %.4f [expr {[lindex $crossings 1 0] - [lindex $crossings 0 0]}]] \
            [lmap crossing $crossings {lindex $crossing 1}] \
            [format %.4f [expr {abs([lindex $crossings 0 0] - [dict get $waves edge])}]]
    }
    set widths
} -result {0.7000 {rise fall} 0.0000 0.3000 {rise fall} 0.0000}

test constraints-waves-6 {a low pulse lies x between its 50% points and closes at the measured edge} -body {
    set widths {}
    foreach x {0.9 0.2} {
        set waves [nivora::constraints::run_waves [constraints_case pulse_low $x fall 0.3] 1.8 0.6]
        set crossings [lrange [constraints_crossings [dict get $waves clock] 0.9] end-1 end]
        lappend widths [format %.4f [expr {[lindex $crossings 1 0] - [lindex $crossings 0 0]}]] \
            [lmap crossing $crossings {lindex $crossing 1}] \
            [format %.4f [expr {[lindex $crossings 1 0] - [dict get $waves edge]}]] \
            [dict get $waves prior] [dict get $waves captured]
    }
    set widths
} -result {0.9000 {fall rise} 0.0000 1.8 0.0 0.2000 {fall rise} 0.0000 1.8 0.0}

test constraints-waves-7 {a last stage takes three pulses before the measured one, and D changes before the third} -body {
    set waves [nivora::constraints::run_waves [constraints_case pulse_high 0.5 rise 0.3 {} last 2] 1.8 0.6]
    set rises [lmap crossing [constraints_crossings [dict get $waves clock] 0.9] {
        expr {[lindex $crossing 1] eq "rise" ? [lindex $crossing 0] : [continue]}}]
    set change [lindex [constraints_crossings [dict get $waves data] 0.9] 0 0]
    list [llength $rises] [expr {$change > [lindex $rises 1] && $change < [lindex $rises 2]}] [dict get $waves watched]
} -result {4 1 q}

test constraints-waves-8 {a first stage of two is judged at its observe net} -body {
    dict get [nivora::constraints::run_waves [constraints_case hold_fall 0.05 rise 0.3 0.01 first 2] 1.8 0.6] watched
} -result xdut.q1

test constraints-waves-9 {a wave whose times do not rise fails} -body {
    catch {nivora::constraints::wave_text {0 0 1.0 1.8 1.0 0}} message
    set message
} -result {nivora::constraints: a wave's times do not rise: 1 then 1 ns}

# VERDICTS
proc constraints_values {start end cross} {
    return [dict create run/start $start run/end $end run/cross $cross]
}

test constraints-judge-1 {a node just within 10% of the supply of each level captured, just past it did not} -body {
    set waves {prior 0.0 captured 1.8 edge 5.0}
    lmap values [list [constraints_values 0.179 1.621 5.4e-9] [constraints_values 0.181 1.7 5.4e-9] \
        [constraints_values 0.0 1.619 5.4e-9]] {
        dict get [nivora::constraints::judge $values run $waves 1.8] captured
    }
} -result {1 0 0}

test constraints-judge-2 {the delay runs from the measured edge's 50% point} -body {
    format %.1f [expr {[dict get [nivora::constraints::judge [constraints_values 1.8 0.0 5.4e-9] run {prior 1.8 captured 0.0 edge 5.0} 1.8] delay] / 1e-12}]
} -result 400.0

test constraints-judge-3 {a missing or garbled measurement fails} -body {
    set waves {prior 0.0 captured 1.8 edge 5.0}
    list [catch {nivora::constraints::judge [dict create run/start 0 run/end 1.8] run $waves 1.8} missing] $missing \
        [catch {nivora::constraints::judge [constraints_values 0 nan 5e-9] run $waves 1.8} garbled] $garbled
} -result {1 {nivora::constraints: the runs have no number for run/cross} 1 {nivora::constraints: the runs have no number for run/end}}

proc constraints_outcome {captured delay} {
    return [dict create captured $captured delay $delay start 0 end 0]
}

test constraints-summary-1 {the greatest push-out is taken in either order, and wrong values are counted} -body {
    set one [constraints_case hold_fall 0.05 rise 0.3 0.01]
    set two [constraints_case setup_rise 0.1 rise 0.3 0.5]
    set three [constraints_case setup_rise 0.1 rise 0.3 1.0]
    set references [dict create [nivora::constraints::reference_key $one] [constraints_outcome 1 400e-12]]
    set worst {}
    foreach order [list [list $one [constraints_outcome 1 404e-12] $two [constraints_outcome 1 440e-12] $three [constraints_outcome 0 0]] \
            [list $two [constraints_outcome 1 440e-12] $one [constraints_outcome 1 404e-12] $three [constraints_outcome 0 0]]] {
        set summary [nivora::constraints::summary $order $references]
        lappend worst [format %.1f [lindex [dict get $summary worst] 0]] [lindex [dict get $summary worst] 1] \
            [dict get $summary cases] [dict get $summary wrong]
    }
    set worst
} -result {10.0 {dfxtp_1 setup_rise CLK 0.3 ns D 0.5 ns} 3 1 10.0 {dfxtp_1 setup_rise CLK 0.3 ns D 0.5 ns} 3 1}

test constraints-summary-2 {a reference run that did not take D to the output fails} -body {
    set one [constraints_case hold_fall 0.05 rise 0.3 0.01]
    set references [dict create [nivora::constraints::reference_key $one] [constraints_outcome 0 0]]
    catch {nivora::constraints::summary [list $one [constraints_outcome 1 404e-12]] $references} message
    set message
} -result {nivora::constraints: the reference run of dfxtp_1 hold_fall CLK 0.3 ns D 0.01 ns did not take D to the output}

test constraints-summary-3 {no case judged fails} -body {
    catch {nivora::constraints::summary {} {}} message
    set message
} -result {nivora::constraints: no case was judged}

# RUNS IN NGSPICE
# dfxtp_1's schematic at tt, with D falling 0.15 ns after CLK, long past
# its hold, and 0.1 ns before CLK, inside it: the first keeps the high
# level and the second takes the new low one.
test constraints-run-1 {on dfxtp_1's schematic a long hold captures and a hold before the edge does not} -body {
    exec tclsh [file join $constraints_cases constraints_run.tcl] [scratch_dir] 2>@1
} -result {long 1 inside 0}

test constraints-bench-1 {the bench fails outside signoff} -body {
    set status [catch {exec env -u SIGNOFF_NETLIST tclsh [file join $root studies constraints constraints.tcl] 2>@1} output]
    list $status [string match {*SIGNOFF_NETLIST is not set*} $output]
} -result {1 1}
