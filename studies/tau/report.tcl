source [file join [file dirname [file normalize [info script]]] tau.tcl]

namespace eval nivora::tau_report {
    variable netlists {
        dfxtp         "nivora__dfxtp_1, extracted by signoff"
        kit           "sky130_fd_sc_hd__dfxtp_1, the kit's SPICE netlist"
        kit_extracted "sky130_fd_sc_hd__dfxtp_1, extracted by signoff"
    }
    variable kicks {
        dfxtp "nivora__dfxtp_1 (extracted), master latch m and mb"
        kit   "sky130_fd_sc_hd__dfxtp_1 (SPICE netlist), master latch a_466_413# and a_634_159#"
    }
}

interp alias {} nivora::tau_report::read_figures {} nivora::study::read_figures "tau report"
interp alias {} nivora::tau_report::figure {} nivora::study::figure "tau report"

proc nivora::tau_report::read_points {text} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "netlist,offset_s,ts_s"} {
        error "tau report: the points file does not start with netlist,offset_s,ts_s"
    }
    set points [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 3 || ![nivora::char::is_number [lindex $fields 1]] \
                || ![nivora::char::is_number [lindex $fields 2]]} {
            error "tau report: points line $number is not netlist,offset_s,ts_s: $line"
        }
        dict lappend points [lindex $fields 0] [lindex $fields 1] [lindex $fields 2]
    }
    return $points
}

proc nivora::tau_report::markdown {figures points commit command} {
    variable netlists
    variable kicks
    set lines [list "# tau bench" "" \
        "Written by \`studies/tau/report.tcl\` from the run of \`$command\` at commit $commit," \
        "with \`reports/tau.png\` drawn from the same run by \`studies/tau/plot.py\`," \
        "both at tt (1.80 V, 25 C). Each netlist ran in one ngspice session with" \
        "\`$nivora::tau::options\`, a transient step of at most [format %g [expr {$nivora::tau::largest_step * 1e12}]] ps," \
        "the bench's two-device driver on CLK and D, and [format %g $nivora::tau::load] fF on Q. The tipping" \
        "offset t0 was bisected in $nivora::tau::steps steps from a 600 ps window, and ts (CLK 50% to Q 50%)" \
        "was taken at nine offsets, quarter decades from 1e-14 s to 1e-12 s past t0 on the" \
        "capturing side (D rising). tau is minus the slope of ts on ln(offset). A fit" \
        "passes with r² at least $nivora::tau::r2_least and both drop-one changes under $nivora::tau::drop_most%." "" \
        "| netlist | tau (ps) | r² | drop smallest | drop largest | fit | tau, 1e-14 to 1e-13 s | tau, 1e-13 to 1e-12 s |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach {label words} $netlists {
        set fit [dict create tau [figure $figures tau_${label}_ps] r2 [figure $figures r2_$label] \
            drop_small [figure $figures drop_small_${label}_pct] drop_large [figure $figures drop_large_${label}_pct]]
        set verdict [expr {[nivora::tau::judge $fit] eq {} ? "passes" : "fails"}]
        lappend lines [format "| %s | %.1f | %.4f | %+.2f%% | %+.2f%% | %s | %.1f | %.1f |" $words [dict get $fit tau] \
            [dict get $fit r2] [dict get $fit drop_small] [dict get $fit drop_large] $verdict \
            [figure $figures tau_lower_${label}_ps] [figure $figures tau_upper_${label}_ps]]
    }
    lappend lines "" \
        [format "nivora__dfxtp_1 over the kit's SPICE netlist: %.3f. The kit cell extracted over its SPICE netlist: %.3f." \
            [figure $figures dfxtp_over_kit] [figure $figures kit_extracted_over_kit]] "" \
        "## Kick check" "" \
        "The master latch is held with CLK high and D low at the point where the source holding its first" \
        "node carries no current. That node alone is moved by [format %g $nivora::tau::kick] V, and the latch is let go. The growth" \
        "from 10 uV to 10 mV is fitted against time. The locked row holds mh_dfxtp_1's kick to 20% of its fit." "" \
        "| latch | kick tau (ps) | r² | drop smallest | drop largest | against the fit |" "|---|---|---|---|---|---|"
    foreach {label words} $kicks {
        lappend lines [format "| %s | %.1f | %.4f | %+.2f%% | %+.2f%% | %+.1f%% |" $words [figure $figures ${label}_kick_ps] \
            [figure $figures ${label}_kick_r2] [figure $figures ${label}_kick_drop_small_pct] \
            [figure $figures ${label}_kick_drop_large_pct] [figure $figures ${label}_kick_difference_pct]]
    }
    lappend lines "" "## Settling times" "" "ts in ps at each offset past t0." ""
    set header "| offset (s) |"
    set rule "|---|"
    foreach {label words} $netlists {
        if {![dict exists $points $label] || [llength [dict get $points $label]] != 2 * [llength [nivora::tau::offsets]]} {
            error "tau report: the points file lacks the nine points of $label"
        }
        append header " $label |"
        append rule "---|"
    }
    lappend lines $header $rule
    foreach offset [nivora::tau::offsets] k [nivora::char::range 0 [expr {[llength [nivora::tau::offsets]] - 1}]] {
        set row [format "| %.3g |" $offset]
        foreach {label words} $netlists {
            lassign [lrange [dict get $points $label] [expr {2 * $k}] [expr {2 * $k + 1}]] written ts
            if {abs($written - $offset) > 1e-6 * $offset} {
                error "tau report: point [expr {$k + 1}] of $label is at $written s, not at the bench's offset $offset s"
            }
            append row [format " %.1f |" [expr {1e12 * $ts}]]
        }
        lappend lines $row
    }
    return "[join $lines \n]\n"
}

proc nivora::tau_report::main {arguments} {
    if {[llength $arguments] < 3 || [llength $arguments] > 4} {
        error "usage: tclsh studies/tau/report.tcl RUN_FOLDER COMMIT COMMAND \[OUT\]"
    }
    lassign $arguments folder commit command out
    if {$out eq ""} {
        set out reports/tau.md
    }
    foreach name {tau_figures.txt tau_points.csv} {
        if {![file exists [file join $folder $name]]} {
            error "tau report: no $name in $folder; run the tau bench first"
        }
    }
    set figures [read_figures [nivora::char::read_file [file join $folder tau_figures.txt]]]
    set points [read_points [nivora::char::read_file [file join $folder tau_points.csv]]]
    nivora::char::write_file $out [markdown $figures $points $commit $command]
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {nivora::tau_report::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    puts "tau report: wrote $message"
}
