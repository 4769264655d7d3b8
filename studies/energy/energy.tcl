source [file join [file dirname [file dirname [file normalize [info script]]]] session.tcl]

namespace eval nivora::energy {
    # Clock, times in ns. CLK rises at start + k period and falls half a
    # period later, when D moves. Cycle k runs from k period to (k + 1) period,
    # so every count starts and ends 1 ns clear of any edge.
    variable period 4.0
    variable rise 1.0
    variable settling 1             ;# cycles run before the count
    variable cycles 10
    variable ramp 0.02              ;# ns, 0 to 100% of each source edge
    variable largest_step 5e-12     ;# s
    variable load 5                 ;# fF on Q
    variable options "reltol=1e-4 abstol=1e-14"

    # Supplies: the cell's own, and each driver with its unloaded twin
    variable supplies {cell vvpwr clk vvclk clk_twin vvclk_twin d vvd d_twin vvd_twin}

    # A twin may draw this much more than its loaded driver before the run
    # fails. With D held the two D drivers differ by under 0.0003 fJ, so
    # the floor stands well above the solver's spread.
    variable twin_floor 0.01        ;# fJ a cycle

    # Q must sit within this fraction of the supply from its rail
    variable level_margin 0.1

    # Second check: inv_1 on a known capacitor
    variable cv2_cell nivora__inv_1
    variable cv2_load 100           ;# fF
    variable cv2_supplies {inverter vvinv inverter_twin vvinv_twin}

    # Sessions: label, cell, source, stages. kit is the reference of the
    # locked rows. mh_dfxtp_1 runs from whichever netlist signoff gives, its
    # schematic until it is drawn.
    variable netlists {
        mh        nivora__mh_dfxtp_1       signoff   1
        dfxtp     nivora__dfxtp_1          extracted 1
        kit       sky130_fd_sc_hd__dfxtp_1 extracted 1
        kit_spice sky130_fd_sc_hd__dfxtp_1 plain     1
        sync2     nivora__sync2_1          extracted 2
    }
    variable activities {0 1}
}

interp alias {} nivora::energy::seconds {} nivora::char::seconds

# D held low (0) or moving at every falling CLK edge (1), first up
proc nivora::energy::d_level {activity ns} {
    variable period
    variable rise
    if {$activity == 0} {
        return 0
    }
    set moves [expr {int(floor(($ns - $rise - $period / 2.0) / $period)) + 1}]
    return [expr {$moves > 0 && $moves % 2 == 1 ? 1 : 0}]
}

# Q at the end of each counted cycle holds D from the rising edge one stage
# back, that cycle's own for a flip-flop
proc nivora::energy::q_levels {activity {stages 1}} {
    variable period
    variable rise
    variable settling
    variable cycles
    set levels {}
    for {set k $settling} {$k < $settling + $cycles} {incr k} {
        lappend levels [d_level $activity [expr {($k + 1 - $stages) * $period + $rise}]]
    }
    return $levels
}

proc nivora::energy::window {} {
    variable period
    variable settling
    variable cycles
    return [list [expr {$settling * $period}] [expr {($settling + $cycles) * $period}]]
}

# DECK
proc nivora::energy::planned_keys {supplies samples} {
    variable cycles
    variable settling
    set keys {reached}
    for {set k $settling} {$k < $settling + $cycles} {incr k} {
        foreach name [concat $supplies $samples] {
            lappend keys cycle/$k/$name
        }
    }
    return $keys
}

# Voltages watched in each counted cycle: a name, the node, the time into
# the cycle in ns (or max or min over it), and the logic level expected
# there in every cycle
proc nivora::energy::flop_samples {activity {stages 1}} {
    variable period
    return [dict create q [dict create node q at $period levels [q_levels $activity $stages]]]
}

# The drivers invert, so each source is the complement of its pin
proc nivora::energy::pulse {delay width period vdd} {
    variable ramp
    set words [list [format %.6g $vdd] 0 [seconds [expr {$delay - $ramp / 2.0}]] [seconds $ramp] [seconds $ramp] \
        [seconds [expr {$width - $ramp}]] [seconds $period]]
    return "pulse([join $words { }])"
}

proc nivora::energy::source_lines {activity vdd} {
    variable period
    variable rise
    set clock "Vclkin clkin 0 [pulse $rise [expr {$period / 2.0}] $period $vdd]"
    if {$activity == 0} {
        return [list $clock "Vdin din 0 [format %.6g $vdd]"]
    }
    return [list $clock "Vdin din 0 [pulse [expr {$rise + $period / 2.0}] $period [expr {2.0 * $period}] $vdd]"]
}

proc nivora::energy::supply_lines {vdd} {
    variable supplies
    set lines {}
    foreach {name source} $supplies {
        set net [string range $source 1 end]
        lappend lines "[string toupper $source 0 0] $net 0 [format %.6g $vdd]"
    }
    return $lines
}

# One charge a supply and cycle, as drawn from it, and each sample
proc nivora::energy::measure_lines {supplies samples} {
    variable period
    variable settling
    variable cycles
    set lines {}
    for {set k $settling} {$k < $settling + $cycles} {incr k} {
        set from [seconds [expr {$k * $period}]]
        set to [seconds [expr {($k + 1) * $period}]]
        foreach {name source} $supplies {
            lappend lines "meas tran m_$name integ i($source) from=$from to=$to" \
                "echo \"cycle/$k/$name \$&m_$name\" >> table.txt"
        }
        dict for {name sample} $samples {
            set node [dict get $sample node]
            if {[dict get $sample at] in {max min}} {
                set measure "[dict get $sample at] v($node) from=$from to=$to"
            } else {
                set measure "find v($node) at=[seconds [expr {$k * $period + [dict get $sample at]}]]"
            }
            lappend lines "meas tran m_$name $measure" \
                "echo \"cycle/$k/$name \$&m_$name\" >> table.txt"
        }
    }
    return $lines
}

proc nivora::energy::control_lines {measures} {
    variable largest_step
    lassign [window] -> stop
    return [list ".control" "set noaskquit" "shell rm -f table.txt" \
        "tran 1e-12 [seconds $stop] 0 $largest_step" \
        "let reached = time\[length(time) - 1\]" "echo \"reached \$&reached\" >> table.txt" \
        {*}$measures ".endc" ".end"]
}

proc nivora::energy::deck {label cell text dut header vdd activity {stages 1}} {
    variable load
    variable options
    variable supplies
    set lines [list "* energy session $label, $cell, activity $activity: written by studies/energy/energy.tcl" \
        ".include $header" [nivora::study::driver_text] ".include $dut" \
        {*}[supply_lines $vdd] "Vvgnd vgnd 0 0" {*}[source_lines $activity $vdd] \
        "Xclk clkin clk vclk vgnd drv" "Xclk_twin clkin clk_twin vclk_twin vgnd drv" \
        "Xd din d vd vgnd drv" "Xd_twin din d_twin vd_twin vgnd drv" \
        [nivora::study::instance Xdut $text $cell] \
        "Cq q vgnd ${load}f" ".options $options" {*}[control_lines [measure_lines $supplies [flop_samples $activity $stages]]]]
    return [join $lines \n]\n
}

# inv_1 follows CLK's driver onto the capacitor, beside a twin with no load.
# 100 fF takes inv_1 most of each phase to charge, so the swing of its
# output in each cycle goes into a second comparison.
proc nivora::energy::cv2_samples {} {
    variable cycles
    return [dict create \
        high [dict create node y at max levels [lrepeat $cycles 1]] \
        low [dict create node y at min levels [lrepeat $cycles 0]]]
}

proc nivora::energy::cv2_deck {cell text dut header vdd} {
    variable cv2_load
    variable cv2_supplies
    variable options
    set level [format %.6g $vdd]
    set lines [list "* energy second check, $cell on ${cv2_load} fF: written by studies/energy/energy.tcl" \
        ".include $header" [nivora::study::driver_text] ".include $dut" \
        "Vvclk vclk 0 $level" "Vvinv vinv 0 $level" "Vvinv_twin vinv_twin 0 $level" "Vvgnd vgnd 0 0" \
        [lindex [source_lines 0 $vdd] 0] "Xclk clkin clk vclk vgnd drv" \
        [nivora::study::instance Xinv $text $cell {A clk Y y VPWR vinv VPB vinv}] \
        [nivora::study::instance Xinv_twin $text $cell {A clk Y y_twin VPWR vinv_twin VPB vinv_twin}] \
        "Cload y vgnd ${cv2_load}f" ".options $options" \
        {*}[control_lines [measure_lines $cv2_supplies [cv2_samples]]]]
    return [join $lines \n]\n
}

# RESULTS
# ngspice gives a supply's current into its positive node, so a supply
# that delivers charge integrates below zero. Charges come back in fC as
# drawn from each supply, and samples in V, each a list over the cycles.
proc nivora::energy::read_table {path vdd supplies samples} {
    variable level_margin
    variable settling
    set table [nivora::char::check_keys $path [nivora::char::parse_table $path] \
        [planned_keys [dict keys $supplies] [dict keys $samples]]]
    lassign [window] -> stop
    if {[dict get $table reached] < [seconds $stop] - 1e-13} {
        error "nivora::energy: $path: the transient stopped at [dict get $table reached] s"
    }
    set drawn [dict create]
    set levels [dict create]
    dict for {key value} $table {
        lassign [split $key /] group k name
        if {$group ne "cycle"} {
            continue
        }
        if {[dict exists $samples $name]} {
            set sample [dict get $samples $name]
            set level [lindex [dict get $sample levels] [expr {$k - $settling}]]
            if {abs($value - ($level ? $vdd : 0.0)) > $level_margin * $vdd} {
                set at [dict get $sample at]
                set when [expr {$at in {max min} ? "as its $at in cycle $k" : "at $at ns into cycle $k"}]
                error "nivora::energy: $path: [dict get $sample node] was $value V $when, where it should be [expr {$level ? "high" : "low"}]"
            }
            dict lappend levels $name $value
            continue
        }
        dict lappend drawn $name [expr {-1e15 * $value}]
    }
    return [dict create drawn $drawn samples $levels]
}

# fJ a cycle from the charges of one session
proc nivora::energy::energies {drawn vdd label} {
    variable twin_floor
    foreach name {cell clk clk_twin d d_twin} {
        if {![dict exists $drawn $name]} {
            error "nivora::energy: $label has no charges of the supply $name"
        }
    }
    set count [llength [dict get $drawn cell]]
    set cycle 0
    foreach charge [dict get $drawn cell] {
        incr cycle
        if {$charge <= 0} {
            error "nivora::energy: $label: the cell's supply took back [format %.4g [expr {-$charge}]] fC in counted cycle $cycle, so its current was read the wrong way or the cell is not powered"
        }
    }
    set result [dict create cell [expr {$vdd * [sum [dict get $drawn cell]] / $count}]]
    foreach pin {clk d} {
        set loaded [expr {$vdd * [sum [dict get $drawn $pin]] / $count}]
        set twin [expr {$vdd * [sum [dict get $drawn ${pin}_twin]] / $count}]
        if {$twin - $loaded > $twin_floor} {
            error [format "nivora::energy: %s: the unloaded %s driver drew %.4g fJ a cycle, more than its loaded twin's %.4g fJ" \
                $label [string toupper $pin] $twin $loaded]
        }
        dict set result $pin [expr {$loaded - $twin}]
    }
    dict set result total [expr {[dict get $result cell] + [dict get $result clk] + [dict get $result d]}]
    return $result
}

proc nivora::energy::sum {values} {
    return [tcl::mathop::+ 0.0 {*}$values]
}

# Signed, in percent of C V², and of C V times the swing the samples saw
proc nivora::energy::cv2_difference {drawn samples vdd} {
    variable cv2_load
    foreach name {inverter inverter_twin} {
        if {![dict exists $drawn $name]} {
            error "nivora::energy: the second check has no charges of the supply $name"
        }
    }
    foreach name {high low} {
        if {![dict exists $samples $name]} {
            error "nivora::energy: the second check has no $name samples of the output"
        }
    }
    set count [llength [dict get $drawn inverter]]
    set energy [expr {$vdd * ([sum [dict get $drawn inverter]] - [sum [dict get $drawn inverter_twin]]) / $count}]
    set swing [expr {([sum [dict get $samples high]] - [sum [dict get $samples low]]) / $count}]
    set expected [expr {$cv2_load * $vdd * $vdd}]
    set swung [expr {$cv2_load * $vdd * $swing}]
    return [dict create energy $energy expected $expected difference [expr {100.0 * ($energy - $expected) / $expected}] \
        swing $swing swing_difference [expr {100.0 * ($energy - $swung) / $swung}]]
}

# BENCH
proc nivora::energy::prepare {signoff} {
    variable netlists
    variable activities
    variable cv2_cell
    set inputs [nivora::study::bench_inputs $signoff]
    dict with inputs {}
    set jobs {}
    set plan [dict create]
    foreach {label cell kind stages} $netlists {
        set kind [nivora::study::netlist_kind $kind $netlist_text $cell $netlist]
        set cell_text [nivora::study::cell_text $kind $cell $netlist_text $netlist]
        foreach activity $activities {
            set session ${label}_a$activity
            set folder [file normalize [file join $dir energy_$session]]
            file mkdir $folder
            set dut [nivora::study::dut_file $kind $netlist $folder $cell $cell_text studies/energy/energy.tcl]
            nivora::study::write_file [file join $folder deck.sp] [deck $session $cell $cell_text $dut $header $vdd $activity $stages]
            lappend jobs [dict create label $session folder $folder]
            dict set plan $session [dict create label $label cell $cell kind $kind activity $activity \
                stages $stages folder $folder]
        }
    }
    set cell_text [nivora::study::check_extracted $netlist_text $cv2_cell $netlist]
    set folder [file normalize [file join $dir energy_cv2]]
    file mkdir $folder
    nivora::study::write_file [file join $folder deck.sp] [cv2_deck $cv2_cell $cell_text $netlist $header $vdd]
    lappend jobs [dict create label cv2 folder $folder]
    return [dict create jobs $jobs plan $plan cv2 $folder vdd $vdd]
}

# results: session label to its energies
proc nivora::energy::figures {results cv2} {
    variable netlists
    variable activities
    set figures {}
    foreach {label cell kind stages} $netlists {
        foreach activity $activities {
            set session ${label}_a$activity
            if {![dict exists $results $session]} {
                error "nivora::energy: no energies for the session $session"
            }
            set energy [dict get $results $session]
            lappend figures ${session}_fj [dict get $energy total] ${session}_cell_fj [dict get $energy cell] \
                ${session}_clk_fj [dict get $energy clk] ${session}_d_fj [dict get $energy d]
        }
    }
    # sync2_1 stands against two kit flip-flops in a chain
    foreach {name numerator count} {mh_over_kit mh 1  dfxtp_over_kit dfxtp 1  kit_spice_over_kit kit_spice 1
                                     sync2_over_two_kit sync2 2} {
        foreach activity $activities {
            set reference [dict get $results kit_a$activity total]
            if {$reference <= 0} {
                error "nivora::energy: the kit cell's energy at activity $activity is $reference fJ"
            }
            lappend figures ${name}_a$activity [expr {[dict get $results ${numerator}_a$activity total] / ($count * $reference)}]
        }
    }
    # The locked row bounds the error from above only, so it is printed
    # without its sign, and the signed difference beside it.
    lappend figures cv2_fj [dict get $cv2 energy] cv2_expected_fj [dict get $cv2 expected] \
        cv2_difference_pct [dict get $cv2 difference] cv2_error_pct [expr {abs([dict get $cv2 difference])}] \
        cv2_swing_v [dict get $cv2 swing] cv2_swing_difference_pct [dict get $cv2 swing_difference]
    return $figures
}

proc nivora::energy::run {} {
    set signoff [nivora::study::signoff_env]
    set prepared [prepare $signoff]
    set seconds [nivora::study::run_sessions [dict get $prepared jobs]]
    set vdd [dict get $prepared vdd]
    set results [dict create]
    dict for {session entry} [dict get $prepared plan] {
        set path [file join [dict get $entry folder] table.txt]
        set read [read_table $path $vdd $nivora::energy::supplies \
            [flop_samples [dict get $entry activity] [dict get $entry stages]]]
        dict set results $session [energies [dict get $read drawn] $vdd $session]
    }
    set path [file join [dict get $prepared cv2] table.txt]
    set read [read_table $path $vdd $nivora::energy::cv2_supplies [cv2_samples]]
    set cv2 [cv2_difference [dict get $read drawn] [dict get $read samples] $vdd]
    set lines {}
    foreach {name value} [figures $results $cv2] {
        lappend lines [nivora::study::figure_line $name $value]
    }
    nivora::study::write_file [file join [dict get $signoff SIGNOFF_DIR] energy_figures.txt] "[join $lines \n]\n"
    nivora::study::write_file [file join [dict get $signoff SIGNOFF_DIR] energy_sessions.txt] \
        [nivora::study::sessions_text [dict get $prepared plan]]
    set timing [join [lmap {label s} $seconds {format "%s %.0f s" $label $s}] ", "]
    return [dict create lines $lines timing $timing]
}

proc nivora::energy::main {} {
    if {[catch {run} outcome]} {
        puts stderr "energy: $outcome"
        return 1
    }
    puts [join [dict get $outcome lines] \n]
    puts stderr "energy: sessions [dict get $outcome timing]"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [nivora::energy::main]
}
