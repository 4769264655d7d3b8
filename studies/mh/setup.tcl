source [file join [file dirname [file dirname [file normalize [info script]]]] session.tcl]

namespace eval nivora::mh::setup {
    # Times in ns. CLK rises once to set Q to D's old level, then the
    # capturing edge has its 50% point at edge.
    variable edge 2.0
    variable data_ramp 0.05         ;# D, 0 to 100%
    variable window {-0.3 1.2}      ;# D's 50% before CLK's 50%, missed end last
    variable steps 22
    variable largest_step 2e-12     ;# s
    variable load 5                 ;# fF on Q
    variable settle 2.4             ;# Q read this long after the edge
}

proc nivora::mh::setup::seconds {ns} {
    return [format %.6g [expr {$ns * 1e-9}]]
}

# The tipping offset of D against CLK by bisection, in one ngspice process.
# direction is rise or fall, clock_ramp the CLK edge in ns (0 to 100%).
proc nivora::mh::setup::deck {corner_name netlist clock_ramp direction} {
    variable edge
    variable window
    variable steps
    variable load
    if {$direction ni {rise fall}} {
        error "nivora::mh::setup: a D edge \"$direction\": use rise or fall"
    }
    if {![nivora::char::is_number $clock_ramp] || $clock_ramp <= 0} {
        error "nivora::mh::setup: a CLK edge of \"$clock_ramp\" ns"
    }
    if {![file exists $netlist]} {
        error "nivora::mh::setup: no netlist $netlist"
    }
    set corner [nivora::char::corner $corner_name]
    set vdd [format %.6g [dict get $corner vdd]]
    lassign [expr {$direction eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] before after
    set text [nivora::study::cut_subckt [nivora::char::read_file $netlist] nivora__mh_dfxtp_1 $netlist]
    set lines [list "* setup of nivora__mh_dfxtp_1 at $corner_name, CLK edge $clock_ramp ns, D $direction: written by studies/mh/setup.tcl"]
    lappend lines {*}[nivora::char::model_lines $corner_name] ".temp [dict get $corner temp]" \
        ".include [file normalize $netlist]" "Vvpwr vpwr 0 $vdd" "Vvgnd vgnd 0 0" \
        "Vclk clk 0 pwl(0 0 0.2n 0 0.25n $vdd 0.8n $vdd 0.85n 0 [seconds [expr {$edge - $clock_ramp / 2.0}]] 0 [seconds [expr {$edge + $clock_ramp / 2.0}]] $vdd)" \
        "Vd d 0 pwl(0 $before 1n $before 1.1n $before 6n $before)" \
        [nivora::study::instance Xdut $text nivora__mh_dfxtp_1] \
        "Cq q vgnd ${load}f" ".control" "set noaskquit" "shell rm -f table.txt" \
        "let low = [seconds [lindex $window 0]]" "let high = [seconds [lindex $window 1]]" \
        "let x = 0" "let qf = 0" "let dw = vector(8)" \
        "let dw\[0\] = 0" "let dw\[1\] = $before" "let dw\[3\] = $before" "let dw\[5\] = $after" \
        "let dw\[6\] = 6e-9" "let dw\[7\] = $after" "let step = 0"
    foreach end {low high} {
        lappend lines "let x = $end" {*}[trial_lines $before $after $vdd] "echo \"setup/$end \$&qf\" >> table.txt"
    }
    lappend lines "while step < [expr {$steps - 0.5}]" "let x = (low + high) / 2" \
        {*}[trial_lines $before $after $vdd] \
        "if abs(qf - $after) < [format %.6g [expr {0.1 * $vdd}]]" "let high = x" "else" "let low = x" "end" \
        "let step = step + 1" "end" \
        "let x = (low + high) / 2" "echo \"setup/offset \$&x\" >> table.txt" ".endc" ".end"
    return "[join $lines \n]\n"
}

proc nivora::mh::setup::trial_lines {before after vdd} {
    variable edge
    variable data_ramp
    variable largest_step
    variable settle
    set half [seconds [expr {$data_ramp / 2.0}]]
    return [list "let dw\[2\] = [seconds $edge] - x - $half" "let dw\[4\] = [seconds $edge] - x + $half" \
        "alter @vd\[pwl\] = dw" "tran $largest_step [seconds [expr {$edge + $settle + 0.1}]]" \
        "meas tran m_q find v(q) at=[seconds [expr {$edge + $settle}]]" "let qf = m_q" "destroy all"]
}

# Setup in ps: how long before CLK's 50% D's 50% must come to be taken.
# Both window ends must give the expected verdicts.
proc nivora::mh::setup::read_result {path vdd direction} {
    set table [nivora::char::check_keys $path [nivora::char::parse_table $path] {setup/low setup/high setup/offset}]
    set after [expr {$direction eq "rise" ? $vdd : 0.0}]
    if {abs([dict get $table setup/high] - $after) >= 0.1 * $vdd} {
        error "nivora::mh::setup: $path: D was not taken even at the early end of the window"
    }
    if {abs([dict get $table setup/low] - $after) < 0.1 * $vdd} {
        error "nivora::mh::setup: $path: D was taken even at the late end of the window"
    }
    return [expr {1e12 * [dict get $table setup/offset]}]
}

proc nivora::mh::setup::measure {netlist folder corner_name clock_ramp direction} {
    file mkdir $folder
    nivora::char::write_file [file join $folder deck.sp] [deck $corner_name $netlist $clock_ramp $direction]
    file delete [file join $folder table.txt]
    nivora::char::run_ngspice $folder "setup at $corner_name"
    return [read_result [file join $folder table.txt] [dict get [nivora::char::corner $corner_name] vdd] $direction]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh studies/mh/setup.tcl NETLIST FOLDER CORNER CLOCK_RAMP_NS rise|fall"
        exit 2
    }
    if {[catch {nivora::mh::setup::measure {*}$argv} setup]} {
        puts stderr "setup: $setup"
        exit 2
    }
    puts [format "setup %.1f ps" $setup]
}
