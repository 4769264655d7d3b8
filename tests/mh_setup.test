source [file join [file dirname [info script]] helpers.tcl]
source [file join $root studies mh setup.tcl]
source [file join $root studies mh estimate.tcl]

set setup_cases [file join [file dirname [info script]] cases]

proc setup_netlist {} {
    set path [file join [scratch_dir] cell.cdl]
    nivora::char::write_file $path [nivora::char::read_file [file join $::setup_cases mh_capture_plain.spice]]
    return $path
}

# A table as the deck writes it, with changes
proc setup_table {changes} {
    set path [file join [scratch_dir] table.txt]
    set table [dict merge {setup/low 0.0 setup/high 1.6 setup/offset 1.234e-10} $changes]
    set lines {}
    dict for {key value} $table {
        if {$value ne "drop"} {
            lappend lines "$key $value"
        }
    }
    nivora::char::write_file $path "[join $lines \n]\n"
    return $path
}

# DECK
test mh-setup-1 {the deck bisects the offset between the window's ends with the kit's models} -body {
    set deck [nivora::mh::setup::deck ss [setup_netlist] 1.5 rise]
    list [regexp {let low = -3e-10} $deck] [regexp {let high = 1.2e-09} $deck] [regexp {while step < 21.5} $deck] \
        [regexp -all {alter @vd\[pwl\] = dw} $deck] [regexp {\.temp 100} $deck] \
        [regexp {Vclk clk 0 pwl\(0 0 0.2n 0 0.25n 1.6 0.8n 1.6 0.85n 0 1.25e-09 0 2.75e-09 1.6\)} $deck]
} -result {1 1 1 3 1 1}

test mh-setup-2 {a bad edge, a bad ramp, a missing netlist and an unknown corner fail} -body {
    set netlist [setup_netlist]
    set results {}
    foreach arguments [list [list tt $netlist 0.05 up] [list tt $netlist 0 rise] [list tt none.cdl 0.05 rise] \
            [list nokit $netlist 0.05 rise]] pattern {{*use rise or fall} {*a CLK edge of "0" ns} {*no netlist none.cdl} {*unknown corner "nokit"*}} {
        lappend results [catch {nivora::mh::setup::deck {*}$arguments} message] [string match $pattern $message]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

# RESULTS
test mh-setup-3 {the offset comes back in ps for D rising and falling} -body {
    list [format %.1f [nivora::mh::setup::read_result [setup_table {}] 1.6 rise]] \
        [format %.1f [nivora::mh::setup::read_result [setup_table {setup/low 1.6 setup/high 0.0}] 1.6 fall]]
} -result {123.4 123.4}

test mh-setup-4 {window ends with the wrong verdict fail, and one just inside the 10% band passes} -body {
    set results {}
    foreach changes {{setup/high 1.44} {setup/low 1.45}} pattern {{*not taken even at the early end*} {*taken even at the late end*}} {
        lappend results [catch {nivora::mh::setup::read_result [setup_table $changes] 1.6 rise} message] \
            [string match $pattern $message]
    }
    foreach changes {{setup/high 1.45} {setup/low 1.44}} {
        lappend results [catch {nivora::mh::setup::read_result [setup_table $changes] 1.6 rise}]
    }
    set results
} -result {1 1 1 1 0 0}

test mh-setup-5 {a missing or garbled line fails} -body {
    list [catch {nivora::mh::setup::read_result [setup_table {setup/offset drop}] 1.6 rise} one] \
        [catch {nivora::mh::setup::read_result [setup_table {setup/offset 1.2e-10x}] 1.6 rise} two] \
        [string match {*lacks 1 measurement*} $one]
} -result {1 1 1}

# The Tcl inside Magic has no clock command, which the ngspice runner times
# its runs with, so the runs go through tclsh
proc setup_run {netlist corner ramp direction} {
    catch {exec tclsh [file join $::setup_cases mh_setup_run.tcl] $netlist [scratch_dir] $corner $ramp $direction 2>@1} output
    return $output
}

# The characteriser searches up to 0.43 ns either side of the clock edge
test mh-miss-1 {keeper_c2mos takes a rising D within 0.43 ns of a slow CLK edge at ss} -body {
    set saved $nivora::mh::candidates
    try {
        source [file join $root studies mh candidates.tcl]
        set netlist [file join [scratch_dir] keeper_c2mos.cdl]
        nivora::char::write_file $netlist [dict get [nivora::mh::candidate_texts keeper_c2mos] estimated]
    } finally {
        set nivora::mh::candidates $saved
    }
    set setup [setup_run $netlist ss 1.5 rise]
    listed_miss miss:mh_setup_slow_clock [expr {[string is double -strict $setup] && $setup <= 430.0}] 1
} -result {listed as miss:mh_setup_slow_clock}
