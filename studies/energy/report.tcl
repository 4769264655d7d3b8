source [file join [file dirname [file normalize [info script]]] energy.tcl]

namespace eval nivora::energy_report {
    variable netlists {
        dfxtp     "nivora__dfxtp_1, extracted by signoff"
        kit       "sky130_fd_sc_hd__dfxtp_1, extracted by signoff (the reference)"
        kit_spice "sky130_fd_sc_hd__dfxtp_1, the kit's SPICE netlist"
        sync2     "nivora__sync2_1, extracted by signoff (over two kit cells)"
    }

    # Ratio figures: name and the count of kit cells below it
    variable ratios {
        dfxtp     {dfxtp_over_kit 1}
        kit_spice {kit_spice_over_kit 1}
        sync2     {sync2_over_two_kit 2}
    }

    # The bench prints six digits, so a sum of four figures may be off by
    # half a unit in the sixth digit of each.
    variable sum_tolerance 1e-5     ;# of the four figures' sizes added
    variable ratio_tolerance 1e-4   ;# relative

    # Locked rows
    variable dfxtp_most 1.0         ;# energy_dfxtp_a1, over the kit
    variable cv2_most 10.0          ;# energy_cv2_check, %
}

interp alias {} nivora::energy_report::figure {} nivora::study::figure "energy report"

# Cell, CLK and D as printed must add up to the printed total
proc nivora::energy_report::parts {figures session} {
    variable sum_tolerance
    set row [dict create]
    foreach {key suffix} {total fj cell cell_fj clk clk_fj d d_fj} {
        dict set row $key [figure $figures ${session}_$suffix]
    }
    set sum [expr {[dict get $row cell] + [dict get $row clk] + [dict get $row d]}]
    set sizes [expr {abs([dict get $row cell]) + abs([dict get $row clk]) + abs([dict get $row d]) + abs([dict get $row total])}]
    if {abs($sum - [dict get $row total]) > $sum_tolerance * $sizes} {
        error [format "energy report: %s: cell, CLK and D add up to %.6g fJ, but the total printed is %s fJ" \
            $session $sum [dict get $row total]]
    }
    return $row
}

proc nivora::energy_report::ratio {figures label activity total reference} {
    variable ratio_tolerance
    variable ratios
    if {$label eq "kit"} {
        return 1.0
    }
    lassign [dict get $ratios $label] stem count
    set name ${stem}_a$activity
    set printed [figure $figures $name]
    set expected [expr {$total / ($count * $reference)}]
    if {abs($printed - $expected) > $ratio_tolerance * abs($expected)} {
        set below [expr {$count == 1 ? "kit_a${activity}_fj" : "$count times kit_a${activity}_fj"}]
        error [format "energy report: %s is %s, but %s_a%s_fj over %s is %.6g" \
            $name $printed $label $activity $below $expected]
    }
    return $printed
}

proc nivora::energy_report::verdict {value most} {
    return [expr {$value <= $most ? "passes" : "fails"}]
}

proc nivora::energy_report::markdown {figures commit command} {
    variable netlists
    variable dfxtp_most
    variable cv2_most
    set period [format %g $nivora::energy::period]
    set lines [list "# Energy bench" "" \
        "Written by \`studies/energy/report.tcl\` from the run of \`$command\` at commit $commit," \
        "with \`reports/energy.png\` drawn from the same run by \`studies/energy/plot.py\`," \
        "both at tt (1.80 V, 25 C)." "" \
        "Each netlist ran once at each data activity in an ngspice session of its own, with" \
        "\`$nivora::energy::options\` and a transient step of at most [format %g [expr {$nivora::energy::largest_step * 1e12}]] ps." \
        "A session runs [expr {$nivora::energy::settling + $nivora::energy::cycles}] cycles of a $period ns clock, and the energy is averaged over the last $nivora::energy::cycles." \
        "D changes at the falling CLK edge. At activity 0 D is held low, and at activity 1 it toggles every cycle." \
        "Q carries [format %g $nivora::energy::load] fF. CLK and D are each driven by the bench's two-device driver \`drv\` on a supply" \
        "of its own, and the energy of an unloaded twin of that driver is subtracted, so the total is the" \
        "energy drawn from the cell's supply plus that of the charge its CLK and D pins draw. A run fails" \
        "when a twin draws more than [format %g $nivora::energy::twin_floor] fJ a cycle above its loaded driver." "" \
        "| netlist | activity | cell (fJ) | CLK drive (fJ) | D drive (fJ) | total (fJ) | over the kit's extraction |" \
        "|---|---|---|---|---|---|---|"]

    # Energy table
    set references [dict create]
    foreach activity $nivora::energy::activities {
        set total [dict get [parts $figures kit_a$activity] total]
        if {$total <= 0} {
            error "energy report: kit_a${activity}_fj is $total fJ, which no ratio can be taken over"
        }
        dict set references $activity $total
    }
    foreach {label words} $netlists {
        foreach activity $nivora::energy::activities {
            set row [parts $figures ${label}_a$activity]
            set over [ratio $figures $label $activity [dict get $row total] [dict get $references $activity]]
            lappend lines [format "| %s | %s | %.2f | %.2f | %.2f | %.2f | %.3f |" $words $activity \
                [dict get $row cell] [dict get $row clk] [dict get $row d] [dict get $row total] $over]
        }
    }

    # Second check
    set error [figure $figures cv2_error_pct]
    lappend lines "" "## Second check" "" \
        "nivora__inv_1 from the extracted netlist follows the CLK driver onto [format %g $nivora::energy::cv2_load] fF through the same" \
        "cycles, beside an unloaded twin whose energy is subtracted. Its energy a cycle is compared with" \
        "C V² and with C times VDD times the swing measured on its output. The locked row" \
        "energy_cv2_check holds the error to at most [format %g $cv2_most]%, and [verdict $error $cv2_most] at [format %.2f $error]%." "" \
        "| figure | value | meaning |" "|---|---|---|" \
        [format "| cv2_fj | %.2f fJ | energy a cycle, twin subtracted |" [figure $figures cv2_fj]] \
        [format "| cv2_expected_fj | %.2f fJ | C V² |" [figure $figures cv2_expected_fj]] \
        [format "| cv2_difference_pct | %+.2f%% | against C V² |" [figure $figures cv2_difference_pct]] \
        [format "| cv2_error_pct | %.2f%% | the same without its sign |" $error] \
        [format "| cv2_swing_v | %.3f V | output swing, mean of the counted cycles |" [figure $figures cv2_swing_v]] \
        [format "| cv2_swing_difference_pct | %+.2f%% | against C x VDD x swing |" [figure $figures cv2_swing_difference_pct]]

    # Locked rows
    set over [figure $figures dfxtp_over_kit_a1]
    lappend lines "" "## Locked rows" "" \
        [format "energy_dfxtp_a1 %s, with nivora__dfxtp_1 at %.3f of the kit cell's energy at activity 1 (at most %.1f)." \
            [verdict $over $dfxtp_most] $over $dfxtp_most] \
        "energy_mh_a0 and energy_mh_a1 wait for mh_dfxtp_1."
    return "[join $lines \n]\n"
}

proc nivora::energy_report::main {arguments} {
    if {[llength $arguments] < 3 || [llength $arguments] > 4} {
        error "usage: tclsh studies/energy/report.tcl RUN_FOLDER COMMIT COMMAND \[OUT\]"
    }
    lassign $arguments folder commit command out
    if {$out eq ""} {
        set out reports/energy.md
    }
    set path [file join $folder energy_figures.txt]
    if {![file exists $path]} {
        error "energy report: no energy_figures.txt in $folder; run the energy bench first"
    }
    set figures [nivora::study::read_figures "energy report" [nivora::study::read_file $path]]
    nivora::study::write_file $out [markdown $figures $commit $command]
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {nivora::energy_report::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    puts "energy report: wrote $message"
}
