source [file join [file dirname [info script]] helpers.tcl]
source [file join $root char crosscheck.tcl]

set crosscheck_netlist [file join [file dirname [info script]] cases crosscheck_inv.spice]

proc crosscheck_passes {liberty estimate} {
    dict get [nivora::crosscheck::compare $liberty $estimate] pass
}

proc crosscheck_currents {lines} {
    set path [file join [scratch_dir] currents.txt]
    nivora::char::write_file $path "[join $lines \n]\n"
    return $path
}

set crosscheck_good {
    {pulldown_full 0.000296153}
    {pulldown_half 0.000262987}
    {pullup_full 0.000133735}
    {pullup_half 0.000109226}
}

# A library with one row of cell_rise and cell_fall, on indices that differ
# from the characteriser's grid
proc crosscheck_liberty {{changes {}}} {
    set text {library ("crosscheck") {
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    cell ("nivora__inv_1") {
        pin ("Y") {
            direction : output;
            timing () {
                related_pin : "A";
                cell_rise ("delay_1x6") {
                    index_1("0.03");
                    index_2("0.001, 0.002, 0.004, 0.008, 0.016, 0.05");
                    values("0.1, 0.2, 0.3, 0.4, 0.5, 0.52");
                }
                cell_fall ("delay_1x6") {
                    index_1("0.03");
                    index_2("0.001, 0.002, 0.004, 0.008, 0.016, 0.05");
                    values("0.05, 0.1, 0.15, 0.2, 0.25, 0.23");
                }
            }
        }
    }
}
}
    set path [file join [scratch_dir] crosscheck.lib]
    nivora::char::write_file $path [string map $changes $text]
    return $path
}

# THE 25% LIMIT
test crosscheck-1 {just inside 25% passes, with either value the greater} -body {
    list [crosscheck_passes 200.0 249.8] [crosscheck_passes 200.0 150.2] \
        [crosscheck_passes 160.1 200.0] [crosscheck_passes 266.5 200.0]
} -result {1 1 1 1}

test crosscheck-2 {just past 25% fails, with either value the greater} -body {
    list [crosscheck_passes 200.0 250.2] [crosscheck_passes 200.0 149.8] \
        [crosscheck_passes 159.9 200.0] [crosscheck_passes 266.8 200.0]
} -result {0 0 0 0}

test crosscheck-3 {the percentage is taken on the Liberty value} -body {
    lmap pair {{200.0 250.0} {250.0 200.0}} {
        format %.1f [dict get [nivora::crosscheck::compare {*}$pair] percent]
    }
} -result {25.0 -20.0}

test crosscheck-4 {a factor of 2 either way fails} -body {
    list [crosscheck_passes 524.5 1049.0] [crosscheck_passes 524.5 262.2] \
        [crosscheck_passes 231.2 462.4] [crosscheck_passes 231.2 115.6]
} -result {0 0 0 0}

test crosscheck-5 {a value that is not a number is refused} -body {
    list [catch {nivora::crosscheck::compare 524.5 {}} message] $message \
        [catch {nivora::crosscheck::compare nan 524.5}]
} -result {1 {crosscheck: "" is not a number} 1}

test crosscheck-6 {a Liberty value of 0 is refused} -body {
    catch {nivora::crosscheck::compare 0 1.0}
} -result 1

# VERDICT
test crosscheck-7 {swapped rise and fall fail} -body {
    set outcome [nivora::crosscheck::verdict "inv_1 tt" {cell_rise 524.5 cell_fall 231.2} {cell_rise 231.2 cell_fall 524.5}]
    list [dict get $outcome pass] [lindex [dict get $outcome lines] end]
} -result {0 {crosscheck inv_1 tt: FAIL}}

test crosscheck-8 {close figures pass and print both ratios} -body {
    set outcome [nivora::crosscheck::verdict "inv_1 tt" {cell_rise 524.5 cell_fall 231.2} {cell_rise 515.7 cell_fall 228.1}]
    list [dict get $outcome pass] [dict get $outcome lines]
} -result {1 {{crosscheck inv_1 tt cell_rise: Liberty 524.5 ps, hand RC 515.7 ps, -1.7% (limit 25%)} {crosscheck inv_1 tt cell_fall: Liberty 231.2 ps, hand RC 228.1 ps, -1.3% (limit 25%)} {crosscheck inv_1 tt cell_rise/cell_fall: Liberty 2.27, hand RC 2.26} {crosscheck inv_1 tt: PASS}}}

test crosscheck-9 {one edge a factor of 2 off fails} -body {
    dict get [nivora::crosscheck::verdict "inv_1 tt" {cell_rise 524.5 cell_fall 231.2} {cell_rise 515.7 cell_fall 456.2}] pass
} -result 0

# HAND RC
# 0.69 * 4000 ohm * 0.1 pF = 276 ps, and 0.05 ns / 4 = 12.5 ps
test crosscheck-10 {the estimate adds a quarter of the ramp to 0.69 RC} -body {
    format %.3f [nivora::crosscheck::estimate 4000.0 0.1 0.05]
} -result 288.500

# (1.8 V / 300 uA + 0.9 V / 250 uA) / 2 = (6000 + 3600) / 2 ohm
test crosscheck-11 {the resistance is the mean of V/I at the two ends of the swing} -body {
    format %.3f [nivora::crosscheck::resistance 1.8 300e-6 250e-6]
} -result 4800.000

test crosscheck-12 {a zero or negative current fails} -body {
    list [catch {nivora::crosscheck::resistance 1.8 0 250e-6} message] $message \
        [catch {nivora::crosscheck::resistance 1.8 300e-6 -250e-6}]
} -result {1 {crosscheck: drive current 0 A is not positive} 1}

test crosscheck-13 {a current that is not a number fails} -body {
    catch {nivora::crosscheck::resistance 1.8 {} 250e-6}
} -result 1

# SELF-LOAD
test crosscheck-14 {the self-load sums the capacitors on Y and leaves the others out} -body {
    format %.3e [nivora::crosscheck::self_load [nivora::char::read_file $crosscheck_netlist] nivora__inv_1 Y]
} -result 6.500e-16

test crosscheck-15 {a netlist with no capacitor on Y fails} -body {
    list [catch {nivora::crosscheck::self_load [nivora::char::read_file $crosscheck_netlist] nivora__inv_open Y} message] $message
} -result {1 {crosscheck: no capacitor on Y in nivora__inv_open}}

test crosscheck-16 {a capacitor line with a garbled value fails} -body {
    set text [string map {{Cw2 VGND Y 2e-16} {Cw2 VGND Y 2e-1b}} [nivora::char::read_file $crosscheck_netlist]]
    list [catch {nivora::crosscheck::self_load $text nivora__inv_1 Y} message] $message
} -result {1 {crosscheck: capacitor line can't be read: Cw2 VGND Y 2e-1b}}

test crosscheck-17 {a netlist without the cell fails} -body {
    list [catch {nivora::crosscheck::self_load [nivora::char::read_file $crosscheck_netlist] nivora__nokit Y} message] $message
} -result {1 {crosscheck: the netlist holds no subcircuit nivora__nokit}}

# DC RESULTS
# The currents file is read by nivora::char::read_table, whose refusals are
# tested in char.test.
test crosscheck-18 {currents are read by name} -body {
    nivora::char::read_table [crosscheck_currents $crosscheck_good] $nivora::crosscheck::currents
} -result {pulldown_full 0.000296153 pulldown_half 0.000262987 pullup_full 0.000133735 pullup_half 0.000109226}

# LIBERTY POINT
test crosscheck-24 {the point takes its slew and load from the table's own indices} -body {
    set figures [nivora::crosscheck::liberty_point [crosscheck_liberty]]
    lmap name {slew load ramp cell_rise cell_fall} {format %.4g [dict get $figures $name]}
} -result {0.03 0.05 0.05 520 230}

test crosscheck-25 {a delay threshold other than 50% fails} -body {
    list [catch {nivora::crosscheck::liberty_point [crosscheck_liberty {{output_threshold_pct_fall : 50.0} {output_threshold_pct_fall : 40.0}}]} message] $message
} -match glob -result {1 {crosscheck: * sets output_threshold_pct_fall to "40.0", and the hand figure needs 50}}

test crosscheck-26 {cell_rise and cell_fall on different indices fail} -body {
    set changes [list "cell_fall (\"delay_1x6\") \{" "cell_fall (\"delay_1x6\") \{ index_1(\"0.04\");"]
    catch {nivora::crosscheck::liberty_point [crosscheck_liberty $changes]}
} -result 1

test crosscheck-27 {a table without the point fails} -body {
    catch {nivora::crosscheck::liberty_point [crosscheck_liberty {{, 0.05")} {")}}]}
} -result 1

test crosscheck-28 {a missing Liberty file fails} -body {
    list [catch {nivora::crosscheck::liberty_point [file join [scratch_dir] nokit.lib]} message] \
        [string match "crosscheck: no Liberty file *" $message]
} -result {1 1}

test crosscheck-29 {an unknown corner fails before any run} -body {
    list [catch {nivora::crosscheck::run nokit} message] $message
} -result {1 {nivora::char: unknown corner "nokit": use one of tt, ss, ff}}

# DECK
test crosscheck-30 {the deck opens with its title and holds Y at the four operating points} -body {
    set lines [split [nivora::crosscheck::deck $crosscheck_netlist tt] \n]
    list [lindex $lines 0] [lsearch -inline $lines Xinv*] \
        [lmap line [lsearch -all -inline $lines {alter vy *}] {lindex $line end}] \
        [lsearch -all -inline $lines {let *}]
} -result {{* nivora__inv_1 drive resistance at tt_025C_1v80: written by char/crosscheck.tcl} {Xinv y a vpwr vgnd vpwr vgnd nivora__inv_1} {1.80 0.9 0 0.9} {{let pulldown_full = -i(vy)} {let pulldown_half = -i(vy)} {let pullup_full = i(vy)} {let pullup_half = i(vy)}}}

# SETUP SWEEP
set crosscheck_flop_cases [file join [file dirname [info script]] cases]

# The fixture flip-flop in a library of its own, with text changes
proc crosscheck_flop_liberty {{changes {}}} {
    set reduced [nivora::char::read_reduced [file join $::crosscheck_flop_cases char_dfxtp_reduced.tcl]]
    set text [nivora::char::liberty tt [list [list dfxtp_1 [nivora::char::recipe dfxtp_1] $reduced]] tests/crosscheck.test]
    set path [file join [scratch_dir] crosscheck_flop.lib]
    nivora::char::write_file $path [string map $changes $text]
    return $path
}

# Sweep values for offsets in ns: reference delay 300 ps, each offset
# given as {start end delay}
proc crosscheck_sweep {runs} {
    set values [dict create start/reference 0.0 end/reference 1.8 delay/reference 3e-10]
    foreach {offset run} $runs {
        lassign $run start end delay
        dict set values start/$offset $start
        dict set values end/$offset $end
        dict set values delay/$offset $delay
    }
    return $values
}

test crosscheck-31 {the bracket is the last fail and the first pass, whatever the order of the results} -body {
    list [nivora::crosscheck::bracket {0.08 0 0.085 0 0.09 0 0.095 1 0.1 1}] \
        [nivora::crosscheck::bracket {0.1 1 0.095 1 0.09 0 0.085 0 0.08 0}]
} -result {{fail 0.09 pass 0.095} {fail 0.09 pass 0.095}}

test crosscheck-32 {a sweep that fails above a pass fails} -body {
    list [catch {nivora::crosscheck::bracket {0.08 0 0.085 1 0.09 0 0.095 1}} message] $message
} -result {1 {crosscheck: the sweep fails at 0.09 ns above a pass at 0.085 ns}}

test crosscheck-33 {a sweep that passes or fails everywhere brackets nothing} -body {
    list [catch {nivora::crosscheck::bracket {0.08 1 0.085 1}} message] $message \
        [catch {nivora::crosscheck::bracket {0.08 0 0.085 0}} other] $other
} -result {1 {crosscheck: the sweep fails nowhere, so it brackets no setup} 1 {crosscheck: the sweep passes nowhere, so it brackets no setup}}

test crosscheck-34 {a verdict other than 0 or 1 and a garbled offset fail} -body {
    list [catch {nivora::crosscheck::bracket {0.08 0 0.085 0.5}}] \
        [catch {nivora::crosscheck::bracket {0.08 0 0.0x5 1}}]
} -result {1 1}

# Bracket (90 ps, 95 ps] with a 2 ps tolerance takes 88.1 to 96.9 ps
test crosscheck-35 {figures just inside the widened bracket pass, at either end} -body {
    set bracket {fail 0.09 pass 0.095}
    lmap figure {0.0881 0.0916 0.0969} {dict get [nivora::crosscheck::setup_verdict "dfxtp_1 tt" $figure $bracket 0.002] pass}
} -result {1 1 1}

test crosscheck-36 {figures just outside the widened bracket fail, at either end} -body {
    set bracket {fail 0.09 pass 0.095}
    set outcome [nivora::crosscheck::setup_verdict "dfxtp_1 tt" 0.0971 $bracket 0.002]
    list [dict get [nivora::crosscheck::setup_verdict "dfxtp_1 tt" 0.0879 $bracket 0.002] pass] \
        [dict get $outcome pass] [lindex [dict get $outcome lines] end]
} -result {0 0 {crosscheck dfxtp_1 tt setup: FAIL}}

test crosscheck-37 {twice, half and the other edge's figure fail} -body {
    set bracket {fail 0.09 pass 0.095}
    lmap figure {0.1832 0.0458 0.1224} {dict get [nivora::crosscheck::setup_verdict "dfxtp_1 tt" $figure $bracket 0.002] pass}
} -result {0 0 0}

test crosscheck-38 {a figure that is not a number fails} -body {
    catch {nivora::crosscheck::setup_verdict "dfxtp_1 tt" {} {fail 0.09 pass 0.095} 0.002}
} -result 1

# 5% over 300 ps is 315 ps
test crosscheck-39 {an offset passes within the push-out and fails just past it} -body {
    set values [crosscheck_sweep {0.09 {0.0 1.8 3.1501e-10} 0.095 {0.0 1.8 3.1499e-10}}]
    dict get [nivora::crosscheck::sweep_results $values {0.09 0.095} 1.8 1.05] results
} -result {0.09 0 0.095 1}

test crosscheck-40 {an offset where Q starts high or does not end high fails} -body {
    set values [crosscheck_sweep {0.09 {0.2 1.8 3.0e-10} 0.095 {0.0 1.6 3.0e-10} 0.1 {0.0 1.8 3.0e-10}}]
    dict get [nivora::crosscheck::sweep_results $values {0.09 0.095 0.1} 1.8 1.05] results
} -result {0.09 0 0.095 0 0.1 1}

test crosscheck-41 {a reference run that did not capture D fails} -body {
    set values [dict merge [crosscheck_sweep {0.09 {0.0 1.8 3e-10}}] {end/reference 0.1 delay/reference 0}]
    list [catch {nivora::crosscheck::sweep_results $values {0.09} 1.8 1.05} message] $message
} -result {1 {crosscheck: the sweep's reference run did not take D into Q}}

test crosscheck-42 {a missing or garbled sweep value fails} -body {
    set values [crosscheck_sweep {0.09 {0.0 1.8 3e-10} 0.095 {0.0 1.8 3e-10}}]
    list [catch {nivora::crosscheck::sweep_results [dict remove $values delay/0.095] {0.09 0.095} 1.8 1.05} message] $message \
        [catch {nivora::crosscheck::sweep_results [dict replace $values end/0.09 {}] {0.09 0.095} 1.8 1.05}]
} -result {1 {crosscheck: the sweep has no number for delay/0.095} 1}

test crosscheck-43 {the sweep's offsets are multiples of the step, ten either side of the figure} -body {
    set offsets [nivora::crosscheck::sweep_offsets 0.0916]
    list [llength $offsets] [lindex $offsets 0] [lindex $offsets end]
} -result {22 0.04 0.145}

test crosscheck-44 {the setup figure is the rise_constraint of setup_rising at the first slews} -body {
    set figure [nivora::crosscheck::setup_figure [crosscheck_flop_liberty]]
    lmap name {clock data output setup clock_slew data_slew clock_ramp} {
        set value [dict get $figure $name]
        expr {[string is double $value] ? [format %.4g $value] : $value}
    }
} -result {CLK D Q 0.091 0.01 0.01 0.01667}

test crosscheck-45 {a library without setup_rising on D fails} -body {
    list [catch {nivora::crosscheck::setup_figure [crosscheck_flop_liberty {setup_rising hold_rising}]} message] $message
} -match glob -result {1 {crosscheck: * gives D of nivora__dfxtp_1 0 setup_rising groups on CLK}}

test crosscheck-46 {a library without the flip-flop fails} -body {
    list [catch {nivora::crosscheck::setup_figure [crosscheck_liberty]} message] $message
} -match glob -result {1 {crosscheck: * holds no cell nivora__dfxtp_1}}

test crosscheck-47 {the sweep deck runs the reference and every offset, and wires the ports by name} -body {
    set netlist [file join [scratch_dir] nivora__dfxtp_1.spice]
    nivora::char::write_file $netlist ".subckt nivora__dfxtp_1 CLK D Q VPWR VGND VPB VNB\n.ends\n"
    set figure [nivora::crosscheck::setup_figure [crosscheck_flop_liberty]]
    set offsets [nivora::crosscheck::sweep_offsets [dict get $figure setup]]
    set lines [split [nivora::crosscheck::sweep_deck $netlist tt $figure $offsets] \n]
    list [lindex $lines 0] [lsearch -inline $lines Xff*] [llength [lsearch -all $lines {tran *}]] \
        [llength [lsearch -all $lines {echo "delay/*}]]
} -result {{* nivora__dfxtp_1 setup sweep at tt_025C_1v80: written by char/crosscheck.tcl} {Xff clk d q vpwr vgnd vpwr vgnd nivora__dfxtp_1} 23 23}

test crosscheck-48 {an unknown corner fails the sweep before any run} -body {
    list [catch {nivora::crosscheck::setup_run nokit} message] $message
} -result {1 {nivora::char: unknown corner "nokit": use one of tt, ss, ff}}

# SETUP AND HOLD CHECK
# A library of the synchroniser alone, with unequal figures at the first
# point of the hold tables and of the setup tables, the setup one for D
# rising negative as on sync2_1
proc crosscheck_hold_liberty {rise fall {changes {}} {setup {-0.057 0.061}}} {
    set text {library ("crosscheck_hold") {
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    cell ("nivora__sync2_1") {
        pin ("CLK") {
            direction : input;
            clock : true;
        }
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("SRISE, 0.3, 0.4", "0.3, 0.35, 0.45", "0.4, 0.45, 0.55");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("SFALL, 0.36, 0.46", "0.36, 0.41, 0.51", "0.46, 0.51, 0.61");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("RISE, 0.2, 0.58", "0.19, 0.23, 0.5", "0.27, 0.19, 0.32");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("FALL, -0.09, -0.17", "0.08, -0.09, -0.18", "0.12, -0.02, -0.3");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
        }
    }
}
}
    set path [file join [scratch_dir] crosscheck_hold.lib]
    nivora::char::write_file $path [string map [concat [list SRISE [lindex $setup 0] SFALL [lindex $setup 1] \
        RISE $rise FALL $fall] $changes] $text]
    return $path
}

proc crosscheck_sync_netlist {} {
    set path [file join [scratch_dir] nivora__sync2_1.spice]
    nivora::char::write_file $path ".subckt nivora__sync2_1 CLK D Q VPWR VGND VPB VNB\n.ends\n"
    return $path
}

# Levels of q1 and Q before and after the measured edge. A hold run keeps
# D's old value and a setup run takes the new one.
set crosscheck_levels {rise {1.8 0.0} fall {0.0 1.8} setup/rise {0.0 1.8} setup/fall {1.8 0.0}}

# Values of the twelve runs at 1.8 V. Each run is {q1_start q1_end delay
# q_before q_after}; a run not given takes the captured value like its
# reference, whose delay is 300 ps.
proc crosscheck_hold_values {runs} {
    set values [dict create]
    foreach {name levels} $::crosscheck_levels {
        lassign $levels prior captured
        foreach run {reference at inside} {
            set parts [list $prior $captured 3e-10 $prior $captured]
            if {[dict exists $runs $name/$run]} {
                set parts [dict get $runs $name/$run]
            }
            foreach part {start end delay before after} value $parts {
                dict set values $name/$run/$part $value
            }
        }
    }
    return $values
}

# A circuit whose first stage captures from its boundary on, with a delay
# 20% over the reference in the 4 ps below it, as the transients would give
# for the offsets of the figure's runs. A boundary not given lies at the
# Liberty figure.
proc crosscheck_hold_model {figure boundaries} {
    set runs [dict create]
    foreach {name offset} [nivora::crosscheck::hold_runs $figure] {
        regexp {^(.*)/([a-z]+)$} $name -> constraint run
        lassign [dict get $::crosscheck_levels $constraint] prior captured
        set boundary [dict get $figure $constraint]
        if {[dict exists $boundaries $constraint]} {
            set boundary [dict get $boundaries $constraint]
        }
        if {$offset >= $boundary - 1e-9} {
            dict set runs $name [list $prior $captured 3.1e-10 $prior $captured]
        } elseif {$offset >= $boundary - 0.004} {
            dict set runs $name [list $prior $captured 3.6e-10 $prior $captured]
        } else {
            dict set runs $name [list $prior $prior 0 $prior $prior]
        }
    }
    return [crosscheck_hold_values $runs]
}

proc crosscheck_hold_verdict {figure values} {
    nivora::crosscheck::hold_verdict "sync2_1 tt" $figure [nivora::crosscheck::hold_results $values 1.8 1.05]
}

# The 50% crossings of a wave {time level ...}, as {time rise|fall}
proc crosscheck_crossings {points level} {
    set found {}
    foreach {t1 v1} [lrange $points 0 end-2] {t2 v2} [lrange $points 2 end] {
        if {$t1 eq "" || $t2 eq "" || ($v1 - $level) * ($v2 - $level) >= 0} {
            continue
        }
        set time [expr {$t1 + ($level - $v1) * ($t2 - $t1) / ($v2 - $v1)}]
        lappend found [list $time [expr {$v2 > $v1 ? "rise" : "fall"}]]
    }
    return $found
}

# Direction and offset (ps) of D's last crossing after CLK's second rise,
# for each run of a deck
proc crosscheck_hold_offsets {deck} {
    set lines [split $deck \n]
    regexp {pwl\(([^)]*)\)} [lsearch -inline $lines {Vclk *}] -> clock
    set edges [lmap crossing [crosscheck_crossings $clock 0.9] {
        expr {[lindex $crossing 1] eq "rise" ? [lindex $crossing 0] : [continue]}
    }]
    set edge [lindex $edges 1]
    set found {}
    foreach line [lsearch -all -inline $lines {alter @vd*}] {
        regexp {\[ (.*) \]} $line -> points
        lassign [lindex [crosscheck_crossings $points 0.9] end] time sense
        lappend found $sense [format %.1f [expr {($time - $edge) / 1e-12}]]
    }
    return $found
}

test crosscheck-49 {the hold figures are read from rise_constraint and fall_constraint, in either order} -body {
    list [lmap name {clock data output observe stages rise fall clock_slew data_slew} {
            dict get [nivora::crosscheck::hold_figure [crosscheck_hold_liberty 0.139 0.012]] $name
        }] \
        [lmap name {rise fall} {dict get [nivora::crosscheck::hold_figure [crosscheck_hold_liberty 0.012 0.139]] $name}]
} -result {{CLK D Q q1 2 0.139 0.012 0.01 0.01} {0.012 0.139}}

test crosscheck-50 {a library without hold_rising on D fails and names the file} -body {
    set path [crosscheck_hold_liberty 0.139 0.012 {{timing_type : hold_rising;} {timing_type : removal_rising;}}]
    list [catch {nivora::crosscheck::hold_figure $path} message] [expr {$message eq "crosscheck: $path gives D of nivora__sync2_1 0 hold_rising groups on CLK"}]
} -result {1 1}

test crosscheck-51 {a hold table with a garbled number fails and names the file} -body {
    set path [crosscheck_hold_liberty 0.13x9 0.012]
    list [catch {nivora::crosscheck::hold_figure $path} message] $message
} -match glob -result {1 {crosscheck: */crosscheck_hold.lib, hold of D of nivora__sync2_1: Liberty table rise_constraint holds "0.13x9" at 0 0}}

test crosscheck-52 {a hold table whose values line can't be parsed fails and names the file} -body {
    set path [crosscheck_hold_liberty 0.139 {"0.012}]
    list [catch {nivora::crosscheck::hold_figure $path} message] [string match "crosscheck: $path can't be read: *" $message]
} -result {1 1}

test crosscheck-53 {a missing fall_constraint, Liberty file or cell fails} -body {
    set path [crosscheck_hold_liberty 0.139 0.012 {fall_constraint fall_transition}]
    list [catch {nivora::crosscheck::hold_figure $path} message] $message \
        [catch {nivora::crosscheck::hold_figure [file join [scratch_dir] nokit.lib]}] \
        [catch {nivora::crosscheck::hold_figure [crosscheck_liberty]}]
} -match glob -result {1 {crosscheck: * has 0 fall_constraint tables for the hold of D of nivora__sync2_1} 1 1}

test crosscheck-54 {a delay threshold other than 50% fails the hold figure} -body {
    set path [crosscheck_hold_liberty 0.139 0.012 {{input_threshold_pct_fall : 50.0} {input_threshold_pct_fall : 40.0}}]
    list [catch {nivora::crosscheck::hold_figure $path} message] [string match "crosscheck: $path sets input_threshold_pct_fall to \"40.0\"*" $message]
} -result {1 1}

test crosscheck-55 {a cell of one stage is refused} -body {
    set nivora::crosscheck::synchroniser dfxtp_1
    catch {nivora::crosscheck::hold_figure [crosscheck_hold_liberty 0.139 0.012]} message
    set message
} -cleanup {
    set nivora::crosscheck::synchroniser sync2_1
} -result {crosscheck: the setup and hold check needs a cell of several stages, and dfxtp_1 has "1"}

test crosscheck-56 {each run moves D the right way at its own figure, in either order of the figures} -body {
    set netlist [crosscheck_sync_netlist]
    lmap pair {{0.139 0.012} {0.012 0.139}} {
        crosscheck_hold_offsets [nivora::crosscheck::hold_deck $netlist tt \
            [nivora::crosscheck::hold_figure [crosscheck_hold_liberty {*}$pair]]]
    }
} -result {{rise 1639.0 rise 141.0 rise 129.0 fall 1512.0 fall 14.0 fall 2.0 rise -1443.0 rise 55.0 rise 67.0 fall -1561.0 fall -63.0 fall -51.0} {rise 1512.0 rise 14.0 rise 2.0 fall 1639.0 fall 141.0 fall 129.0 rise -1443.0 rise 55.0 rise 67.0 fall -1561.0 fall -63.0 fall -51.0}}

test crosscheck-57 {the deck watches q1 for the captured value and Q after the second edge} -body {
    set lines [split [nivora::crosscheck::hold_deck [crosscheck_sync_netlist] tt \
        [nivora::crosscheck::hold_figure [crosscheck_hold_liberty 0.139 0.012]]] \n]
    regexp {pwl\(([^)]*)\)} [lsearch -inline $lines {Vclk *}] -> clock
    list [lindex $lines 0] [lsearch -inline $lines Xff*] [llength [lsearch -all $lines {tran *}]] \
        [lmap line [lsearch -all -inline $lines {meas tran h_delay *}] {lindex $line end}] \
        [lmap crossing [crosscheck_crossings $clock 0.9] {lindex $crossing 1}] \
        [lsort -unique [lmap line [lsearch -all -inline $lines {meas tran h_before *}] {lindex $line 4}]]
} -result {{* nivora__sync2_1 setup and hold runs at tt_025C_1v80: written by char/crosscheck.tcl} {Xff clk d q vpwr vgnd vpwr vgnd nivora__sync2_1} 12 {fall=last fall=last fall=last rise=last rise=last rise=last rise=last rise=last rise=last fall=last fall=last fall=last} {rise fall rise fall rise} v(q)}

test crosscheck-58 {figures that work with the run inside disturbed pass} -body {
    set figure [nivora::crosscheck::hold_figure [crosscheck_hold_liberty 0.139 0.012]]
    set outcome [crosscheck_hold_verdict $figure [crosscheck_hold_model $figure {rise 0.139 fall 0.012}]]
    list [dict get $outcome pass] [lrange [dict get $outcome lines] 0 3]
} -result {1 {{crosscheck sync2_1 tt hold of D rising (rise_constraint): Liberty 139.0 ps, reference delay 310.0 ps, limit 325.5 ps} {crosscheck sync2_1 tt hold of D rising at 141.0 ps: q1 keeps 0 in 310.0 ps, Q shows 0 after edge 2, works} {crosscheck sync2_1 tt hold of D rising at 129.0 ps: q1 does not keep 0, disturbed} {crosscheck sync2_1 tt hold of D rising: PASS}}}

test crosscheck-59 {rise and fall figures swapped fail, in either order} -body {
    lmap {circuit liberty} {{rise 0.139 fall 0.012} {0.012 0.139} {rise 0.012 fall 0.139} {0.139 0.012}} {
        set figure [nivora::crosscheck::hold_figure [crosscheck_hold_liberty {*}$liberty]]
        set outcome [crosscheck_hold_verdict $figure [crosscheck_hold_model $figure $circuit]]
        list [dict get $outcome pass] {*}[lsearch -all -inline [dict get $outcome lines] {*: FAIL}]
    }
} -result {{0 {crosscheck sync2_1 tt hold of D rising: FAIL} {crosscheck sync2_1 tt hold of D falling: FAIL} {crosscheck sync2_1 tt setup and hold: FAIL}} {0 {crosscheck sync2_1 tt hold of D rising: FAIL} {crosscheck sync2_1 tt hold of D falling: FAIL} {crosscheck sync2_1 tt setup and hold: FAIL}}}

test crosscheck-60 {a hold too long fails, as the run inside still works} -body {
    set figure [nivora::crosscheck::hold_figure [crosscheck_hold_liberty 0.139 0.030]]
    set outcome [crosscheck_hold_verdict $figure [crosscheck_hold_model $figure {rise 0.139 fall 0.012}]]
    list [dict get $outcome pass] {*}[lsearch -all -inline [dict get $outcome lines] {*falling*}]
} -result {0 {crosscheck sync2_1 tt hold of D falling (fall_constraint): Liberty 30.0 ps, reference delay 310.0 ps, limit 325.5 ps} {crosscheck sync2_1 tt hold of D falling at 32.0 ps: q1 keeps 1 in 310.0 ps, Q shows 1 after edge 2, works} {crosscheck sync2_1 tt hold of D falling at 20.0 ps: q1 keeps 1 in 310.0 ps, undisturbed} {crosscheck sync2_1 tt hold of D falling: FAIL} {crosscheck sync2_1 tt setup of D falling (fall_constraint): Liberty 61.0 ps, reference delay 310.0 ps, limit 325.5 ps} {crosscheck sync2_1 tt setup of D falling at 63.0 ps: q1 takes 0 in 310.0 ps, Q shows 0 after edge 2, works} {crosscheck sync2_1 tt setup of D falling at 51.0 ps: q1 does not take 0, disturbed} {crosscheck sync2_1 tt setup of D falling: PASS}}

test crosscheck-61 {a hold too short fails, at either edge} -body {
    lmap edge {rise fall} {
        set figure [nivora::crosscheck::hold_figure [crosscheck_hold_liberty 0.139 0.012]]
        set circuit [dict replace {rise 0.139 fall 0.012} $edge [expr {[dict get $figure $edge] + 0.004}]]
        set outcome [crosscheck_hold_verdict $figure [crosscheck_hold_model $figure $circuit]]
        list [dict get $outcome pass] {*}[lsearch -all -inline [dict get $outcome lines] {*: FAIL}]
    }
} -result {{0 {crosscheck sync2_1 tt hold of D rising: FAIL} {crosscheck sync2_1 tt setup and hold: FAIL}} {0 {crosscheck sync2_1 tt hold of D falling: FAIL} {crosscheck sync2_1 tt setup and hold: FAIL}}}

test crosscheck-61a {a figure 1.9 ps short of the boundary works within the resolution, and 2.1 ps short fails} -body {
    set figure [nivora::crosscheck::hold_figure [crosscheck_hold_liberty 0.139 0.012]]
    lmap short {0.0019 0.0021} {
        set circuit [dict create rise [expr {0.139 + $short}] fall 0.012]
        dict get [crosscheck_hold_verdict $figure [crosscheck_hold_model $figure $circuit]] pass
    }
} -result {1 0}

# 5% over 300 ps is 315 ps
test crosscheck-62 {a delay just within the push-out works and one just past it does not} -body {
    set results [nivora::crosscheck::hold_results [crosscheck_hold_values {
        rise/at {1.8 0.0 3.1499e-10 1.8 0.0} rise/inside {1.8 0.0 3.1501e-10 1.8 0.0}
        fall/at {0.0 1.8 3.1501e-10 0.0 1.8} fall/inside {0.0 1.8 3.1499e-10 0.0 1.8}
    }] 1.8 1.05]
    lmap edge {rise fall} {list [dict get $results $edge at works] [dict get $results $edge inside works]}
} -result {{1 0} {0 1}}

# 10% of 1.8 V is 0.18 V
test crosscheck-63 {q1 just within 10% of the new value at the edge and of the old one at the end keeps it} -body {
    set results [nivora::crosscheck::hold_results [crosscheck_hold_values {
        rise/at {1.63 0.17 3e-10 1.8 0.0} rise/inside {1.61 0.0 3e-10 1.8 0.0}
        fall/at {0.0 1.61 3e-10 0.0 1.8} fall/inside {0.17 1.63 3e-10 0.0 1.8}
    }] 1.8 1.05]
    lmap edge {rise fall} {list [dict get $results $edge at kept] [dict get $results $edge inside kept]}
} -result {{1 0} {0 1}}

test crosscheck-64 {Q without the old value after the second edge fails the figure} -body {
    set figure [nivora::crosscheck::hold_figure [crosscheck_hold_liberty 0.139 0.012]]
    set values [crosscheck_hold_model $figure {rise 0.139 fall 0.012}]
    dict set values fall/at/after 0.0
    set outcome [crosscheck_hold_verdict $figure $values]
    list [dict get $outcome pass] {*}[lsearch -all -inline [dict get $outcome lines] {*falling at 14.0*}]
} -result {0 {crosscheck sync2_1 tt hold of D falling at 14.0 ps: q1 keeps 1 in 310.0 ps, Q does not show 1 after edge 2, fails}}

test crosscheck-65 {a reference run that did not keep the old value fails} -body {
    set values [crosscheck_hold_values {fall/reference {0.0 1.8 3e-10 0.0 0.0}}]
    list [catch {nivora::crosscheck::hold_results $values 1.8 1.05} message] $message
} -result {1 {crosscheck: the hold reference run of D falling did not keep the old value in the first stage and Q}}

test crosscheck-66 {a missing or garbled hold value fails} -body {
    set values [crosscheck_hold_values {}]
    list [catch {nivora::crosscheck::hold_results [dict remove $values rise/inside/delay] 1.8 1.05} message] $message \
        [catch {nivora::crosscheck::hold_results [dict replace $values fall/at/end {}] 1.8 1.05} other] $other
} -result {1 {crosscheck: the setup and hold runs have no number for rise/inside/delay} 1 {crosscheck: the setup and hold runs have no number for fall/at/end}}

test crosscheck-67 {a hold file with a garbled line or a missing measurement is refused} -body {
    set lines [lmap {key value} [crosscheck_hold_values {}] {list $key $value}]
    set path [file join [scratch_dir] hold.txt]
    nivora::char::write_file $path "[join [lreplace $lines 2 2 {rise/reference/delay}] \n]\n"
    set garbled [catch {nivora::char::read_table $path [nivora::crosscheck::hold_keys]} message]
    nivora::char::write_file $path "[join [lreplace $lines 2 2] \n]\n"
    list $garbled [string match "*line 3 is not \"key value\"*" $message] \
        [catch {nivora::char::read_table $path [nivora::crosscheck::hold_keys]} other] [string match "*rise/reference/delay" $other]
} -result {1 1 1 1}

test crosscheck-68 {an unknown corner fails the hold check before any run} -body {
    list [catch {nivora::crosscheck::hold_run nokit} message] $message
} -result {1 {nivora::char: unknown corner "nokit": use one of tt, ss, ff}}

test crosscheck-69 {the setup figures are read from rise_constraint and fall_constraint of setup_rising, in either order} -body {
    lmap setup {{-0.057 0.061} {0.061 -0.057}} {
        set figure [nivora::crosscheck::hold_figure [crosscheck_hold_liberty 0.139 0.012 {} $setup]]
        lmap name {setup/rise setup/fall rise fall} {dict get $figure $name}
    }
} -result {{-0.057 0.061 0.139 0.012} {0.061 -0.057 0.139 0.012}}

test crosscheck-70 {a library without setup_rising on D fails and names the file} -body {
    set path [crosscheck_hold_liberty 0.139 0.012 {{timing_type : setup_rising;} {timing_type : setup_falling;}}]
    list [catch {nivora::crosscheck::hold_figure $path} message] [expr {$message eq "crosscheck: $path gives D of nivora__sync2_1 0 setup_rising groups on CLK"}]
} -result {1 1}

test crosscheck-71 {a setup table with a garbled number fails and names the file} -body {
    set path [crosscheck_hold_liberty 0.139 0.012 {} {-0.057 0.06x1}]
    list [catch {nivora::crosscheck::hold_figure $path} message] $message
} -match glob -result {1 {crosscheck: */crosscheck_hold.lib, setup of D of nivora__sync2_1: Liberty table fall_constraint holds "0.06x1" at 0 0}}

test crosscheck-72 {a setup table on other indices than the hold tables fails} -body {
    set path [crosscheck_hold_liberty 0.139 0.012 [list "0.01, 0.5, 1.5\");\n                    values(\"SRISE" \
        "0.02, 0.5, 1.5\");\n                    values(\"-0.057"]]
    list [catch {nivora::crosscheck::hold_figure $path} message] $message
} -match glob -result {1 {crosscheck: the setup and hold tables of nivora__sync2_1 in */crosscheck_hold.lib have different indices}}

test crosscheck-73 {setup figures that work with the run inside disturbed pass, with D after CLK for a negative figure} -body {
    set figure [nivora::crosscheck::hold_figure [crosscheck_hold_liberty 0.139 0.012]]
    set outcome [crosscheck_hold_verdict $figure [crosscheck_hold_model $figure {}]]
    list [dict get $outcome pass] {*}[lsearch -all -inline [dict get $outcome lines] {*setup*}]
} -result {1 {crosscheck sync2_1 tt setup of D rising (rise_constraint): Liberty -57.0 ps, reference delay 310.0 ps, limit 325.5 ps} {crosscheck sync2_1 tt setup of D rising at -55.0 ps: q1 takes 1 in 310.0 ps, Q shows 1 after edge 2, works} {crosscheck sync2_1 tt setup of D rising at -67.0 ps: q1 does not take 1, disturbed} {crosscheck sync2_1 tt setup of D rising: PASS} {crosscheck sync2_1 tt setup of D falling (fall_constraint): Liberty 61.0 ps, reference delay 310.0 ps, limit 325.5 ps} {crosscheck sync2_1 tt setup of D falling at 63.0 ps: q1 takes 0 in 310.0 ps, Q shows 0 after edge 2, works} {crosscheck sync2_1 tt setup of D falling at 51.0 ps: q1 does not take 0, disturbed} {crosscheck sync2_1 tt setup of D falling: PASS} {crosscheck sync2_1 tt setup and hold: PASS}}

test crosscheck-74 {a setup too short fails, at either edge} -body {
    lmap name {setup/rise setup/fall} {
        set figure [nivora::crosscheck::hold_figure [crosscheck_hold_liberty 0.139 0.012]]
        set circuit [dict create $name [expr {[dict get $figure $name] + 0.004}]]
        set outcome [crosscheck_hold_verdict $figure [crosscheck_hold_model $figure $circuit]]
        list [dict get $outcome pass] {*}[lsearch -all -inline [dict get $outcome lines] {*: FAIL}]
    }
} -result {{0 {crosscheck sync2_1 tt setup of D rising: FAIL} {crosscheck sync2_1 tt setup and hold: FAIL}} {0 {crosscheck sync2_1 tt setup of D falling: FAIL} {crosscheck sync2_1 tt setup and hold: FAIL}}}

test crosscheck-75 {a setup too long fails, as the run inside still works, at either edge} -body {
    set figure [nivora::crosscheck::hold_figure [crosscheck_hold_liberty 0.139 0.012 {} {-0.040 0.080}]]
    set outcome [crosscheck_hold_verdict $figure [crosscheck_hold_model $figure {setup/rise -0.057 setup/fall 0.061}]]
    list [dict get $outcome pass] {*}[lsearch -all -inline [dict get $outcome lines] {*setup of D falling*}] \
        {*}[lsearch -all -inline [dict get $outcome lines] {*: FAIL}]
} -result {0 {crosscheck sync2_1 tt setup of D falling (fall_constraint): Liberty 80.0 ps, reference delay 310.0 ps, limit 325.5 ps} {crosscheck sync2_1 tt setup of D falling at 82.0 ps: q1 takes 0 in 310.0 ps, Q shows 0 after edge 2, works} {crosscheck sync2_1 tt setup of D falling at 70.0 ps: q1 takes 0 in 310.0 ps, undisturbed} {crosscheck sync2_1 tt setup of D falling: FAIL} {crosscheck sync2_1 tt setup of D rising: FAIL} {crosscheck sync2_1 tt setup of D falling: FAIL} {crosscheck sync2_1 tt setup and hold: FAIL}}

test crosscheck-76 {setup rise and fall figures swapped fail, in either order} -body {
    lmap {circuit setup} {{setup/rise -0.057 setup/fall 0.061} {0.061 -0.057} {setup/rise 0.061 setup/fall -0.057} {-0.057 0.061}} {
        set figure [nivora::crosscheck::hold_figure [crosscheck_hold_liberty 0.139 0.012 {} $setup]]
        set outcome [crosscheck_hold_verdict $figure [crosscheck_hold_model $figure $circuit]]
        list [dict get $outcome pass] {*}[lsearch -all -inline [dict get $outcome lines] {*: FAIL}]
    }
} -result {{0 {crosscheck sync2_1 tt setup of D rising: FAIL} {crosscheck sync2_1 tt setup of D falling: FAIL} {crosscheck sync2_1 tt setup and hold: FAIL}} {0 {crosscheck sync2_1 tt setup of D rising: FAIL} {crosscheck sync2_1 tt setup of D falling: FAIL} {crosscheck sync2_1 tt setup and hold: FAIL}}}

test crosscheck-77 {a setup figure 1.9 ps short of the boundary works within the resolution, and 2.1 ps short fails, at either edge} -body {
    set figure [nivora::crosscheck::hold_figure [crosscheck_hold_liberty 0.139 0.012]]
    lmap name {setup/rise setup/fall} {
        lmap short {0.0019 0.0021} {
            set circuit [dict create $name [expr {[dict get $figure $name] + $short}]]
            dict get [crosscheck_hold_verdict $figure [crosscheck_hold_model $figure $circuit]] pass
        }
    }
} -result {{1 0} {1 0}}

# 5% over 300 ps is 315 ps
test crosscheck-78 {a setup delay just within the push-out works and one just past it does not} -body {
    set results [nivora::crosscheck::hold_results [crosscheck_hold_values {
        setup/rise/at {0.0 1.8 3.1499e-10 0.0 1.8} setup/rise/inside {0.0 1.8 3.1501e-10 0.0 1.8}
        setup/fall/at {1.8 0.0 3.1501e-10 1.8 0.0} setup/fall/inside {1.8 0.0 3.1499e-10 1.8 0.0}
    }] 1.8 1.05]
    lmap name {setup/rise setup/fall} {list [dict get $results $name at works] [dict get $results $name inside works]}
} -result {{1 0} {0 1}}

# 10% of 1.8 V is 0.18 V
test crosscheck-79 {q1 just within 10% of the old value at the edge and of the new one at the end takes it} -body {
    set results [nivora::crosscheck::hold_results [crosscheck_hold_values {
        setup/rise/at {0.17 1.63 3e-10 0.0 1.8} setup/rise/inside {0.0 1.61 3e-10 0.0 1.8}
        setup/fall/at {1.61 0.0 3e-10 1.8 0.0} setup/fall/inside {1.63 0.17 3e-10 1.8 0.0}
    }] 1.8 1.05]
    lmap name {setup/rise setup/fall} {list [dict get $results $name at kept] [dict get $results $name inside kept]}
} -result {{1 0} {0 1}}

test crosscheck-80 {Q without the new value after the second edge fails the setup figure} -body {
    set figure [nivora::crosscheck::hold_figure [crosscheck_hold_liberty 0.139 0.012]]
    set values [crosscheck_hold_model $figure {}]
    dict set values setup/rise/at/after 0.0
    set outcome [crosscheck_hold_verdict $figure $values]
    list [dict get $outcome pass] {*}[lsearch -all -inline [dict get $outcome lines] {*rising at -55.0*}]
} -result {0 {crosscheck sync2_1 tt setup of D rising at -55.0 ps: q1 takes 1 in 310.0 ps, Q does not show 1 after edge 2, fails}}

test crosscheck-81 {a setup reference run that did not take the new value fails} -body {
    set values [crosscheck_hold_values {setup/rise/reference {0.0 0.0 0 0.0 0.0}}]
    list [catch {nivora::crosscheck::hold_results $values 1.8 1.05} message] $message
} -result {1 {crosscheck: the setup reference run of D rising did not take the new value into the first stage and Q}}

test crosscheck-82 {a missing or garbled setup value fails} -body {
    set values [crosscheck_hold_values {}]
    list [catch {nivora::crosscheck::hold_results [dict remove $values setup/fall/at/after] 1.8 1.05} message] $message \
        [catch {nivora::crosscheck::hold_results [dict replace $values setup/rise/inside/start {}] 1.8 1.05} other] $other
} -result {1 {crosscheck: the setup and hold runs have no number for setup/fall/at/after} 1 {crosscheck: the setup and hold runs have no number for setup/rise/inside/start}}

test crosscheck-83 {a setup run's D keeps the old value through the first pulse and moves once, a settling window before CLK falls} -body {
    set settle [nivora::char::flop_window 0.01 [nivora::crosscheck::hold_load]]
    lmap setup {{-0.057 0.061} {-1.9 0.061}} {
        set lines [split [nivora::crosscheck::hold_deck [crosscheck_sync_netlist] tt \
            [nivora::crosscheck::hold_figure [crosscheck_hold_liberty 0.139 0.012 {} $setup]]] \n]
        regexp {pwl\(([^)]*)\)} [lsearch -inline $lines {Vclk *}] -> clock
        set falls [lmap crossing [crosscheck_crossings $clock 0.9] {
            expr {[lindex $crossing 1] eq "fall" ? [lindex $crossing 0] : [continue]}
        }]
        lmap line [lrange [lsearch -all -inline $lines {alter @vd*}] 6 end] {
            regexp {\[ (.*) \]} $line -> points
            set crossings [crosscheck_crossings $points 0.9]
            set time [lindex $crossings 0 0]
            list [llength $crossings] [expr {$time > [lindex $falls 0] && [lindex $falls 1] - $time >= $settle * 1e-9}]
        }
    }
} -result {{{1 1} {1 1} {1 1} {1 1} {1 1} {1 1}} {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}}

rename crosscheck_passes {}
rename crosscheck_currents {}
rename crosscheck_liberty {}
rename crosscheck_flop_liberty {}
rename crosscheck_sweep {}
rename crosscheck_hold_liberty {}
rename crosscheck_sync_netlist {}
rename crosscheck_hold_values {}
rename crosscheck_hold_model {}
rename crosscheck_hold_verdict {}
rename crosscheck_crossings {}
rename crosscheck_hold_offsets {}
unset crosscheck_good crosscheck_netlist crosscheck_flop_cases crosscheck_levels
