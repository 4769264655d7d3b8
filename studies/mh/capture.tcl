source [file join [file dirname [file dirname [file normalize [info script]]]] session.tcl]

namespace eval nivora::mh {
    variable cell nivora__mh_dfxtp_1
    variable pins {CLK D Q VPWR VGND VPB VNB}
    variable corners {tt ss}

    # D ramps run from 0 to 100% of the supply in the named time, so the
    # 10-90% slew is 0.8 of it.
    variable cases {
        rise_0.01 {level 1 ramp 0.01}
        fall_0.01 {level 0 ramp 0.01}
        rise_1.5  {level 1 ramp 1.5}
        fall_1.5  {level 0 ramp 1.5}
    }

    # Transient, times in ns at the clock driver's input
    variable prepare {1.0 2.0}                 ;# CLK up and down, so that Q takes D's first level
    variable capture 5.0
    variable release 6.5
    variable clock_ramp 0.02
    variable data_lead 1.2                     ;# end of D's ramp before the capturing edge
    variable before 4.9                        ;# Q still holds the value set at 1 ns
    variable after 6.0
    variable stop 8.0
    variable largest_step 0.005
    variable load 5                            ;# fF on Q

    variable band 0.1                          ;# of the supply, from the rail D asks for
}

interp alias {} nivora::mh::seconds {} nivora::char::seconds

# DECK
# The driver inverts, so its input starts high to hold CLK low
proc nivora::mh::clock_pwl {vdd} {
    variable prepare
    variable capture
    variable release
    variable clock_ramp
    set half [expr {$clock_ramp / 2.0}]
    set level $vdd
    set words [list 0 $level]
    foreach edge [list {*}$prepare $capture $release] {
        lappend words [seconds [expr {$edge - $half}]] $level
        set level [expr {$level == 0 ? $vdd : 0}]
        lappend words [seconds [expr {$edge + $half}]] $level
    }
    return "pwl([join $words { }])"
}

proc nivora::mh::data_points {level ramp vdd} {
    variable capture
    variable data_lead
    set end [expr {$capture - $data_lead}]
    set from [expr {$level ? 0 : $vdd}]
    set to [expr {$level ? $vdd : 0}]
    return [list 0 $from [seconds [expr {$end - $ramp}]] $from [seconds $end] $to]
}

proc nivora::mh::case_keys {} {
    variable cases
    set keys {}
    foreach name [dict keys $cases] {
        foreach field {q_before q_after q_end reached} {
            lappend keys $name/$field
        }
    }
    return $keys
}

proc nivora::mh::check_ports {text source} {
    variable cell
    variable pins
    set found [lsort [lmap port [nivora::study::subckt_ports $text $cell] {string toupper $port}]]
    if {$found ne [lsort $pins]} {
        error "nivora::mh: $cell in $source has the ports \"[join $found { }]\", not \"[join $pins { }]\""
    }
}

proc nivora::mh::capture_deck {corner_name netlist} {
    variable cell
    variable cases
    variable before
    variable after
    variable stop
    variable largest_step
    variable load
    set corner [nivora::char::corner $corner_name]
    set vdd [dict get $corner vdd]
    if {![file exists $netlist]} {
        error "nivora::mh: no netlist $netlist"
    }
    set netlist [file normalize $netlist]
    set text [nivora::study::cut_subckt [nivora::char::read_file $netlist] $cell $netlist]
    check_ports $text $netlist

    set lines [list "* $cell capture at [nivora::char::corner_label $corner_name]: written by studies/mh/capture.tcl"]
    lappend lines {*}[nivora::char::model_lines $corner_name]
    lappend lines ".temp [dict get $corner temp]" [nivora::study::driver_text] ".include $netlist"

    # FIXTURE
    set first [dict get $cases [lindex [dict keys $cases] 0]]
    lappend lines "Vvpwr vpwr 0 $vdd" "Vvdrv vdrv 0 $vdd" "Vvgnd vgnd 0 0" \
        "Vclkin clkin 0 [clock_pwl $vdd]" "Xclk clkin clk vdrv vgnd drv" \
        "Vd d 0 pwl([join [data_points [dict get $first level] [dict get $first ramp] $vdd] { }])" \
        [nivora::study::instance Xdut $text $cell] "Cq q vgnd ${load}f"

    # CASES
    lappend lines ".control" "set noaskquit" "option reltol=1e-4 method=gear" "shell rm -f table.txt"
    dict for {name case} $cases {
        lappend lines "alter @vd\[pwl\] = [nivora::char::pwl [data_points [dict get $case level] [dict get $case ramp] $vdd]]" \
            "tran [seconds 0.001] [seconds $stop] 0 [seconds $largest_step]" \
            "meas tran q_before find v(q) at=[seconds $before]" \
            "meas tran q_after find v(q) at=[seconds $after]" \
            "let q_end = v(q)\[length(time) - 1\]" \
            "let reached = time\[length(time) - 1\]"
        foreach field {q_before q_after q_end reached} {
            lappend lines "echo \"$name/$field \$&$field\" >> table.txt"
        }
        lappend lines "destroy all"
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# VERDICTS
# Q must sit at the rail opposite D's before the capturing edge, and at D's
# own rail 1 ns after it and at the end of the run.
proc nivora::mh::near_rail {value level vdd} {
    variable band
    if {$level} {
        return [expr {$value >= (1.0 - $band) * $vdd}]
    }
    return [expr {$value <= $band * $vdd}]
}

proc nivora::mh::verdict {level vdd q_before q_after q_end} {
    set held [near_rail $q_before [expr {!$level}] $vdd]
    set captured [expr {[near_rail $q_after $level $vdd] && [near_rail $q_end $level $vdd]}]
    return [expr {$held && $captured ? "pass" : "fail"}]
}

proc nivora::mh::read_table {path vdd} {
    variable cases
    variable stop
    set table [nivora::char::check_keys $path [nivora::char::parse_table $path] [case_keys]]
    set results [dict create]
    dict for {name case} $cases {
        set reached [dict get $table $name/reached]
        if {$reached < [seconds $stop] - 1e-13} {
            error "nivora::mh: $path: the transient $name stopped at $reached s of [seconds $stop] s"
        }
        set samples [lmap field {q_before q_after q_end} {dict get $table $name/$field}]
        dict set results $name [dict create verdict [verdict [dict get $case level] $vdd {*}$samples] \
            q_before [lindex $samples 0] q_after [lindex $samples 1] q_end [lindex $samples 2]]
    }
    return $results
}

# RUN
# One ngspice process a corner, two at a time. Every corner runs before a
# failed one is raised.
proc nivora::mh::capture {netlist folder {corner_names {}}} {
    variable corners
    if {$corner_names eq {}} {
        set corner_names $corners
    }
    set jobs {}
    foreach corner_name $corner_names {
        set path [file join $folder $corner_name]
        file mkdir $path
        nivora::char::write_file [file join $path deck.sp] [capture_deck $corner_name $netlist]
        file delete [file join $path table.txt]
        lappend jobs [dict create label "capture at $corner_name" folder $path]
    }
    nivora::study::run_sessions $jobs

    set results [dict create]
    foreach corner_name $corner_names {
        set vdd [dict get [nivora::char::corner $corner_name] vdd]
        dict set results $corner_name [read_table [file join $folder $corner_name table.txt] $vdd]
    }
    return $results
}

proc nivora::mh::report_lines {results} {
    set lines {}
    dict for {corner_name cases} $results {
        dict for {name result} $cases {
            lappend lines [format "%s %-9s %s  Q %.3f V before the edge, %.3f V after it, %.3f V at the end" \
                $corner_name $name [dict get $result verdict] \
                [dict get $result q_before] [dict get $result q_after] [dict get $result q_end]]
        }
    }
    return $lines
}

# COMMAND LINE
# Exit 1 when a case fails, 2 when the check could not run
proc nivora::mh::main {arguments} {
    if {[llength $arguments] ni {1 2}} {
        puts stderr "usage: tclsh studies/mh/capture.tcl NETLIST ?FOLDER?"
        return 2
    }
    lassign $arguments netlist folder
    if {$folder eq ""} {
        set folder [file join build mh capture [file rootname [file tail $netlist]]]
    }
    if {[catch {capture $netlist $folder} results]} {
        puts stderr "capture: $results"
        return 2
    }
    puts [join [report_lines $results] \n]
    foreach cases [dict values $results] {
        foreach result [dict values $cases] {
            if {[dict get $result verdict] ne "pass"} {
                return 1
            }
        }
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [nivora::mh::main $argv]
}
