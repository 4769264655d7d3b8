source [file join [file dirname [info script]] helpers.tcl]
source [file join $root studies mh capture.tcl]

set capture_cases [file join [file dirname [info script]] cases]

# A corner's table as the deck writes it: each case captured cleanly, with
# fields replaced by changes and left out by drop
proc capture_table {vdd {changes {}} {drop {}}} {
    set lines {}
    foreach {name level} {rise_0.01 1 fall_0.01 0 rise_1.5 1 fall_1.5 0} {
        set high [expr {$level ? $vdd : 0.0}]
        set low [expr {$level ? 0.0 : $vdd}]
        lappend lines "$name/q_before $low" "$name/q_after $high" "$name/q_end $high" "$name/reached 8E-09"
    }
    set kept {}
    foreach line $lines {
        set key [lindex $line 0]
        if {$key in $drop} {
            continue
        }
        if {[dict exists $changes $key]} {
            set line "$key [dict get $changes $key]"
        }
        lappend kept $line
    }
    set path [file join [scratch_dir] table.txt]
    nivora::char::write_file $path "[join $kept \n]\n"
    return $path
}

proc capture_netlist {text} {
    set path [file join [scratch_dir] cell.spice]
    nivora::char::write_file $path $text
    return $path
}

# DECK
test mh_capture-deck-1 {the cases run in order, each D ramp ending 1.2 ns before the capturing edge} -body {
    set text [nivora::mh::capture_deck tt [file join $capture_cases mh_capture_plain.spice]]
    regexp -all -inline -line {^alter @vd\[pwl\] = .*$} $text
} -result {{alter @vd[pwl] = [ 0 0 3.79e-09 0 3.8e-09 1.8 ]} {alter @vd[pwl] = [ 0 1.8 3.79e-09 1.8 3.8e-09 0 ]} {alter @vd[pwl] = [ 0 0 2.3e-09 0 3.8e-09 1.8 ]} {alter @vd[pwl] = [ 0 1.8 2.3e-09 1.8 3.8e-09 0 ]}}

test mh_capture-deck-2 {every case samples Q before the edge, 1 ns after it and at the end, and writes its lines in order} -body {
    set text [nivora::mh::capture_deck tt [file join $capture_cases mh_capture_plain.spice]]
    list [regexp -all {\ntran 1e-12 8e-09 0 5e-12\n} $text] \
        [regexp -all {\nmeas tran q_before find v\(q\) at=4.9e-09\n} $text] \
        [regexp -all {\nmeas tran q_after find v\(q\) at=6e-09\n} $text] \
        [regexp -all {\nlet q_end = v\(q\)\[length\(time\) - 1\]\n} $text] \
        [lmap line [regexp -all -inline -line {^echo .*$} $text] {lindex [regexp -inline {"(\S+) } $line] 1}]
} -result {4 4 4 4 {rise_0.01/q_before rise_0.01/q_after rise_0.01/q_end rise_0.01/reached fall_0.01/q_before fall_0.01/q_after fall_0.01/q_end fall_0.01/reached rise_1.5/q_before rise_1.5/q_after rise_1.5/q_end rise_1.5/reached fall_1.5/q_before fall_1.5/q_after fall_1.5/q_end fall_1.5/reached}}

test mh_capture-deck-3 {CLK rises at 1 and 5 ns through the bench driver, and Q carries 5 fF} -body {
    set text [nivora::mh::capture_deck tt [file join $capture_cases mh_capture_plain.spice]]
    list [regexp -inline -line {^Vclkin .*$} $text] [regexp -all -line {^Xclk clkin clk vdrv vgnd drv$} $text] \
        [regexp -all -line {^\.subckt drv in out vdrv vss$} $text] [regexp -all -line {^Cq q vgnd 5f$} $text]
} -result {{{Vclkin clkin 0 pwl(0 1.80 9.9e-10 1.80 1.01e-09 0 1.99e-09 0 2.01e-09 1.8 4.99e-09 1.8 5.01e-09 0 6.49e-09 0 6.51e-09 1.8)}} 1 1 1}

test mh_capture-deck-4 {the ss deck takes the corner's models, supply and temperature} -body {
    set text [nivora::mh::capture_deck ss [file join $capture_cases mh_capture_plain.spice]]
    list [regexp -all -line {^\.include .*/parameters_fet_ss\.spice$} $text] \
        [regexp -all -line {^\.include .*/res_high__cap_high\.spice$} $text] \
        [regexp -all -line {^\.temp 100$} $text] [regexp -all -line {^Vvpwr vpwr 0 1.60$} $text] \
        [regexp -inline -line {^alter .*$} $text]
} -result {1 1 1 1 {{alter @vd[pwl] = [ 0 0 3.79e-09 0 3.8e-09 1.6 ]}}}

test mh_capture-deck-5 {ports are mapped by name in any order} -body {
    set text [nivora::mh::capture_deck tt [file join $capture_cases mh_capture_stuck.spice]]
    regexp -inline -line {^Xdut .*$} $text
} -result {{Xdut clk d vgnd vgnd vpwr vpwr q nivora__mh_dfxtp_1}}

test mh_capture-deck-6 {a cell lacking a port or with one too many fails} -body {
    set results {}
    foreach ports {{CLK D VPWR VGND VPB VNB} {CLK D Q VPWR VGND VPB VNB RESET_B}} {
        set netlist [capture_netlist ".subckt nivora__mh_dfxtp_1 $ports\n.ends\n"]
        lappend results [catch {nivora::mh::capture_deck tt $netlist} message] [string match {*has the ports*} $message]
    }
    set results
} -result {1 1 1 1}

test mh_capture-deck-7 {a missing netlist, a netlist without the cell and an unknown corner fail} -body {
    set other [capture_netlist ".subckt nivora__dfxtp_1 CLK D Q VPWR VGND VPB VNB\n.ends\n"]
    list [catch {nivora::mh::capture_deck tt [file join [scratch_dir] none.spice]} first] $first \
        [catch {nivora::mh::capture_deck tt $other} second] [string match {*holds no subcircuit nivora__mh_dfxtp_1} $second] \
        [catch {nivora::mh::capture_deck nokit [file join $capture_cases mh_capture_plain.spice]} third] \
        [string match {*unknown corner "nokit"*} $third]
} -match glob -result {1 {nivora::mh: no netlist */none.spice} 1 1 1 1}

# TABLE
test mh_capture-table-1 {a whole table gives every case with its samples} -body {
    set results [nivora::mh::read_table [capture_table 1.8] 1.8]
    list [dict keys $results] [dict get $results fall_1.5]
} -result {{rise_0.01 fall_0.01 rise_1.5 fall_1.5} {verdict pass q_before 1.8 q_after 0.0 q_end 0.0}}

test mh_capture-table-2 {a missing line fails} -body {
    list [catch {nivora::mh::read_table [capture_table 1.8 {} {rise_1.5/q_end}] 1.8} message] $message
} -match glob -result {1 {*lacks 1 measurement(s), the first rise_1.5/q_end}}

test mh_capture-table-3 {a garbled value and an empty one fail} -body {
    list [catch {nivora::mh::read_table [capture_table 1.8 {fall_0.01/q_after 1.8E-0x}] 1.8} first] $first \
        [catch {nivora::mh::read_table [capture_table 1.8 {fall_0.01/q_after {}}] 1.8} second] $second
} -match glob -result {1 {*is not "key value"*} 1 {*is not "key value"*}}

test mh_capture-table-4 {a case the deck did not plan fails} -body {
    set path [capture_table 1.8]
    set handle [open $path a]
    puts $handle "rise_0.5/q_after 1.8"
    close $handle
    list [catch {nivora::mh::read_table $path 1.8} message] $message
} -match glob -result {1 {*holds rise_0.5/q_after, which the deck did not plan}}

test mh_capture-table-5 {a transient that stopped early fails, one that reached the end passes} -body {
    list [catch {nivora::mh::read_table [capture_table 1.8 {fall_1.5/reached 7.9E-09}] 1.8} message] $message \
        [catch {nivora::mh::read_table [capture_table 1.8 {fall_1.5/reached 8.00001E-09}] 1.8}]
} -match glob -result {1 {*the transient fall_1.5 stopped at 7.9E-09 s of 8e-09 s} 0}

test mh_capture-table-6 {a table with no file fails} -body {
    list [catch {nivora::mh::read_table [file join [scratch_dir] table.txt] 1.8} message] $message
} -match glob -result {1 {*no table file*}}

# VERDICTS
# The band is 10% of the supply, 0.18 V at tt and 0.16 V at ss
test mh_capture-verdict-1 {Q just inside the band passes and just past it fails, rising and falling} -body {
    set results {}
    foreach vdd {1.8 1.6} {
        set high [expr {0.9 * $vdd}]
        set low [expr {0.1 * $vdd}]
        foreach q [list [expr {$high + 0.001}] [expr {$high - 0.001}]] {
            lappend results [nivora::mh::verdict 1 $vdd 0.0 $q $vdd] [nivora::mh::verdict 1 $vdd 0.0 $vdd $q]
        }
        foreach q [list [expr {$low - 0.001}] [expr {$low + 0.001}]] {
            lappend results [nivora::mh::verdict 0 $vdd $vdd $q 0.0] [nivora::mh::verdict 0 $vdd $vdd 0.0 $q]
        }
    }
    set results
} -result {pass pass fail fail pass pass fail fail pass pass fail fail pass pass fail fail}

test mh_capture-verdict-2 {one sample at each rail fails in either order} -body {
    list [nivora::mh::verdict 1 1.8 0.0 1.8 0.0] [nivora::mh::verdict 1 1.8 0.0 0.0 1.8] \
        [nivora::mh::verdict 0 1.8 1.8 1.8 0.0] [nivora::mh::verdict 0 1.8 1.8 0.0 1.8]
} -result {fail fail fail fail}

test mh_capture-verdict-3 {Q not at the opposite rail before the edge fails, just past the band either way} -body {
    list [nivora::mh::verdict 1 1.8 0.179 1.8 1.8] [nivora::mh::verdict 1 1.8 0.181 1.8 1.8] \
        [nivora::mh::verdict 0 1.8 1.621 0.0 0.0] [nivora::mh::verdict 0 1.8 1.619 0.0 0.0] \
        [nivora::mh::verdict 1 1.8 1.8 1.8 1.8]
} -result {pass fail pass fail fail}

test mh_capture-verdict-4 {a table's verdicts follow its samples} -body {
    set results [nivora::mh::read_table [capture_table 1.6 {rise_0.01/q_end 1.43 fall_1.5/q_after 0.17}] 1.6]
    lmap name [dict keys $results] {dict get $results $name verdict}
} -result {fail pass pass fail}

# NGSPICE
# The Tcl inside Magic has no clock command, which the session runner times
# its sessions with, so these runs go through tclsh
proc capture_run {netlist corners} {
    catch {exec tclsh [file join $::capture_cases mh_capture_run.tcl] $netlist [scratch_dir] $corners 2>@1} output
    return $output
}

test mh_capture-run-1 {a plain master-slave flip-flop captures every case at tt} -body {
    capture_run [file join $capture_cases mh_capture_plain.spice] tt
} -result {tt/rise_0.01 pass tt/fall_0.01 pass tt/rise_1.5 pass tt/fall_1.5 pass}

test mh_capture-run-2 {a master keeper that D cannot overcome fails every case at tt} -body {
    capture_run [file join $capture_cases mh_capture_stuck.spice] tt
} -result {tt/rise_0.01 fail tt/fall_0.01 fail tt/rise_1.5 fail tt/fall_1.5 fail}

test mh_capture-run-3 {an ngspice error is an error, not a fail} -body {
    set text [string map {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_nokit} \
        [nivora::char::read_file [file join $capture_cases mh_capture_plain.spice]]]
    capture_run [capture_netlist $text] tt
} -match glob -result {failed: nivora::char: ngspice failed on capture at tt: Error: *}

test mh_capture-cli-1 {the command prints a line a corner and case and exits 1 on a fail} -body {
    set status [catch {exec tclsh [file join $root studies mh capture.tcl] \
        [file join $capture_cases mh_capture_stuck.spice] [scratch_dir]} output options]
    set lines [lrange [split $output \n] 0 end-1]
    list $status [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] end] [llength $lines] \
        [lmap line $lines {lrange $line 0 2}]
} -result {1 1 {child process exited abnormally} 8 {{tt rise_0.01 fail} {tt fall_0.01 fail} {tt rise_1.5 fail} {tt fall_1.5 fail} {ss rise_0.01 fail} {ss fall_0.01 fail} {ss rise_1.5 fail} {ss fall_1.5 fail}}}

test mh_capture-cli-2 {the command exits 2 when it cannot run} -body {
    set status [catch {exec tclsh [file join $root studies mh capture.tcl] [file join [scratch_dir] none.spice] \
        [scratch_dir]} output options]
    list $status [lindex [dict get $options -errorcode] 2] $output
} -match glob -result {1 2 {capture: nivora::mh: no netlist */none.spice}}
