source [file join [file dirname [info script]] helpers.tcl]
source [file join $root studies energy energy.tcl]

set energy_cases [file join [file dirname [info script]] cases]

# A table of one session as ngspice writes it: charges in C, integrated
# from each supply's current (negative while it delivers), and Q at each
# cycle's end. drawn maps a supply to the charge it gives every cycle in fC.
proc energy_table {activity {drawn {}} {changes {}} {drop {}} {extra {}}} {
    set charges [dict merge {cell 50.0 clk 8.0 clk_twin 2.0 d 4.0 d_twin 1.0} $drawn]
    set lines [list "reached 4.4E-08"]
    foreach k [nivora::char::range 1 10] level [nivora::energy::q_levels $activity] {
        foreach name {cell clk clk_twin d d_twin} {
            lappend lines "cycle/$k/$name [format %.6E [expr {-1e-15 * [dict get $charges $name]}]]"
        }
        lappend lines "cycle/$k/q [expr {$level ? 1.79 : 0.002}]"
    }
    set kept {}
    foreach line [concat $lines $extra] {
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

proc energy_read {path {activity 1}} {
    return [nivora::energy::read_table $path 1.8 $nivora::energy::supplies [nivora::energy::flop_samples $activity]]
}

proc energy_of {path {activity 1}} {
    return [nivora::energy::energies [dict get [energy_read $path $activity] drawn] 1.8 test]
}

proc rounded_energies {energies} {
    return [lmap {name value} $energies {list $name [format %.3f $value]}]
}

# PLAN
test energy-plan-1 {D rises at the first falling CLK edge and toggles at every one after} -body {
    lmap ns {2.9 3.1 6.9 7.1 10.9 11.1} {nivora::energy::d_level 1 $ns}
} -result {0 1 1 0 0 1}

test energy-plan-2 {Q at each counted cycle's end: alternating at activity 1, low at activity 0} -body {
    list [nivora::energy::q_levels 1] [nivora::energy::q_levels 0]
} -result {{1 0 1 0 1 0 1 0 1 0} {0 0 0 0 0 0 0 0 0 0}}

test energy-plan-2a {a two-stage cell's Q holds D from one cycle back} -body {
    list [nivora::energy::q_levels 1 2] [nivora::energy::q_levels 0 2]
} -result {{0 1 0 1 0 1 0 1 0 1} {0 0 0 0 0 0 0 0 0 0}}

test energy-plan-3 {ten cycles of 4 ns are counted after one} -body {
    nivora::energy::window
} -result {4.0 44.0}

# RESULTS
test energy-table-1 {charges become fJ a cycle, and each driver loses its twin} -body {
    rounded_energies [energy_of [energy_table 1]]
} -result {{cell 90.000} {clk 10.800} {d 5.400} {total 106.200}}

test energy-table-2 {a held D reads the same way} -body {
    rounded_energies [energy_of [energy_table 0] 0]
} -result {{cell 90.000} {clk 10.800} {d 5.400} {total 106.200}}

test energy-table-3 {a cell supply current read the wrong way fails} -body {
    list [catch {energy_of [energy_table 1 {cell -50.0}]} message] $message
} -match glob -result {1 {*the cell's supply took back 50 fC in counted cycle 1, so its current was read the wrong way*}}

test energy-table-4 {one cycle that gives charge back fails} -body {
    list [catch {energy_of [energy_table 1 {} {cycle/6/cell 1.0E-15}]} message] $message
} -match glob -result {1 {*took back 1 fC in counted cycle 6*}}

# The twin may draw at most twin_floor more than its loaded driver
test energy-table-5 {a twin that draws more than its loaded driver fails, either driver, and the other order passes} -body {
    set results {}
    foreach drawn {{clk 2.0 clk_twin 8.0} {d 1.0 d_twin 4.0} {clk 8.0 clk_twin 2.0} {d 4.0 d_twin 1.0}} {
        lappend results [catch {energy_of [energy_table 1 $drawn]} message] \
            [string match {*unloaded * driver drew * more than its loaded twin's *} $message]
    }
    set results
} -result {1 1 1 1 0 0 0 0}

test energy-table-6 {a twin just past the floor fails, and just inside it passes} -body {
    set floor [expr {$nivora::energy::twin_floor / 1.8}]
    set past [energy_table 1 [list d 1.0 d_twin [expr {1.0 + 1.02 * $floor}]]]
    set inside [energy_table 1 [list d 1.0 d_twin [expr {1.0 + 0.98 * $floor}]]]
    list [catch {energy_of $past} message] [string match {*unloaded D driver drew*more than its loaded twin*} $message] \
        [catch {energy_of $inside}]
} -result {1 1 0}

test energy-table-7 {a missing measurement fails} -body {
    list [catch {energy_read [energy_table 1 {} {} {cycle/7/d_twin}]} message] $message
} -match glob -result {1 {*lacks 1 measurement(s), the first cycle/7/d_twin}}

test energy-table-8 {a garbled ngspice line fails} -body {
    list [catch {energy_read [energy_table 1 {} {cycle/3/clk -8.0E-15x}]} message] $message
} -match glob -result {1 {*is not "key value"*}}

test energy-table-9 {an empty measurement, as a failed one leaves, fails} -body {
    list [catch {energy_read [energy_table 1 {} {cycle/3/clk {}}]} message] $message
} -match glob -result {1 {*is not "key value"*}}

test energy-table-10 {a cycle one past the plan fails} -body {
    set extra [lmap name {cell clk clk_twin d d_twin q} {set _ "cycle/11/$name -1E-15"}]
    list [catch {energy_read [energy_table 1 {} {} {} $extra]} message] $message
} -match glob -result {1 {*cycle/11/* which the deck did not plan}}

test energy-table-11 {a cycle short of the plan fails} -body {
    list [catch {energy_read [energy_table 1 {} {} {cycle/10/cell cycle/10/clk cycle/10/clk_twin cycle/10/d cycle/10/d_twin cycle/10/q}]} message] $message
} -match glob -result {1 {*lacks 6 measurement(s), the first cycle/10/cell}}

test energy-table-12 {a transient that stopped short fails} -body {
    list [catch {energy_read [energy_table 1 {} {reached 3.1E-08}]} message] $message
} -match glob -result {1 {*the transient stopped at 3.1E-08 s}}

test energy-table-13 {Q that does not follow D fails, high or low} -body {
    list [catch {energy_read [energy_table 1 {} {cycle/4/q 1.79}]} first] \
        [catch {energy_read [energy_table 0 {} {cycle/1/q 1.2}] 0} second] $first $second
} -match glob -result {1 1 {*q was 1.79 V at 4.0 ns into cycle 4, where it should be low} {*q was 1.2 V at 4.0 ns into cycle 1, where it should be low}}

test energy-table-14 {a table with no file fails} -body {
    list [catch {energy_read [file join [scratch_dir] table.txt]} message] $message
} -match glob -result {1 {*no table file*}}

# SECOND CHECK
proc energy_cv2_table {inverter twin high low} {
    set lines [list "reached 4.4E-08"]
    foreach k [nivora::char::range 1 10] {
        lappend lines "cycle/$k/inverter [expr {-1e-15 * $inverter}]" "cycle/$k/inverter_twin [expr {-1e-15 * $twin}]" \
            "cycle/$k/high $high" "cycle/$k/low $low"
    }
    set path [file join [scratch_dir] table.txt]
    nivora::char::write_file $path "[join $lines \n]\n"
    return $path
}

proc energy_cv2 {inverter twin {high 1.8} {low 0.0}} {
    set read [nivora::energy::read_table [energy_cv2_table $inverter $twin $high $low] 1.8 \
        $nivora::energy::cv2_supplies [nivora::energy::cv2_samples]]
    return [nivora::energy::cv2_difference [dict get $read drawn] [dict get $read samples] 1.8]
}

test energy-cv2-1 {C V² of 100 fF at 1.8 V is 324 fJ, and a swing of the whole supply matches it} -body {
    set cv2 [energy_cv2 183.0 3.0]
    list {*}[lmap name {energy expected swing} {format %.3f [dict get $cv2 $name]}] \
        [expr {abs([dict get $cv2 difference]) < 1e-9}] [expr {abs([dict get $cv2 swing_difference]) < 1e-9}]
} -result {324.000 324.000 1.800 1 1}

test energy-cv2-2 {the difference keeps its sign above and below C V²} -body {
    list [format %.2f [dict get [energy_cv2 204.0 3.0] difference]] [format %.2f [dict get [energy_cv2 165.0 3.0] difference]]
} -result {11.67 -10.00}

test energy-cv2-3 {the swing comparison takes the measured swing} -body {
    set cv2 [energy_cv2 173.0 3.0 1.75 0.05]
    list [format %.3f [dict get $cv2 swing]] [format %.2f [dict get $cv2 swing_difference]]
} -result {1.700 0.00}

test energy-cv2-4 {an output that never swings fails} -body {
    list [catch {energy_cv2 183.0 3.0 0.9 0.0} message] $message
} -match glob -result {1 {*y was 0.9 V as its max in cycle 1, where it should be high}}

# FIGURES
proc energy_results {dfxtp kit {mh 40.0}} {
    set results [dict create]
    foreach label {mh dfxtp kit kit_spice sync2} total [list $mh $dfxtp $kit 25.0 90.0] {
        foreach activity {0 1} {
            dict set results ${label}_a$activity [dict create cell [expr {$total - 3.0}] clk 2.0 d 1.0 total $total]
        }
    }
    return $results
}

test energy-figures-1 {ratios put each netlist over the kit's extraction, whichever is larger} -body {
    set results {}
    foreach pair {{60.0 50.0} {50.0 60.0}} {
        set figures [nivora::energy::figures [energy_results {*}$pair] [energy_cv2 183.0 3.0]]
        lappend results [format %.3f [dict get $figures dfxtp_over_kit_a1]] [format %.3f [dict get $figures kit_spice_over_kit_a0]] \
            [format %.3f [dict get $figures sync2_over_two_kit_a1]] [format %.3f [dict get $figures mh_over_kit_a0]]
    }
    set results
} -result {1.200 0.500 0.900 0.800 0.833 0.417 0.750 0.667}

test energy-figures-2 {the second check's error is printed without its sign, the difference with it} -body {
    set results {}
    foreach inverter {204.0 165.0} {
        set figures [nivora::energy::figures [energy_results 50.0 50.0] [energy_cv2 $inverter 3.0]]
        lappend results [format %.2f [dict get $figures cv2_error_pct]] [format %.2f [dict get $figures cv2_difference_pct]]
    }
    set results
} -result {11.67 11.67 10.00 -10.00}

test energy-figures-3 {every netlist and activity is printed in four parts} -body {
    set figures [nivora::energy::figures [energy_results 50.0 50.0] [energy_cv2 183.0 3.0]]
    llength [lsearch -all -regexp [dict keys $figures] {^(mh|dfxtp|kit|kit_spice|sync2)_a[01]_(fj|cell_fj|clk_fj|d_fj)$}]
} -result 40

test energy-figures-4 {a session with no energies fails} -body {
    set results [energy_results 50.0 50.0]
    dict unset results kit_spice_a1
    list [catch {nivora::energy::figures $results [energy_cv2 183.0 3.0]} message] $message
} -match glob -result {1 {*no energies for the session kit_spice_a1}}

test energy-figures-5 {mh_dfxtp_1 is put over the kit's extraction at each activity, whichever is larger} -body {
    set results {}
    foreach pair {{45.0 50.0} {55.0 50.0}} {
        lassign $pair mh kit
        set energies [energy_results 60.0 $kit $mh]
        dict set energies mh_a1 total [expr {2.0 * $mh}]
        set figures [nivora::energy::figures $energies [energy_cv2 183.0 3.0]]
        lappend results [format %.3f [dict get $figures mh_over_kit_a0]] [format %.3f [dict get $figures mh_over_kit_a1]]
    }
    set results
} -result {0.900 1.800 1.100 2.200}

# DECKS
# The bench's folders from a netlist that holds the cells as signoff writes them
proc energy_prepared {{netlist {}}} {
    set dir [scratch_dir]
    set header [file join $dir header.spice]
    nivora::char::write_file $header "* header\n"
    if {$netlist eq {}} {
        set netlist [file join $::energy_cases energy_cells.spice]
    }
    return [nivora::energy::prepare [dict create SIGNOFF_DIR $dir SIGNOFF_NETLIST $netlist \
        SIGNOFF_HEADER $header SIGNOFF_VDD 1.8 SIGNOFF_CORNER tt]]
}

test energy-deck-1 {eleven sessions, and only the plain kit decks leave signoff's netlist out} -body {
    set prepared [energy_prepared]
    set netlist [file normalize [file join $energy_cases energy_cells.spice]]
    set results {}
    foreach job [dict get $prepared jobs] {
        set text [nivora::char::read_file [file join [dict get $job folder] deck.sp]]
        lappend results [dict get $job label] [expr {[string first $netlist $text] >= 0}]
    }
    set results
} -result {mh_a0 1 mh_a1 1 dfxtp_a0 1 dfxtp_a1 1 kit_a0 1 kit_a1 1 kit_spice_a0 0 kit_spice_a1 0 sync2_a0 1 sync2_a1 1 cv2 1}

test energy-deck-2 {every session drives CLK and D through the driver and a twin on supplies of their own} -body {
    set prepared [energy_prepared]
    set text [nivora::char::read_file [file join [dict get [dict get $prepared plan] kit_a1 folder] deck.sp]]
    list [regexp -all -line {^X(clk|clk_twin|d|d_twin) \S+ \S+ \S+ vgnd drv$} $text] \
        [regexp -all -line {^Vv(pwr|clk|clk_twin|d|d_twin) \S+ 0 1.8$} $text] \
        [regexp -line {^Xdut clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1$} $text] \
        [regexp -line {^Cq q vgnd 5f$} $text] [regexp -all -line {^meas tran m_cell integ i\(vvpwr\) } $text]
} -result {4 5 1 1 10}

test energy-deck-3 {D moves every 8 ns at activity 1 and is held low at activity 0} -body {
    lmap activity {0 1} {lindex [nivora::energy::source_lines $activity 1.8] 1}
} -result {{Vdin din 0 1.8} {Vdin din 0 pulse(1.8 0 2.99e-09 2e-11 2e-11 3.98e-09 8e-09)}}

test energy-deck-4 {a netlist whose kit cell, sync2_1 or inv_1 lacks the extracted title fails} -body {
    set results {}
    foreach cell {sky130_fd_sc_hd__dfxtp_1 nivora__sync2_1 nivora__inv_1} {
        set netlist [file join [scratch_dir] cells.spice]
        nivora::char::write_file $netlist [string map [list "* $cell, extracted by Magic" "* $cell"] \
            [nivora::char::read_file [file join $energy_cases energy_cells.spice]]]
        lappend results [catch {energy_prepared $netlist} message] [string match "*$cell in * lacks signoff's line*" $message]
    }
    set results
} -result {1 1 1 1 1 1}

test energy-deck-6 {sync2_1's deck watches Q one cycle behind D} -body {
    set prepared [energy_prepared]
    set plan [dict get [dict get $prepared plan] sync2_a1]
    list [dict get $plan stages] [regexp -line {^Xdut clk d q vpwr vgnd vpwr vgnd nivora__sync2_1$} \
        [nivora::char::read_file [file join [dict get $plan folder] deck.sp]]]
} -result {2 1}

test energy-deck-5 {the second check loads inv_1 and leaves its twin bare} -body {
    set prepared [energy_prepared]
    set text [nivora::char::read_file [file join [dict get $prepared cv2] deck.sp]]
    list [regexp -all -line {^Xinv(_twin)? y(_twin)? clk vinv(_twin)? vgnd vinv(_twin)? vgnd nivora__inv_1$} $text] \
        [regexp -line {^Cload y vgnd 100f$} $text] [regexp -all -line {^meas tran m_(high|low) (max|min) v\(y\) } $text]
} -result {2 1 20}

# SYNTHETIC CELL
# A cell whose energy is known by hand: 100 uA for 0.5 ns from VPWR in every
# cycle (50 fC, 90 fJ at 1.8 V), 50 fF on CLK (C V² a cycle, 162 fJ), 20 fF
# on D (C V² every second cycle at activity 1, 32.4 fJ), and Q set by a
# source of its own. The driver's gate-drain charge lifts each pin past its
# rails (10 fF on CLK swung 1.93 V and drew 4.8% over C V²), so the pin
# loads are large and the pins are held to 3%.
proc energy_synthetic {activity} {
    set folder [scratch_dir]
    nivora::char::spice_folder $folder
    set header [file join $folder header.spice]
    nivora::char::write_file $header "[join [nivora::char::model_lines tt] \n]\n.temp 25\n"
    set q [expr {$activity ? "pulse(0 1.8 5n 20p 20p 4n 8n)" : "0"}]
    set text [join [list ".subckt synthetic CLK D Q VPWR VGND VPB VNB" \
        "Iload VPWR VGND pulse(0 100u 1.5n 10p 10p 490p 4n)" "Cclk CLK VGND 50f" "Cd D VGND 20f" \
        "Vq Q VGND $q" ".ends synthetic"] \n]
    set dut [file join $folder synthetic.spice]
    nivora::char::write_file $dut "$text\n"
    nivora::char::write_file [file join $folder deck.sp] [nivora::energy::deck synthetic synthetic $text $dut $header 1.8 $activity]
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b deck.sp > run.log 2>@1
    } finally {
        cd $here
    }
    nivora::char::check_run $folder synthetic 0 ""
    return [energy_of [file join $folder table.txt] $activity]
}

test energy-synthetic-1 {a known supply current and pin loads integrate to their hand figures} -body {
    set energies [energy_synthetic 1]
    list [expr {abs([dict get $energies cell] - 90.0) < 0.09}] [expr {abs([dict get $energies clk] - 162.0) < 4.86}] \
        [expr {abs([dict get $energies d] - 32.4) < 0.97}] [rounded_energies $energies]
} -match glob -result {1 1 1 *}

test energy-synthetic-2 {a held D draws nothing from its driver} -body {
    set energies [energy_synthetic 0]
    list [expr {abs([dict get $energies cell] - 90.0) < 0.09}] [expr {abs([dict get $energies clk] - 162.0) < 4.86}] \
        [expr {abs([dict get $energies d]) < 0.01}] [rounded_energies $energies]
} -match glob -result {1 1 1 *}
