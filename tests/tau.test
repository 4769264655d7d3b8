source [file join [file dirname [info script]] helpers.tcl]
source [file join $root studies tau tau.tcl]

set tau_cases [file join [file dirname [info script]] cases]

# Settling times on the bench's offsets that follow ts = 1 ns - tau ln(offset / 1e-14 s)
# exactly, tau in ps; changes maps a point's index to a shift in s.
proc tau_points {tau {changes {}}} {
    set points {}
    set k 0
    foreach offset [nivora::tau::offsets] {
        set ts [expr {1e-9 - $tau * 1e-12 * log($offset / 1e-14)}]
        if {[dict exists $changes $k]} {
            set ts [expr {$ts + [dict get $changes $k]}]
        }
        lappend points $offset $ts
        incr k
    }
    return $points
}

proc tau_reasons {points} {
    return [nivora::tau::judge [nivora::tau::fit $points]]
}

# FIT
test tau-fit-1 {the fit recovers a known tau from exact points to 0.1%} -body {
    set fit [nivora::tau::fit [tau_points 44.0]]
    list [expr {abs([dict get $fit tau] - 44.0) < 0.044}] [expr {[dict get $fit r2] > 0.9999}] \
        [expr {abs([dict get $fit drop_small]) < 1e-6}] [expr {abs([dict get $fit drop_large]) < 1e-6}]
} -result {1 1 1 1}

test tau-fit-2 {the fit takes points in any order} -body {
    set points [tau_points 60.0]
    set reversed {}
    foreach {offset ts} $points {
        set reversed [linsert $reversed 0 $offset $ts]
    }
    expr {abs([dict get [nivora::tau::fit $reversed] tau] - 60.0) < 1e-6}
} -result 1

# Scatter on the 4th to 6th points (+e, -2e, +e) keeps the slope and both
# drop-one fits, and sets r² to Sreg / (Sreg + 6 e²).
proc tau_scatter {tau r2} {
    set u [expr {log(10.0) / 4.0}]
    set regression [expr {pow($tau * 1e-12, 2) * 60.0 * $u * $u}]
    set e [expr {sqrt($regression * (1.0 / $r2 - 1.0) / 6.0)}]
    return [tau_points $tau [dict create 3 $e 4 [expr {-2.0 * $e}] 5 $e]]
}

test tau-fit-3 {r² just under 0.995 fails} -body {
    set fit [nivora::tau::fit [tau_scatter 44.0 0.9949]]
    set reasons [nivora::tau::judge $fit]
    list [format %.4f [dict get $fit r2]] [llength $reasons] [string match {r² 0.99490 is under 0.995} [lindex $reasons 0]]
} -result {0.9949 1 1}

test tau-fit-4 {r² just over 0.995 passes} -body {
    tau_reasons [tau_scatter 44.0 0.9951]
} -result {}

# A shift h of the first point (index 0) moves the whole fit's slope by
# -h / (15 u) and leaves the fit without it; the last point by +h / (15 u).
proc tau_bent {tau change end} {
    set u [expr {log(10.0) / 4.0}]
    set whole [expr {$tau / (1.0 + $change / 100.0)}]
    set h [expr {15.0 * $u * ($whole - $tau) * 1e-12}]
    if {$end eq "small"} {
        return [tau_points $tau [dict create 0 $h]]
    }
    return [tau_points $tau [dict create 8 [expr {-$h}]]]
}

test tau-fit-5 {dropping the smallest offset: 5.1% fails either way, 4.9% passes} -body {
    set results {}
    foreach change {5.1 -5.1 4.9 -4.9} {
        set fit [nivora::tau::fit [tau_bent 44.0 $change small]]
        set reasons [nivora::tau::judge $fit]
        lappend results [format %.2f [dict get $fit drop_small]] \
            [llength [lsearch -all -glob $reasons {dropping the smallest offset*}]]
    }
    set results
} -result {5.10 1 -5.10 1 4.90 0 -4.90 0}

test tau-fit-6 {dropping the largest offset: 5.1% fails either way, 4.9% passes} -body {
    set results {}
    foreach change {5.1 -5.1 4.9 -4.9} {
        set fit [nivora::tau::fit [tau_bent 44.0 $change large]]
        set reasons [nivora::tau::judge $fit]
        lappend results [format %.2f [dict get $fit drop_large]] \
            [llength [lsearch -all -glob $reasons {dropping the largest offset*}]]
    }
    set results
} -result {5.10 1 -5.10 1 4.90 0 -4.90 0}

# The kit cell's law: 43 ps per e-fold up to the knee, 12 ps beyond it
# (architecture, "tau"). A knee at 10^-12.5 s bends the last two offsets.
test tau-fit-7 {a knee inside the offsets is caught} -body {
    set points {}
    foreach offset [nivora::tau::offsets] {
        set knee 3.1622776601683795e-13
        set ts [expr {1e-9 - 43e-12 * log(min($offset, $knee) / 1e-14) - 12e-12 * log(max($offset, $knee) / $knee)}]
        lappend points $offset $ts
    }
    expr {[tau_reasons $points] ne {}}
} -result 1

# The architecture's knee for the kit cell (43 ps per e-fold, 30 ps past
# 10^-12.5 s) and a slope drifting evenly from 72 to 48 ps, as dfxtp_1's does
# from 67 to 50 ps. Both should fail, and both pass r² and the drop-one test.
proc tau_knee_points {} {
    set knee 3.1622776601683795e-13
    set points {}
    foreach offset [nivora::tau::offsets] {
        lappend points $offset [expr {1e-9 - 43e-12 * log(min($offset, $knee) / 1e-14) - 30e-12 * log(max($offset, $knee) / $knee)}]
    }
    return $points
}

proc tau_drift_points {} {
    set span [expr {log(100.0)}]
    set points {}
    foreach offset [nivora::tau::offsets] {
        set x [expr {log($offset / 1e-14)}]
        lappend points $offset [expr {1e-9 - 1e-12 * (72.0 * $x - 12.0 * $x * $x / $span)}]
    }
    return $points
}

test tau-fit-7a {the halves of the offsets show a knee and a drifting slope} -body {
    set results {}
    foreach points [list [tau_knee_points] [tau_drift_points] [tau_points 44.0]] {
        set fit [nivora::tau::fit $points]
        lappend results [format %.1f [dict get $fit lower]] [format %.1f [dict get $fit upper]]
    }
    set results
} -result {43.0 36.5 66.0 54.0 44.0 44.0}

test tau-miss-1 {a knee of 43 to 30 ps inside the offsets fails the fit} -body {
    listed_miss miss:tau_fit_curvature [expr {[tau_reasons [tau_knee_points]] ne {}}] 1
} -result {listed as miss:tau_fit_curvature}

test tau-miss-2 {a slope drifting from 72 to 48 ps fails the fit} -body {
    listed_miss miss:tau_fit_curvature [expr {[tau_reasons [tau_drift_points]] ne {}}] 1
} -result {listed as miss:tau_fit_curvature}

test tau-fit-8 {an offset of zero or below fails} -body {
    set results {}
    foreach offset {0 -1e-14} {
        lappend results [catch {nivora::tau::fit [lreplace [tau_points 44.0] 0 0 $offset]} message] \
            [string match {*has no logarithm*} $message]
    }
    set results
} -result {1 1 1 1}

test tau-fit-9 {a settling time that is no measurement fails} -body {
    list [catch {nivora::tau::fit [lreplace [tau_points 44.0] 5 5 -1]} message] $message
} -match glob -result {1 {*is not a measurement}}

test tau-fit-10 {a settling time that grows with the offset fails} -body {
    list [catch {nivora::tau::fit [tau_points -30.0]} message] $message
} -match glob -result {1 {*does not fall*}}

test tau-fit-11 {too few points fail} -body {
    list [catch {nivora::tau::fit [lrange [tau_points 44.0] 0 5]} message] $message
} -match glob -result {1 {*too few*}}

# SESSION TABLE
# A table of one session in which the tipping offset lies at 100 ps: the
# verdicts follow from it, and the sweep follows tau_points.
proc tau_table {{changes {}} {drop {}}} {
    set low -2e-10
    set high 4e-10
    set lines {}
    foreach {label x} [list bisect/high $high bisect/low $low] {
        lappend lines "$label/verdict [expr {$x > 1e-10 ? 1 : 0}]" "$label/ready 0.001" "$label/final [expr {$x > 1e-10 ? 1.8 : 0.0}]" "$label/reached 3.7e-09"
    }
    for {set step 1} {$step <= $nivora::tau::steps} {incr step} {
        set x [expr {($low + $high) / 2.0}]
        set verdict [expr {$x > 1e-10 ? 1 : 0}]
        lappend lines "bisect/$step/verdict $verdict" "bisect/$step/ready 0" "bisect/$step/final [expr {1.8 * $verdict}]" "bisect/$step/reached 3.7e-09"
        if {$verdict} {
            set high $x
        } else {
            set low $x
        }
    }
    lappend lines "t0 [format %.6g [expr {($low + $high) / 2.0}]]"
    set k 0
    foreach {offset ts} [tau_points 44.0] {
        lappend lines "sweep/$k/verdict 1" "sweep/$k/ready 0" "sweep/$k/final 1.8" "sweep/$k/reached 3.7e-09" "sweep/$k/ts $ts"
        incr k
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

test tau-table-1 {a whole table gives t0 and the nine points} -body {
    set results [nivora::tau::read_results [tau_table] 1.8]
    list [expr {abs([dict get $results t0] - 1e-10) < 1e-16}] [expr {[llength [dict get $results points]] / 2}] \
        [format %.3f [dict get [nivora::tau::fit [dict get $results points]] tau]]
} -result {1 9 44.000}

test tau-table-2 {a bisection one step past its count fails} -body {
    set path [tau_table]
    set handle [open $path a]
    puts $handle "bisect/25/verdict 1\nbisect/25/ready 0\nbisect/25/final 1.8\nbisect/25/reached 3.7e-09"
    close $handle
    list [catch {nivora::tau::read_results $path 1.8} message] $message
} -match glob -result {1 {*bisect/25/* which the deck did not plan}}

test tau-table-3 {a bisection one step short of its count fails} -body {
    list [catch {nivora::tau::read_results [tau_table {} {bisect/24/verdict bisect/24/ready bisect/24/final bisect/24/reached}] 1.8} message] $message
} -match glob -result {1 {*lacks 4 measurement(s)*}}

test tau-table-4 {a missing measurement fails} -body {
    list [catch {nivora::tau::read_results [tau_table {} {sweep/4/ts}] 1.8} message] $message
} -match glob -result {1 {*lacks 1 measurement(s), the first sweep/4/ts}}

test tau-table-5 {a garbled ngspice line fails} -body {
    list [catch {nivora::tau::read_results [tau_table {sweep/4/ts 4.2E-10x}] 1.8} message] $message
} -match glob -result {1 {*is not "key value"*}}

test tau-table-6 {an empty measurement, as a failed one leaves, fails} -body {
    list [catch {nivora::tau::read_results [tau_table {sweep/4/ts {}}] 1.8} message] $message
} -match glob -result {1 {*is not "key value"*}}

test tau-table-7 {a transient left undecided fails} -body {
    list [catch {nivora::tau::read_results [tau_table {bisect/7/verdict 2 bisect/7/final 0.9}] 1.8} message] $message
} -match glob -result {1 {*0.9 V at the end of bisect/7, neither low nor high}}

test tau-table-8 {a window that does not hold t0 fails} -body {
    list [catch {nivora::tau::read_results [tau_table {bisect/low/verdict 1}] 1.8} message] $message
} -match glob -result {1 {*does not hold the tipping offset}}

test tau-table-9 {a transient that stopped short fails} -body {
    list [catch {nivora::tau::read_results [tau_table {sweep/2/reached 1.2e-09}] 1.8} message] $message
} -match glob -result {1 {*sweep/2 stopped at 1.2e-09 s}}

test tau-table-10 {Q high before the capturing edge fails} -body {
    list [catch {nivora::tau::read_results [tau_table {bisect/3/ready 1.7}] 1.8} message] $message
} -match glob -result {1 {*not low before the capturing edge in bisect/3}}

test tau-table-11 {a sweep point that did not capture fails} -body {
    list [catch {nivora::tau::read_results [tau_table {sweep/0/verdict 0 sweep/0/final 0}] 1.8} message] $message
} -match glob -result {1 {*did not capture D}}

test tau-table-12 {a t0 that the verdicts do not give fails} -body {
    list [catch {nivora::tau::read_results [tau_table {t0 1.2e-10}] 1.8} message] $message
} -match glob -result {1 {*is not the * of its verdicts}}

# DECK
test tau-deck-1 {the deck bisects in its step count and sweeps nine offsets} -body {
    set text [nivora::tau::deck dfxtp nivora__dfxtp_1 ".subckt nivora__dfxtp_1 CLK D Q VPWR VGND VPB VNB\n.ends" \
        /x/cells.spice /x/header.spice 1.8]
    list [regexp -all {while step < 24.5} $text] [regexp -all {\nlet x = t0 \+ } $text] \
        [regexp -all {\ntran 1e-12 } $text] [regexp {\.options reltol=1e-6 vntol=1e-9 abstol=1e-15\n} $text] \
        [regexp {\nXdut clk d q vpwr vgnd vpwr vgnd nivora__dfxtp_1\n} $text]
} -result {1 9 12 1 1}

test tau-deck-2 {the kit's port order is followed} -body {
    set text [nivora::tau::deck kit sky130_fd_sc_hd__dfxtp_1 [nivora::study::kit_cell sky130_fd_sc_hd__dfxtp_1] \
        /x/kit.spice /x/header.spice 1.8]
    regexp -inline {\nXdut [^\n]*} $text
} -result "{\nXdut clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1}"

test tau-deck-3 {a port the bench does not drive fails} -body {
    list [catch {nivora::study::instance Xdut ".subckt odd CLK D Q RESET_B VPWR VGND" odd} message] $message
} -match glob -result {1 {*port RESET_B that the bench does not drive}}

test tau-deck-4 {the offsets are nine quarter decades from 1e-14 s} -body {
    lmap offset [nivora::tau::offsets] {format %.4g $offset}
} -result {1e-14 1.778e-14 3.162e-14 5.623e-14 1e-13 1.778e-13 3.162e-13 5.623e-13 1e-12}

# NETLISTS
test tau-netlist-1 {a subcircuit defined twice fails} -body {
    set text ".subckt a x y\n.ends\n.SUBCKT A x y\n.ends\n"
    list [catch {nivora::study::cut_subckt $text a test} message] $message
} -match glob -result {1 {*defines a 2 times}}

test tau-netlist-2 {a missing subcircuit and one with no end fail} -body {
    list [catch {nivora::study::cut_subckt ".subckt b x\n.ends\n" a test} first] \
        [catch {nivora::study::cut_subckt ".subckt a x\nR1 x 0 1\n" a test} second] $first $second
} -match glob -result {1 1 {*holds no subcircuit a} {*has no .ends after*}}

test tau-netlist-3 {the kit cell is cut whole from the kit's netlist} -body {
    set text [nivora::study::kit_cell sky130_fd_sc_hd__dfxtp_1]
    list [regexp -all -line {^X} $text] [lindex [split $text \n] 0] [lindex [split $text \n] end]
} -result {24 {.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q} .ends}

test tau-netlist-4 {a plain netlist in the extracted place fails} -body {
    set results {}
    foreach text [list [nivora::char::read_file lib/cdl/nivora__dfxtp_1.cdl] [nivora::study::kit_cell sky130_fd_sc_hd__dfxtp_1]] \
            cell {nivora__dfxtp_1 sky130_fd_sc_hd__dfxtp_1} {
        lappend results [catch {nivora::study::check_extracted $text $cell test} message] \
            [string match {*lacks signoff's line*} $message]
    }
    set results
} -result {1 1 1 1}

test tau-netlist-5 {an extracted cell is taken with its title} -body {
    set text [nivora::char::read_file [file join $tau_cases tau_cells.spice]]
    lindex [split [nivora::study::check_extracted $text nivora__dfxtp_1 test] \n] 0
} -result {.subckt nivora__dfxtp_1 CLK D Q VPWR VGND VPB VNB}

test tau-netlist-6 {the latch nets become ports under a new name, and a net the cell lacks fails} -body {
    set text [nivora::study::cut_subckt [nivora::char::read_file [file join $tau_cases tau_cells.spice]] nivora__dfxtp_1 test]
    set exposed [nivora::study::expose $text nivora__dfxtp_1 kick_nivora__dfxtp_1 {m mb}]
    list [lindex [split $exposed \n] 0] [lindex [split $exposed \n] end] \
        [catch {nivora::study::expose $text nivora__dfxtp_1 kick {m nowhere}} message] $message
} -result {{.subckt kick_nivora__dfxtp_1 CLK D Q VPWR VGND VPB VNB m mb} {.ends kick_nivora__dfxtp_1} 1 {nivora::study: nivora__dfxtp_1 has no net nowhere}}

# The bench's folders from a netlist that holds both cells as signoff
# writes them
proc tau_prepared {} {
    set dir [scratch_dir]
    set header [file join $dir header.spice]
    nivora::char::write_file $header "* header\n"
    set netlist [file join $::tau_cases tau_cells.spice]
    return [nivora::tau::prepare [dict create SIGNOFF_DIR $dir SIGNOFF_NETLIST $netlist \
        SIGNOFF_HEADER $header SIGNOFF_VDD 1.8 SIGNOFF_CORNER tt]]
}

test tau-bench-1 {the plain kit decks never include signoff's netlist, and the others do} -body {
    set prepared [tau_prepared]
    set netlist [file normalize [file join $tau_cases tau_cells.spice]]
    set results {}
    foreach job [dict get $prepared jobs] {
        set text [nivora::char::read_file [file join [dict get $job folder] deck.sp]]
        lappend results [dict get $job label] [expr {[string first $netlist $text] >= 0}]
    }
    set results
} -result {mh 1 dfxtp 1 kit 0 kit_extracted 1 kick_mh 0 kick_dfxtp 0 kick_kit 0 kick_kit_extracted 0}

test tau-bench-2 {the kit cell's deck holds the kit's own subcircuit} -body {
    set prepared [tau_prepared]
    set folder [dict get [dict get $prepared plan] kit folder]
    set text [nivora::char::read_file [file join $folder sky130_fd_sc_hd__dfxtp_1.spice]]
    list [regexp -all -line {^X} $text] [regexp {w=420000u} $text]
} -result {24 1}

test tau-bench-3 {a netlist whose kit cell lacks the extracted title fails} -body {
    set dir [scratch_dir]
    set netlist [file join $dir cells.spice]
    nivora::char::write_file $netlist [string map {{* sky130_fd_sc_hd__dfxtp_1, extracted by Magic} {* sky130_fd_sc_hd__dfxtp_1}} \
        [nivora::char::read_file [file join $tau_cases tau_cells.spice]]]
    list [catch {nivora::tau::prepare [dict create SIGNOFF_DIR $dir SIGNOFF_NETLIST $netlist \
        SIGNOFF_HEADER $netlist SIGNOFF_VDD 1.8 SIGNOFF_CORNER tt]} message] $message
} -match glob -result {1 {*sky130_fd_sc_hd__dfxtp_1 in * lacks signoff's line*}}

test tau-bench-3a {mh_dfxtp_1 runs from signoff's schematic or its extraction, and any other title fails} -body {
    set results {}
    foreach title {{* nivora__mh_dfxtp_1} {* nivora__mh_dfxtp_1, extracted by Magic} {* nivora__mh_dfxtp_1 plain}} {
        set dir [scratch_dir]
        set netlist [file join $dir cells.spice]
        nivora::char::write_file $netlist [string map [list "* nivora__mh_dfxtp_1\n" "$title\n"] \
            [nivora::char::read_file [file join $tau_cases tau_cells.spice]]]
        if {[catch {nivora::tau::prepare [dict create SIGNOFF_DIR $dir SIGNOFF_NETLIST $netlist \
                SIGNOFF_HEADER $netlist SIGNOFF_VDD 1.8 SIGNOFF_CORNER tt]} prepared]} {
            lappend results [string match {*has the title "\* nivora__mh_dfxtp_1 plain", which is neither*} $prepared]
            continue
        }
        set plan [dict get $prepared plan]
        lappend results [dict get $plan mh kind] [dict get $plan kick_mh source]
    }
    set results
} -result {schematic schematic extracted extracted 1}

test tau-bench-3b {the sessions file names each netlist's kind, and a garbled line fails} -body {
    set plan [dict get [tau_prepared] plan]
    set sessions [nivora::study::read_sessions test [nivora::study::sessions_text $plan]]
    list [dict get $sessions mh kind] [dict get $sessions kit kind] [dict get $sessions kick_kit_extracted kind] \
        [catch {nivora::study::read_sessions test "mh nivora__mh_dfxtp_1 drawn\n"} message] $message
} -result {schematic plain extracted 1 {test: sessions line 1 is not "label cell kind": mh nivora__mh_dfxtp_1 drawn}}

test tau-bench-4 {a bench run without signoff's settings fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
} -body {
    list [catch {nivora::study::signoff_env} message] $message
} -cleanup {
    array set ::env $saved
} -match glob -result {1 {*SIGNOFF_NETLIST is not set*}}

# LOGS
test tau-log-1 {a log with a redefined subcircuit fails} -body {
    list [catch {nivora::study::check_log "Circuit: x\nWarning: redefinition of .subckt sky130_fd_sc_hd__dfxtp_1, ignored\n" kit} message] $message
} -match glob -result {1 {*kit read a subcircuit twice*}}

# The Tcl inside Magic has no clock command, which the session runner times
# its sessions with, so these tests run it in tclsh
proc tau_sessions {decks} {
    set words {}
    foreach {label text} $decks {
        set folder [scratch_dir]
        nivora::char::write_file [file join $folder deck.sp] $text
        lappend words $label $folder
    }
    catch {exec tclsh [file join $::tau_cases tau_sessions.tcl] {*}$words 2>@1} output
    return $output
}

test tau-log-2 {a session whose deck defines a subcircuit twice fails in ngspice's own words} -body {
    tau_sessions [list twice "* twice\n.subckt two a b\nR1 a b 1k\n.ends\n.subckt two a b\nR1 a b 2k\n.ends\nX1 n 0 two\nV1 n 0 1\n.control\nop\n.endc\n.end\n"]
} -match glob -result {failed: *twice read a subcircuit twice: Warning: redefinition of .subckt two*}

test tau-log-3 {sessions run two at a time, and a failing one is named} -body {
    set decks {}
    foreach label {one two three} {
        set body [expr {$label eq "two" ? "X1 n 0 missing" : "R1 n 0 1k"}]
        lappend decks $label "* $label\nV1 n 0 1\n$body\n.control\nop\n.endc\n.end\n"
    }
    set output [tau_sessions $decks]
    list [string match {failed: *ngspice failed on two*} $output] [string match {*on one*} $output] [string match {*on three*} $output]
} -result {1 0 0}

test tau-log-4 {three sessions run two at a time and all report} -body {
    set decks {}
    foreach label {one two three} {
        lappend decks $label "* $label\nV1 n 0 1\nR1 n 0 1k\n.control\nop\n.endc\n.end\n"
    }
    tau_sessions $decks
} -result {ran: one two three, at most 2 at once}

# KICK CHECK
proc tau_growth {tau {changes {}}} {
    set lines {}
    for {set i 0} {$i <= 1200} {incr i} {
        set t [expr {$i * 1e-12}]
        set g [expr {1e-6 * exp($t / ($tau * 1e-12))}]
        if {[dict exists $changes $i]} {
            set g [dict get $changes $i]
        }
        lappend lines [format " %.8e  %.8e " $t $g]
    }
    return [join $lines \n]\n
}

test tau-kick-1 {the kick fit recovers a known tau to 0.1%} -body {
    set fit [nivora::tau::kick_fit [tau_growth 44.0]]
    list [expr {abs([dict get $fit tau] - 44.0) < 0.044}] [expr {[dict get $fit r2] > 0.9999}]
} -result {1 1}

test tau-kick-2 {a kick that falls below its balance point once grown fails} -body {
    list [catch {nivora::tau::kick_fit [tau_growth 44.0 {150 -1e-6}]} message] $message
} -match glob -result {1 {*fell below its balance point at 1.5*e-10 s}}

test tau-kick-2a {noise about the balance point before the kick is taken} -body {
    set fit [nivora::tau::kick_fit [tau_growth 44.0 {0 -1e-16 1 1e-16 2 -2e-16}]]
    expr {abs([dict get $fit tau] - 44.0) < 0.044}
} -result 1

test tau-kick-3 {a kick that never reaches 10 mV fails} -body {
    list [catch {nivora::tau::kick_fit [tau_growth 135.0]} message] $message
} -match glob -result {1 {*never grew to 0.01 V}}

test tau-kick-4 {a garbled kick line fails, as does an empty file} -body {
    list [catch {nivora::tau::kick_fit [string map {{ 1.00000000e-10 } { 1.0000e-10x }} [tau_growth 44.0]]} first] \
        [catch {nivora::tau::kick_fit ""} second] $first $second
} -match glob -result {1 1 {*is not "time growth"*} {*wrote no growth}}

# A kick run's folder: its table and the growth it wrote
proc tau_kick_folder {{changes {}} {growth yes}} {
    set folder [scratch_dir]
    set table [dict create kick/low_current -6.75888E-05 kick/high_current 1.41923E-05 kick/balance 0.79006 kick/reached 3E-09]
    set lines {}
    dict for {key value} [dict merge $table $changes] {
        lappend lines "$key $value"
    }
    nivora::char::write_file [file join $folder table.txt] "[join $lines \n]\n"
    if {$growth} {
        nivora::char::write_file [file join $folder kick.txt] [tau_growth 46.0]
    }
    return $folder
}

test tau-kick-7 {a whole kick run gives its tau} -body {
    format %.2f [dict get [nivora::tau::read_kick [tau_kick_folder] kick_kit] tau]
} -result 46.00

test tau-kick-8 {a kick run with no balance point, cut short, without its growth or garbled fails} -body {
    set results {}
    foreach folder [list [tau_kick_folder {kick/high_current -1e-6}] [tau_kick_folder {kick/reached 1e-12}] \
            [tau_kick_folder {} no] [tau_kick_folder {kick/balance {}}]] \
            pattern {{*found no balance point*} {*stopped at 1e-12 s} {*wrote no *kick.txt} {*is not "key value"*}} {
        lappend results [catch {nivora::tau::read_kick $folder kick_kit} message] [string match $pattern $message]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

test tau-kick-5 {the kick difference keeps its sign in both orders} -body {
    list [format %.2f [nivora::tau::kick_difference 60.0 50.0]] [format %.2f [nivora::tau::kick_difference 50.0 60.0]] \
        [catch {nivora::tau::kick_difference 50.0 0} message] $message
} -match glob -result {20.00 -16.67 1 {*"0" is not a time constant}}

# A 44 ps growth that gains a further factor over its first few hundred ps,
# as when more than the kicked node moves at the kick
proc tau_bent_growth {factor} {
    set lines {}
    for {set i 0} {$i <= 1500} {incr i} {
        set t [expr {$i * 1e-12}]
        lappend lines [format " %.8e  %.8e " $t [expr {1e-6 * exp($t / 44e-12) * (1.0 + $factor - $factor * exp(-$t / 100e-12))}]]
    }
    return [join $lines \n]
}

test tau-kick-6 {a kick growth bent by a factor of 20 fails its r²} -body {
    set fit [nivora::tau::kick_fit [tau_bent_growth 19.0]]
    list [format %.1f [dict get $fit tau]] [nivora::tau::judge $fit]
} -result {36.8 {{r² 0.99400 is under 0.995}}}

test tau-miss-3 {a kick growth bent by a factor of 10 fails its fit} -body {
    listed_miss miss:tau_fit_curvature [expr {[nivora::tau::judge [nivora::tau::kick_fit [tau_bent_growth 9.0]]] ne {}}] 1
} -result {listed as miss:tau_fit_curvature}

# FIGURES
test tau-figures-1 {ratios put our cell over the kit's, whichever is larger} -body {
    set results {}
    foreach pair {{50.0 40.0} {40.0 50.0}} {
        lassign $pair ours kit
        set fit [dict create r2 0.999 drop_small 1.0 drop_large -1.0]
        set fits [dict create dfxtp [dict merge $fit [dict create tau $ours]] kit [dict merge $fit [dict create tau $kit]] \
            kit_extracted [dict merge $fit [dict create tau 64.0]]]
        set figures [dict get [nivora::tau::figures $fits {}] figures]
        lappend results [format %.3f [dict get $figures dfxtp_over_kit]] [format %.3f [dict get $figures kit_extracted_over_kit]]
    }
    set results
} -result {1.250 1.600 0.800 1.280}

test tau-figures-2 {a failed fit is named and its figures still print} -body {
    set fits [dict create kit [dict create tau 44.0 r2 0.99 drop_small 6.0 drop_large 0.0]]
    set outcome [nivora::tau::figures $fits {}]
    list [dict get $outcome figures] [dict get $outcome failures]
} -result {{tau_kit_ps 44.0 r2_kit 0.99 drop_small_kit_pct 6.0 drop_large_kit_pct 0.0} {{kit: r² 0.99000 is under 0.995} {kit: dropping the smallest offset moves tau by +6.00%, not under 5%}}}

test tau-figures-2a {the kick error is printed without its sign, the difference with it} -body {
    set results {}
    foreach kick {40.0 80.0} {
        set fits [dict create dfxtp [dict create tau 60.0 r2 0.999 drop_small 1.0 drop_large -1.0]]
        set kicks [dict create dfxtp [dict create tau $kick r2 0.999 drop_small 0.5 drop_large -0.5]]
        set figures [dict get [nivora::tau::figures $fits $kicks] figures]
        lappend results [format %.2f [dict get $figures dfxtp_kick_error_pct]] [format %.2f [dict get $figures dfxtp_kick_difference_pct]]
    }
    set results
} -result {33.33 -33.33 33.33 33.33}

test tau-figures-2b {a kick fit that fails its gates is named} -body {
    set fits [dict create kit [dict create tau 44.0 r2 0.999 drop_small 1.0 drop_large -1.0]]
    set kicks [dict create kit [dict create tau 45.0 r2 0.99 drop_small 0.5 drop_large -0.5]]
    set kicks [dict create kit [dict create tau 45.0 r2 0.99 drop_small 5.5 drop_large -0.5]]
    dict get [nivora::tau::figures $fits $kicks] failures
} -result {{kick kit: r² 0.99000 is under 0.995} {kick kit: dropping the smallest level moves tau by +5.50%, not under 5%}}

test tau-figures-2c {mh_dfxtp_1 over each reference, and its kick error under the plain name, in both orders} -body {
    set results {}
    set fit [dict create r2 0.999 drop_small 1.0 drop_large -1.0]
    foreach pair {{30.0 36.0} {36.0 30.0}} {
        lassign $pair fitted kicked
        set fits [dict create mh [dict merge $fit [dict create tau $fitted]] dfxtp [dict merge $fit [dict create tau 60.0]] \
            kit [dict merge $fit [dict create tau 44.0]]]
        set kicks [dict create mh [dict merge $fit [dict create tau $kicked]] kit [dict merge $fit [dict create tau 46.0]]]
        set figures [dict get [nivora::tau::figures $fits $kicks] figures]
        foreach name {mh_over_kit mh_over_dfxtp kick_error_pct mh_kick_over_kit_kick} {
            lappend results [format %.3f [dict get $figures $name]]
        }
    }
    set results
} -result {0.682 0.500 20.000 0.783 0.818 0.600 16.667 0.652}

test tau-figures-2d {no kick error is printed without mh_dfxtp_1's kick} -body {
    set fits [dict create dfxtp [dict create tau 60.0 r2 0.999 drop_small 1.0 drop_large -1.0]]
    set kicks [dict create dfxtp [dict create tau 80.0 r2 0.999 drop_small 1.0 drop_large -1.0]]
    dict exists [dict get [nivora::tau::figures $fits $kicks] figures] kick_error_pct
} -result 0

test tau-figures-3 {a kick check with no fit to compare fails} -body {
    list [catch {nivora::tau::figures {} {dfxtp {tau 50.0 r2 1.0}}} message] $message
} -match glob -result {1 {*has no fit to compare with}}

test tau-figures-4 {a figure that is no number fails} -body {
    list [catch {nivora::study::figure_line tau_kit_ps nan} message] [catch {nivora::study::figure_line tau_kit_ps abc} other]
} -result {1 1}

# REPORT AND PLOT
# tests/fixtures/tau_run holds the figures and points of the bench's run at
# tt (signoff sim signoff/nivora.toml tau, before commit).
set tau_run [file join $root tests fixtures tau_run]
source [file join $root studies tau report.tcl]

proc tau_run_copy {{figure_changes {}} {point_changes {}}} {
    set folder [scratch_dir]
    foreach name {tau_figures.txt tau_points.csv} changes [list $figure_changes $point_changes] {
        set text [nivora::char::read_file [file join $::tau_run $name]]
        nivora::char::write_file [file join $folder $name] [string map $changes $text]
    }
    return $folder
}

test tau-report-1 {the report gives each netlist's fit and the kick checks} -body {
    set out [file join [scratch_dir] tau.md]
    nivora::tau_report::main [list $tau_run abc1234 "signoff sim signoff/nivora.toml tau --corner tt" $out]
    set text [nivora::char::read_file $out]
    list [regexp {at commit abc1234} $text] [regexp -all -line {^\| sky130_fd_sc_hd__dfxtp_1, [^|]* \| [0-9.]+ \| 0\.9[0-9]+ \|} $text] \
        [regexp -all -line {^\| 1(\.78)?e-1[234] \|} $text]
} -result {1 2 5}

test tau-report-2 {a missing figure fails the report} -body {
    set folder [tau_run_copy {{r2_kit = } {r2_kitx = }}]
    list [catch {nivora::tau_report::main [list $folder abc1234 x [file join $folder tau.md]]} message] $message
} -match glob -result {1 {*printed no figure r2_kit}}

test tau-report-2a {a point written at another offset fails the report} -body {
    set folder [tau_run_copy {} {{kit,1e-14,} {kit,2e-14,}}]
    list [catch {nivora::tau_report::main [list $folder abc1234 x [file join $folder tau.md]]} message] $message
} -match glob -result {1 {*point 1 of kit is at 2e-14 s, not at the bench's offset 1e-14 s}}

test tau-report-3 {a garbled figure line and a short points file fail the report} -body {
    set first [tau_run_copy {{tau_kit_ps = } {tau_kit_ps = x}}]
    set second [tau_run_copy {} {{kit,1e-14,} {kitx,1e-14,}}]
    list [catch {nivora::tau_report::main [list $first abc1234 x [file join $first tau.md]]} one] \
        [catch {nivora::tau_report::main [list $second abc1234 x [file join $second tau.md]]} two] $one $two
} -match glob -result {1 1 {*is not "name = number"*} {*lacks the nine points of kit}}

proc tau_plot {folder} {
    if {![info exists ::env(PLOT_PYTHON)]} {
        error "PLOT_PYTHON is not set: run the tests through make test"
    }
    set out [file join [scratch_dir] tau.png]
    set status [catch {exec $::env(PLOT_PYTHON) studies/tau/plot.py $folder $out 2>@1} output]
    set head [expr {[file exists $out] ? [string range [nivora::char::read_file $out] 1 3] : ""}]
    return [list $status $head $output]
}

test tau-plot-1 {the plot of a run is a PNG} -body {
    lrange [tau_plot $tau_run] 0 1
} -result {0 PNG}

test tau-plot-2 {a plot whose points do not give the printed tau fails} -body {
    tau_plot [tau_run_copy {{tau_kit_ps = 44} {tau_kit_ps = 88}}]
} -match glob -result {1 {} {*give tau 44.* ps, the bench printed 88.* ps*}}

test tau-plot-3 {a plot with an offset of zero fails} -body {
    tau_plot [tau_run_copy {} {{kit,1e-14,} {kit,0,}}]
} -match glob -result {1 {} {*has no logarithm*}}
