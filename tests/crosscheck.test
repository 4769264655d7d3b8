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

rename crosscheck_passes {}
rename crosscheck_currents {}
rename crosscheck_liberty {}
rename crosscheck_flop_liberty {}
rename crosscheck_sweep {}
unset crosscheck_good crosscheck_netlist crosscheck_flop_cases
