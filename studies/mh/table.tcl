source [file join [file dirname [file dirname [file normalize [info script]]]] session.tcl]
source [file join [file dirname [file normalize [info script]]] estimate.tcl]
source [file join [file dirname [file normalize [info script]]] capture.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tau tau.tcl]

namespace eval nivora::mh {
    # Bounds of the choice. tau and kick are held to 0.8 of the kit's SPICE
    # netlist less a tenth for the estimate, energy to 0.9 of the kit's
    # extraction.
    variable tau_share 0.72
    variable kick_share 0.72
    variable kick_spread 15.0       ;# %, kick against the fit
    variable energy_share 0.9
    variable calibration_most 10.0  ;# %, estimate against extraction

    # Calibration runs and the session each is held to
    variable calibrations {
        cal_dfxtp {reference dfxtp kick dfxtp energy dfxtp about "nivora__dfxtp_1"}
        cal_kit   {reference kit_extracted kick kit_extracted energy kit about "sky130_fd_sc_hd__dfxtp_1"}
    }
    variable variants {plain estimated}
    variable netlist_folder build/mh
    variable study_folder [file dirname [file normalize [info script]]]

    # Figures a run must leave
    variable tau_figures {tau_mh_ps mh_kick_ps tau_kit_ps kit_kick_ps tau_dfxtp_ps dfxtp_kick_ps
        tau_kit_extracted_ps kit_extracted_kick_ps r2_mh mh_kick_r2}
    variable energy_figures {mh_a0_fj mh_a1_fj kit_a0_fj kit_a1_fj dfxtp_a0_fj dfxtp_a1_fj}

    # Clock phases, one transient at tt
    variable phase_stop 3.0         ;# ns
    variable phase_edge 1.0         ;# ns, CLK's source rises
}

# RUNS
# signoff sim empties its run folder each time, so the figures of every
# candidate are copied out before the next run.
proc nivora::mh::sim_folder {bench} {
    return [file join build signoff nivora.sim.$bench spec $bench tt]
}

proc nivora::mh::run_bench {bench candidate variant out} {
    set folder [sim_folder $bench]
    file delete -force $folder
    set command [list signoff sim signoff/nivora.toml $bench --corner tt -D candidate=$candidate -D parasitics=$variant]
    # signoff sim exits 1 while a row of mh_dfxtp_1 misses, so only the
    # bench's own files decide
    catch {exec {*}$command > [file join $out $bench.log] 2>@1}
    foreach name [list ${bench}_figures.txt ${bench}_sessions.txt] {
        set path [file join $folder $name]
        if {![file exists $path]} {
            error "nivora::mh: $bench of $candidate.$variant left no $name; see [file join $out $bench.log]"
        }
        file copy -force $path [file join $out $name]
    }
}

proc nivora::mh::run_entry {name variant folder} {
    variable netlist_folder
    set netlist [file join $netlist_folder $name.$variant.cdl]
    if {![file exists $netlist]} {
        error "nivora::mh: no netlist $netlist; run make mh"
    }
    set out [file join $folder $name.$variant]
    file delete -force $out
    file mkdir $out
    foreach bench {tau energy} {
        run_bench $bench $name $variant $out
    }
    set captured [capture $netlist [file join $out capture]]
    nivora::char::write_file [file join $out capture.txt] [capture_text $captured]
    nivora::char::write_file [file join $out phases.txt] [phase_text [phases $netlist [file join $out phases]]]
}

proc nivora::mh::capture_text {captured} {
    set lines {}
    dict for {corner cases} $captured {
        dict for {case result} $cases {
            lappend lines "$corner $case [dict get $result verdict]"
        }
    }
    return "[join $lines \n]\n"
}

proc nivora::mh::read_capture {path} {
    set table [dict create]
    set number 0
    foreach line [split [nivora::char::read_file $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3 || [lindex $words 2] ni {pass fail}} {
            error "nivora::mh: $path: line $number is not \"corner case pass|fail\": $line"
        }
        dict set table [lindex $words 0] [lindex $words 1] [lindex $words 2]
    }
    variable corners
    variable cases
    foreach corner $corners {
        foreach case [dict keys $cases] {
            if {![dict exists $table $corner $case]} {
                error "nivora::mh: $path has no capture case $case at $corner"
            }
        }
    }
    return $table
}

# CLOCK PHASES
# ckb falls and ckd rises after CLK rises; the delays are from CLK's 50%. A
# cell with no ckd uses CLK itself as that phase.
proc nivora::mh::phase_nets {text} {
    set words [regexp -all -inline {\S+} $text]
    return [lmap phase {ckb ckd} {expr {$phase in $words ? $phase : [continue]}}]
}

proc nivora::mh::phase_deck {netlist} {
    variable phase_stop
    variable phase_edge
    set corner [nivora::char::corner tt]
    set vdd [dict get $corner vdd]
    set middle [format %.6g [expr {$vdd / 2.0}]]
    set start [nivora::char::seconds [expr {$phase_edge - 0.01}]]
    set end [nivora::char::seconds [expr {$phase_edge + 0.01}]]
    set text [nivora::study::cut_subckt [nivora::char::read_file $netlist] nivora__mh_dfxtp_1 $netlist]
    set phases [phase_nets $text]
    if {"ckb" ni $phases} {
        error "nivora::mh: $netlist has no clock phase ckb"
    }
    set lines [list "* clock phases of nivora__mh_dfxtp_1 at tt: written by studies/mh/table.tcl"]
    lappend lines {*}[nivora::char::model_lines tt] ".temp [dict get $corner temp]" \
        [nivora::study::driver_text] ".include [file normalize $netlist]" \
        "Vvpwr vpwr 0 $vdd" "Vvgnd vgnd 0 0" \
        "Vclkin clkin 0 pwl(0 $vdd $start $vdd $end 0)" "Vd d 0 0" \
        "Xclk clkin clk vpwr vgnd drv" [nivora::study::instance Xdut $text nivora__mh_dfxtp_1] \
        "Cq q vgnd 5f" ".control" "set noaskquit" "shell rm -f table.txt" \
        "tran 1e-12 [nivora::char::seconds $phase_stop]"
    foreach phase $phases {
        set edge [expr {$phase eq "ckb" ? "fall" : "rise"}]
        lappend lines "meas tran m_$phase trig v(clk) val=$middle rise=1 targ v(xdut.$phase) val=$middle $edge=1" \
            "echo \"phase/$phase \$&m_$phase\" >> table.txt"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

proc nivora::mh::phases {netlist folder} {
    file mkdir $folder
    nivora::char::write_file [file join $folder deck.sp] [phase_deck $netlist]
    nivora::char::run_ngspice $folder phases
    return [read_phases [file join $folder table.txt]]
}

# ckd is 0 where CLK itself is the second phase
proc nivora::mh::read_phases {path} {
    set table [nivora::char::parse_table $path]
    set planned [expr {[dict exists $table phase/ckd] ? {phase/ckb phase/ckd} : {phase/ckb}}]
    set table [nivora::char::check_keys $path $table $planned]
    set phases [dict create ckd 0.0]
    dict for {key delay} $table {
        set phase [lindex [split $key /] 1]
        if {![nivora::char::is_number $delay] || $delay <= 0} {
            error "nivora::mh: $path: the $phase delay \"$delay\" is not a delay"
        }
        dict set phases $phase $delay
    }
    return $phases
}

proc nivora::mh::phase_text {phases} {
    set text "phase/ckb [dict get $phases ckb]\n"
    if {[dict get $phases ckd] > 0} {
        append text "phase/ckd [dict get $phases ckd]\n"
    }
    return $text
}

# ONE RUN'S FIGURES
proc nivora::mh::read_run {folder} {
    variable tau_figures
    variable energy_figures
    set figures [dict create]
    foreach bench {tau energy} names [list $tau_figures $energy_figures] {
        set path [file join $folder ${bench}_figures.txt]
        if {![file exists $path]} {
            error "nivora::mh: no $path"
        }
        set printed [nivora::study::read_figures $path [nivora::char::read_file $path]]
        foreach name $names {
            dict set figures $name [nivora::study::figure $path $printed $name]
        }
        set path [file join $folder ${bench}_sessions.txt]
        if {![file exists $path]} {
            error "nivora::mh: no $path"
        }
        set sessions [nivora::study::read_sessions $path [nivora::char::read_file $path]]
        set label [expr {$bench eq "tau" ? "mh" : "mh_a0"}]
        if {![dict exists $sessions $label] || [dict get $sessions $label kind] ne "schematic"} {
            error "nivora::mh: $path: mh_dfxtp_1 did not run from its schematic"
        }
    }
    foreach path [list [file join $folder phases.txt] [file join $folder capture.txt]] {
        if {![file exists $path]} {
            error "nivora::mh: no $path"
        }
    }
    set phases [read_phases [file join $folder phases.txt]]
    dict set figures ckb_ps [expr {1e12 * [dict get $phases ckb]}]
    dict set figures ckd_ps [expr {1e12 * [dict get $phases ckd]}]
    dict set figures capture [read_capture [file join $folder capture.txt]]
    return $figures
}

# CHOICE
# row: name, sites, devices, and the figures of its plain and estimated runs
proc nivora::mh::reasons {row} {
    variable tau_share
    variable kick_share
    variable kick_spread
    variable energy_share
    variable sites_most
    set estimated [dict get $row estimated]
    set reasons {}
    set tau [dict get $estimated tau_mh_ps]
    set kick [dict get $estimated mh_kick_ps]
    set spread [expr {abs([nivora::tau::kick_difference $kick $tau])}]
    set bound [expr {$tau_share * [dict get $estimated tau_kit_ps]}]
    if {$tau > $bound} {
        lappend reasons [format "tau %.1f ps over %.1f ps" $tau $bound]
    }
    set bound [expr {$kick_share * [dict get $estimated kit_kick_ps]}]
    if {$kick > $bound} {
        lappend reasons [format "kick %.1f ps over %.1f ps" $kick $bound]
    }
    if {$spread > $kick_spread} {
        lappend reasons [format "kick %.1f%% from the fit" $spread]
    }
    foreach activity {0 1} {
        set ratio [expr {[dict get $estimated mh_a${activity}_fj] / [dict get $estimated kit_a${activity}_fj]}]
        if {$ratio > $energy_share} {
            lappend reasons [format "energy %.3f of the kit at activity %d" $ratio $activity]
        }
    }
    if {[dict get $row sites] > $sites_most} {
        lappend reasons "[dict get $row sites] sites"
    }
    foreach variant {plain estimated} {
        dict for {corner cases} [dict get $row $variant capture] {
            dict for {case verdict} $cases {
                if {$verdict ne "pass"} {
                    lappend reasons "no capture $case at $corner ($variant)"
                }
            }
        }
    }
    return $reasons
}

# The lowest estimated tau of the rows with no reason against them, or ""
proc nivora::mh::pick {rows} {
    set best ""
    set best_tau 0.0
    foreach row $rows {
        if {[reasons $row] ne {}} {
            continue
        }
        set tau [dict get $row estimated tau_mh_ps]
        if {$best eq "" || $tau < $best_tau} {
            set best [dict get $row name]
            set best_tau $tau
        }
    }
    return $best
}

# Estimate against extraction, in percent, for tau, kick and energy
proc nivora::mh::calibration {name figures} {
    variable calibrations
    set entry [dict get $calibrations $name]
    set reference [dict get $entry reference]
    set kick [dict get $entry kick]
    set energy [dict get $entry energy]
    set pairs [list tau [dict get $figures tau_mh_ps] [dict get $figures tau_${reference}_ps] \
        kick [dict get $figures mh_kick_ps] [dict get $figures ${kick}_kick_ps] \
        energy_a0 [dict get $figures mh_a0_fj] [dict get $figures ${energy}_a0_fj] \
        energy_a1 [dict get $figures mh_a1_fj] [dict get $figures ${energy}_a1_fj]]
    set result [dict create]
    foreach {quantity estimate extracted} $pairs {
        if {$extracted <= 0} {
            error "nivora::mh: $name: the extracted $quantity is $extracted"
        }
        dict set result $quantity [dict create estimate $estimate extracted $extracted \
            error [expr {100.0 * ($estimate - $extracted) / $extracted}]]
    }
    return $result
}

proc nivora::mh::calibration_passes {result} {
    variable calibration_most
    dict for {quantity entry} $result {
        if {abs([dict get $entry error]) > $calibration_most} {
            return 0
        }
    }
    return 1
}

# REPORT
proc nivora::mh::rows {folder} {
    set rows {}
    foreach name [candidates] {
        set recipe [recipe $name]
        set row [dict create name $name sites [dict get $recipe sites] devices [llength [dict get $recipe devices]]]
        foreach variant {plain estimated} {
            dict set row $variant [read_run [file join $folder $name.$variant]]
        }
        lappend rows $row
    }
    return $rows
}

proc nivora::mh::capture_words {row corner} {
    set words {}
    foreach variant {plain estimated} {
        set failed {}
        dict for {case verdict} [dict get $row $variant capture $corner] {
            if {$verdict ne "pass"} {
                lappend failed $case
            }
        }
        lappend words [expr {$failed eq {} ? "all" : "fails [join $failed {, }]"}]
    }
    if {[lindex $words 0] eq [lindex $words 1]} {
        return [lindex $words 0]
    }
    return [join $words " / "]
}

proc nivora::mh::markdown {folder commit command} {
    variable calibrations
    variable energy_share
    set rows [rows $folder]
    set chosen [pick $rows]
    set lines [list "# mh_dfxtp_1 candidates" "" \
        "Written by \`studies/mh/table.tcl\` from \`$command\` at commit $commit, at tt (1.80 V, 25 C)" \
        "for tau, kick and energy, and at tt and ss for capture. Each netlist ran through the tau and" \
        "energy benches as the schematic of nivora__mh_dfxtp_1, once plain and once with the parasitics" \
        "of its planned layout (\`-D candidate=NAME -D parasitics=plain|estimated\`), beside the" \
        "extracted dfxtp_1 and the kit cell of the same run. Energies are over the kit's extracted" \
        "sky130_fd_sc_hd__dfxtp_1. ckb and ckd are the clock phases' 50% delays from CLK rising, and CLK" \
        "stands for ckd in a cell that takes CLK itself as its second phase. Capture gives the cases that" \
        "failed, plain / estimated where the two differ." ""]
    lappend lines "| candidate | tau plain (ps) | tau est. (ps) | kick est. (ps) | kick - fit | ckb / ckd (ps) | energy a0 plain / est. | energy a1 plain / est. | devices | sites | capture tt | capture ss | against it |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        set plain [dict get $row plain]
        set estimated [dict get $row estimated]
        set ratios {}
        foreach activity {0 1} {
            lappend ratios [format "%.3f / %.3f" \
                [expr {[dict get $plain mh_a${activity}_fj] / [dict get $plain kit_a${activity}_fj]}] \
                [expr {[dict get $estimated mh_a${activity}_fj] / [dict get $estimated kit_a${activity}_fj]}]]
        }
        set against [reasons $row]
        set tau [dict get $estimated tau_mh_ps]
        set kick [dict get $estimated mh_kick_ps]
        set ckd [expr {[dict get $estimated ckd_ps] > 0 ? [format %.0f [dict get $estimated ckd_ps]] : "CLK"}]
        lappend lines [format "| %s | %.1f | %.1f | %.1f | %+.1f%% | %.0f / %s | %s | %s | %d | %d | %s | %s | %s |" \
            [dict get $row name] [dict get $plain tau_mh_ps] $tau $kick [expr {100.0 * ($kick - $tau) / $tau}] \
            [dict get $estimated ckb_ps] $ckd {*}$ratios \
            [dict get $row devices] [dict get $row sites] [capture_words $row tt] [capture_words $row ss] \
            [expr {$against eq {} ? "none" : [join $against {; }]}]]
    }
    lappend lines "" [expr {$chosen eq "" ? "No candidate meets every bound." : "The choice by the rule is $chosen: the lowest estimated tau of the candidates with nothing against them."}]

    lappend lines "" "## Calibration" "" \
        "The estimate applied to our dfxtp_1 (junctions from its recipe) and to the kit's dfxtp_1 (junctions" \
        "from its extracted netlist) against the extracted netlists of the same run." "" \
        "| cell | figure | estimate | extracted | error |" "|---|---|---|---|---|"
    set calibrated 1
    foreach {name entry} $calibrations {
        set result [calibration $name [read_run [file join $folder $name.estimated]]]
        set calibrated [expr {$calibrated && [calibration_passes $result]}]
        dict for {quantity values} $result {
            set unit [expr {[string match energy* $quantity] ? "fJ" : "ps"}]
            lappend lines [format "| %s | %s | %.1f %s | %.1f %s | %+.1f%% |" [dict get $entry about] $quantity \
                [dict get $values estimate] $unit [dict get $values extracted] $unit [dict get $values error]]
        }
    }
    lappend lines "" [expr {$calibrated ? "Every estimate lies within 10% of its extraction." : "The estimate misses 10% on at least one figure."}]
    return [dict create text "[join $lines \n]\n" chosen $chosen calibrated $calibrated]
}

# COMMAND LINE
proc nivora::mh::table_main {arguments} {
    variable variants
    variable calibrations
    set usage "usage: tclsh studies/mh/table.tcl run FOLDER | report FOLDER COMMIT COMMAND OUT"
    if {[candidates] eq {}} {
        uplevel #0 [list source [file join $nivora::mh::study_folder candidates.tcl]]
    }
    switch -- [lindex $arguments 0] {
        run {
            if {[llength $arguments] != 2} {
                error $usage
            }
            set folder [lindex $arguments 1]
            file mkdir $folder
            foreach name [candidates] {
                foreach variant $variants {
                    puts "mh table: $name.$variant"
                    run_entry $name $variant $folder
                }
            }
            foreach {name entry} $calibrations {
                puts "mh table: $name.estimated"
                run_entry $name estimated $folder
            }
        }
        report {
            if {[llength $arguments] != 5} {
                error $usage
            }
            lassign $arguments -> folder commit command out
            set report [markdown $folder $commit $command]
            nivora::char::write_file $out [dict get $report text]
            puts "mh table: wrote $out; chosen [expr {[dict get $report chosen] eq "" ? "none" : [dict get $report chosen]}]"
            if {[dict get $report chosen] eq "" || ![dict get $report calibrated]} {
                return 1
            }
        }
        default {
            error $usage
        }
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {nivora::mh::table_main $argv} status]} {
        puts stderr $status
        exit 2
    }
    exit $status
}
