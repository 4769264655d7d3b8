namespace eval nivora::profile {}
source [file join [file dirname [file normalize [info script]]] char.tcl]

# KINDS
# Each transient of the deck is named by the first table line written after
# it: a search trial by its search, a pin or leakage run by its key.
proc nivora::profile::kind {key} {
    if {[regexp {^([a-z_]+?)(_last)?/[0-9/]*offset/(\S+)$} $key -> name later label]} {
        regsub {_(rise|fall)$} $name {} name
        regsub {^pulse_(high|low)(_(rise|fall))?$} $name {pulse} name
        set kind "$name[expr {$later ne "" ? " (later stage)" : ""}]"
        return [expr {$label in {pass_end fail_end} ? "$kind, end check" : $kind}]
    }
    switch -glob -- $key {
        delay_*/reference* { return reference }
        delay_* { return "clock to Q" }
        clock_* { return "clock pin" }
        data_* { return "data pin" }
        leakage/* { return leakage }
    }
    error "nivora::profile: no kind for the table line $key"
}

# After each transient the deck writes its kind, its time points, its last
# time, and the points before the clock ramp of a search trial and in the
# nanosecond after it.
proc nivora::profile::instrument {text} {
    set lines [split $text \n]
    set out {}
    set count [llength $lines]
    for {set k 0} {$k < $count} {incr k} {
        set line [lindex $lines $k]
        lappend out $line
        if {$line ne "let transients = transients + 1" && $line ne "let retries = retries + 1"} {
            continue
        }
        set key {}
        for {set m [expr {$k + 1}]} {$m < $count && $key eq {}} {incr m} {
            set next [lindex $lines $m]
            if {$next eq "let transients = transients + 1"} {
                break
            }
            regexp {^echo "(\S+) } $next -> key
        }
        if {$key eq {}} {
            error "nivora::profile: a transient with no table line after it"
        }
        set kind [kind [string map {$&tried 1} $key]]
        if {[string match *retries* $line]} {
            set kind "$kind, run again"
        }
        if {[regexp {^(clock to Q|reference|clock pin|data pin|leakage)$} $kind]} {
            lappend out "let profile_before = 0" "let profile_edge = 0"
        } else {
            lappend out "let profile_before = mean(time lt (t_start - 5e-11)) * length(time)" \
                "let profile_edge = mean(time lt (t_start + 1e-9)) * length(time) - profile_before"
        }
        lappend out "let profile_points = length(time)" "let profile_stop = time\[length(time) - 1\]" \
            "echo \"$kind|\$&profile_points|\$&profile_before|\$&profile_edge|\$&profile_stop\" >> profile.txt" \
            "rusage trantime"
    }
    return [join $out \n]
}

# The cumulative analysis times of the log give each transient's own
proc nivora::profile::summary {folder} {
    set rows [split [string trim [nivora::char::read_file [file join $folder profile.txt]]] \n]
    set times [regexp -all -inline {Transient analysis time = (\S+)} [nivora::char::read_file [file join $folder run.log]]]
    set times [lmap {- time} $times {set time}]
    if {[llength $times] != [llength $rows]} {
        error "nivora::profile: [llength $rows] transients and [llength $times] times in $folder"
    }
    set totals [dict create]
    set previous 0.0
    foreach row $rows time $times {
        lassign [split $row |] kind points before edge stop
        set seconds [expr {$time - $previous}]
        set previous $time
        foreach {field value} [list transients 1 seconds $seconds points $points before $before edge $edge \
                simulated [expr {$stop / 1e-9}]] {
            dict set totals $kind $field [expr {([dict exists $totals $kind $field] ? [dict get $totals $kind $field] : 0) + $value}]
        }
    }
    set lines [list "| kind | transients | seconds | points a transient | simulated ns a transient | points before the clock ramp | in the ns after it |" \
        "|---|---|---|---|---|---|---|"]
    set all [dict create transients 0 seconds 0.0 points 0]
    foreach kind [lsort [dict keys $totals]] {
        set entry [dict get $totals $kind]
        set count [dict get $entry transients]
        set points [dict get $entry points]
        set trial [expr {[dict get $entry edge] > 0}]
        lappend lines [format "| %s | %d | %.1f | %.0f | %.4g | %s | %s |" $kind $count [dict get $entry seconds] \
            [expr {double($points) / $count}] [expr {[dict get $entry simulated] / $count}] \
            [expr {$trial ? [format %.0f%% [expr {100.0 * [dict get $entry before] / $points}]] : "-"}] \
            [expr {$trial ? [format %.0f%% [expr {100.0 * [dict get $entry edge] / $points}]] : "-"}]]
        foreach field {transients seconds points} {
            dict set all $field [expr {[dict get $all $field] + [dict get $entry $field]}]
        }
    }
    lappend lines [format "| all | %d | %.1f | %.0f | | | |" [dict get $all transients] [dict get $all seconds] \
        [expr {double([dict get $all points]) / [dict get $all transients]}]]
    return [join $lines \n]
}

proc nivora::profile::run {cell corner_name seeds} {
    set recipe [nivora::char::recipe $cell]
    if {![nivora::char::is_sequential $recipe]} {
        error "nivora::profile: $cell is no flip-flop"
    }
    set netlist [file normalize build/extracted/nivora__$cell.spice]
    if {![file exists $netlist]} {
        error "nivora::profile: no extracted netlist $netlist: run make extract"
    }
    set folder [file join build profile $corner_name $cell]
    file mkdir $folder
    set arguments [list $cell $recipe $corner_name $netlist]

    # Decks before the seeds took no seed argument, and the script profiles
    # those too
    if {[llength [info args nivora::char::sequential_deck]] > 4} {
        lappend arguments [nivora::char::read_seeds $seeds]
    }
    set deck [nivora::char::sequential_deck {*}$arguments]
    nivora::char::write_file [file join $folder deck.sp] [instrument [dict get $deck text]]
    file delete [file join $folder profile.txt]
    set seconds [nivora::char::run_ngspice $folder "the profile of $cell at $corner_name"]
    return "[summary $folder]\n\n$cell at $corner_name: $seconds s in all"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {2 3}} {
        puts stderr "usage: tclsh char/profile.tcl CELL CORNER ?SEEDS?"
        exit 2
    }
    if {[catch {puts [nivora::profile::run {*}[lrange [concat $argv {{}}] 0 2]]} message]} {
        puts stderr $message
        exit 1
    }
}
