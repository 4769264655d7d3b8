source [file join [file dirname [info script]] helpers.tcl]
source [file join $root char compare.tcl]

set compare_old [file join $root tests cases compare_old.lib]
set compare_text [nivora::views::read_text $compare_old]

# A copy of the small library with one text replaced
proc compare_copy {old new} {
    set text $::compare_text
    if {[string first $old $text] < 0} {
        error "compare_copy: no $old"
    }
    set path [file join [scratch_dir] new.lib]
    nivora::views::write_text $path [string map [list $old $new] $text]
    return $path
}

proc compare_kind {old new kind} {
    set summary [nivora::compare::compare $::compare_old [compare_copy $old $new]]
    return [dict get $summary $kind]
}

# FIGURES
test compare-1 {every number is keyed by its cell, pin, group and index} -body {
    set figures [nivora::compare::read_liberty $compare_old]
    list [dict size $figures] [dict get $figures {/cell(nivora__dfxtp_1)/pin(D)/timing(CLK,hold_rising)/rise_constraint[0.5 0.01]}]
} -result {24 {hold 0.192}}

test compare-2 {each table and attribute falls in its kind} -body {
    set kinds {}
    dict for {key entry} [nivora::compare::read_liberty $compare_old] {
        dict incr kinds [lindex $entry 0]
    }
    lsort -stride 2 $kinds
} -result {capacitance 1 delay 4 energy 2 hold 4 leakage 2 other 1 {pulse width} 2 setup 4 slew 4}

test compare-3 {the same file compares with no change} -body {
    dict get [nivora::compare::report [nivora::compare::compare $compare_old $compare_old]] past
} -result 0

# LIMITS
test compare-4 {a delay of 0.3 ns 2% off is within, and 2.1% off is past} -body {
    list [dict get [compare_kind {values("0.300, 1.800"} {values("0.3059, 1.800"} delay] past] \
        [dict get [compare_kind {values("0.300, 1.800"} {values("0.3063, 1.800"} delay] past]
} -result {0 1}

test compare-5 {a setup near zero 2 ps off is within, and 2.1 ps off is past} -body {
    list [dict get [compare_kind {values("-0.016, 0.128"} {values("-0.01799, 0.128"} setup] past] \
        [dict get [compare_kind {values("-0.016, 0.128"} {values("-0.0181, 0.128"} setup] past]
} -result {0 1}

test compare-6 {an energy takes 2% and never 2 ps} -body {
    list [dict get [compare_kind {values("0.0196, 0.0190"} {values("0.0196, 0.019379"} energy] past] \
        [dict get [compare_kind {values("0.0196, 0.0190"} {values("0.0196, 0.0194"} energy] past]
} -result {0 1}

test compare-7 {a leakage 2% off is within, and 2.1% off is past} -body {
    list [dict get [compare_kind {value : 0.0163;} {value : 0.016625;} leakage] past] \
        [dict get [compare_kind {value : 0.0163;} {value : 0.0166423;} leakage] past]
} -result {0 1}

test compare-8 {the largest change is kept whether it comes first or last} -body {
    set first [compare_kind {values("0.069, 0.206"} {values("0.079, 0.207"} hold]
    set last [compare_kind {values("0.069, 0.206"} {values("0.070, 0.216"} hold]
    list [format %.3f [dict get $first largest]] [string match {*\[0.01 0.01\]} [dict get $first key]] \
        [format %.3f [dict get $last largest]] [string match {*\[0.01 0.5\]} [dict get $last key]]
} -result {0.010 1 0.010 1}

# BAD INPUT
test compare-9 {a figure missing from the new file fails} -body {
    list [catch {nivora::compare::compare $compare_old [compare_copy {            capacitance : 0.00199;
} {}]} message] [string match "*lacks /cell(nivora__dfxtp_1)/pin(CLK) capacitance" $message]
} -result {1 1}

test compare-10 {a figure the old file lacks fails} -body {
    list [catch {nivora::compare::compare [compare_copy {            capacitance : 0.00199;
} {}] $compare_old} message] [string match "*lacks /cell(nivora__dfxtp_1)/pin(CLK) capacitance" $message]
} -result {1 1}

test compare-11 {a garbled number, a short table and a missing file fail} -body {
    lmap path [list [compare_copy {"0.254, 0.370"} {"0.254, 0.37o"}] [compare_copy {"0.254, 0.370"} {"0.254"}] \
            [file join [scratch_dir] none.lib]] {
        catch {nivora::compare::read_liberty $path} message
        regsub {^.*: } $message {}
    }
} -result {{"0.37o" in a table is not a number} {*rise_constraint holds 1 values for an index of 2 by 1} {no Liberty file */none.lib}} -match glob

test compare-12 {a group left open fails} -body {
    set path [file join [scratch_dir] open.lib]
    nivora::views::write_text $path [string range $compare_text 0 end-3]
    list [catch {nivora::compare::read_liberty $path} message] [string match "*is not closed" $message]
} -result {1 1}

rename compare_copy {}
rename compare_kind {}
unset compare_old compare_text
