source [file join [file dirname [info script]] helpers.tcl]
source [file join $root studies mh table.tcl]

# A run's figures with the kit at 44 ps, a 46 ps kick, 50 and 100 fJ
proc mh_figures {tau kick a0 a1 {capture {}}} {
    set cases [dict create]
    foreach corner {tt ss} {
        foreach case {rise_0.01 fall_0.01 rise_1.5 fall_1.5} {
            dict set cases $corner $case pass
        }
    }
    foreach {corner case} $capture {
        dict set cases $corner $case fail
    }
    return [dict create tau_mh_ps $tau mh_kick_ps $kick tau_kit_ps 44.0 kit_kick_ps 46.0 \
        tau_dfxtp_ps 60.0 dfxtp_kick_ps 85.0 tau_kit_extracted_ps 68.0 kit_extracted_kick_ps 72.0 \
        r2_mh 0.999 mh_kick_r2 1.0 mh_a0_fj $a0 mh_a1_fj $a1 kit_a0_fj 50.0 kit_a1_fj 100.0 \
        dfxtp_a0_fj 52.0 dfxtp_a1_fj 97.0 ckb_ps 40.0 ckd_ps 80.0 capture $cases]
}

proc mh_row {name tau {kick {}} {a0 40.0} {a1 80.0} {sites 20} {capture {}}} {
    if {$kick eq ""} {
        set kick [expr {1.05 * $tau}]
    }
    set figures [mh_figures $tau $kick $a0 $a1 $capture]
    return [dict create name $name sites $sites devices 24 plain $figures estimated $figures]
}

# CHOICE
test mh-table-1 {the lowest estimated tau is picked, in either order} -body {
    set first [mh_row one 30.0]
    set second [mh_row two 28.0]
    list [nivora::mh::pick [list $first $second]] [nivora::mh::pick [list $second $first]]
} -result {two two}

test mh-table-2 {a candidate over the energy bound at either activity is never picked} -body {
    set results {}
    foreach row [list [mh_row low 25.0 {} 45.5 80.0] [mh_row low 25.0 {} 40.0 90.5]] {
        lappend results [nivora::mh::pick [list $row [mh_row high 30.0]]] [nivora::mh::pick [list [mh_row high 30.0] $row]]
    }
    set results
} -result {high high high high}

test mh-table-3 {a candidate over 21 sites is never picked, and 21 sites are allowed} -body {
    list [nivora::mh::pick [list [mh_row wide 25.0 {} 40.0 80.0 22] [mh_row narrow 30.0]]] \
        [nivora::mh::pick [list [mh_row wide 25.0 {} 40.0 80.0 21] [mh_row narrow 30.0]]]
} -result {narrow wide}

test mh-table-4 {tau and kick bounds at 0.72 of the kit's, just inside and just past} -body {
    list [nivora::mh::reasons [mh_row a 31.68 31.68]] [nivora::mh::reasons [mh_row b 31.7 31.7]] \
        [nivora::mh::reasons [mh_row c 31.0 33.13]] [nivora::mh::reasons [mh_row d 31.0 33.12]]
} -result {{} {{tau 31.7 ps over 31.7 ps}} {{kick 33.1 ps over 33.1 ps}} {}}

test mh-table-5 {a kick more than 15% from the fit counts against it, above or below} -body {
    list [nivora::mh::reasons [mh_row a 20.0 23.0]] [nivora::mh::reasons [mh_row b 20.0 23.1]] \
        [nivora::mh::reasons [mh_row c 20.0 16.9]]
} -result {{} {{kick 15.5% from the fit}} {{kick 15.5% from the fit}}}

test mh-table-6 {one failed capture case counts against it} -body {
    nivora::mh::reasons [mh_row a 25.0 {} 40.0 80.0 20 {ss rise_1.5}]
} -result {{no capture rise_1.5 at ss (plain)} {no capture rise_1.5 at ss (estimated)}}

test mh-table-7 {no candidate meets every bound, so none is picked} -body {
    nivora::mh::pick [list [mh_row a 40.0] [mh_row b 25.0 {} 60.0 80.0]]
} -result {}

test mh-table-8 {a time constant that is no number fails} -body {
    list [catch {nivora::mh::reasons [mh_row a x 20.0]} message] $message
} -result {1 {nivora::tau: "x" is not a time constant}}

# CALIBRATION
test mh-table-9 {calibration errors against each cell's extraction, and the 10% bound both ways} -body {
    set figures [mh_figures 66.0 90.0 47.0 107.0]
    set result [nivora::mh::calibration cal_dfxtp $figures]
    set errors [lmap quantity {tau kick energy_a0 energy_a1} {format %.2f [dict get $result $quantity error]}]
    set kit [nivora::mh::calibration cal_kit [dict merge $figures {tau_mh_ps 61.1 mh_kick_ps 79.3 mh_a0_fj 55.0 mh_a1_fj 110.0}]]
    list $errors [nivora::mh::calibration_passes $result] \
        [lmap quantity {tau kick energy_a0 energy_a1} {format %.2f [dict get $kit $quantity error]}] \
        [nivora::mh::calibration_passes $kit]
} -result {{10.00 5.88 -9.62 10.31} 0 {-10.15 10.14 10.00 10.00} 0}

test mh-table-10 {a calibration inside 10% on every figure passes} -body {
    nivora::mh::calibration_passes [nivora::mh::calibration cal_kit [mh_figures 70.0 75.0 52.0 95.0]]
} -result 1

# RUN FOLDERS
# A run's folder as run_entry leaves it, from the figures given
proc mh_run_folder {{drop {}} {kind schematic}} {
    set folder [scratch_dir]
    set figures [mh_figures 30.0 31.0 40.0 80.0]
    set tau {}
    foreach name $nivora::mh::tau_figures {
        if {$name ne $drop} {
            lappend tau "$name = [dict get $figures $name]"
        }
    }
    nivora::char::write_file [file join $folder tau_figures.txt] "[join $tau \n]\n"
    set energy {}
    foreach name $nivora::mh::energy_figures {
        if {$name ne $drop} {
            lappend energy "$name = [dict get $figures $name]"
        }
    }
    nivora::char::write_file [file join $folder energy_figures.txt] "[join $energy \n]\n"
    nivora::char::write_file [file join $folder tau_sessions.txt] "mh nivora__mh_dfxtp_1 $kind\ndfxtp nivora__dfxtp_1 extracted\n"
    nivora::char::write_file [file join $folder energy_sessions.txt] "mh_a0 nivora__mh_dfxtp_1 $kind\nmh_a1 nivora__mh_dfxtp_1 $kind\n"
    nivora::char::write_file [file join $folder phases.txt] "phase/ckb 4e-11\nphase/ckd 8e-11\n"
    set lines {}
    foreach corner {tt ss} {
        foreach case {rise_0.01 fall_0.01 rise_1.5 fall_1.5} {
            lappend lines "$corner $case pass"
        }
    }
    nivora::char::write_file [file join $folder capture.txt] "[join $lines \n]\n"
    return $folder
}

test mh-table-11 {a whole run folder is read} -body {
    set figures [nivora::mh::read_run [mh_run_folder]]
    list [dict get $figures tau_mh_ps] [format %.0f [dict get $figures ckd_ps]] [dict get $figures capture ss fall_1.5]
} -result {30.0 80 pass}

test mh-table-12 {a candidate with a missing figure fails the table} -body {
    set results {}
    foreach name {mh_kick_ps kit_a1_fj} {
        lappend results [catch {nivora::mh::read_run [mh_run_folder $name]} message] [string match "*printed no figure $name" $message]
    }
    set results
} -result {1 1 1 1}

test mh-table-13 {a run whose mh_dfxtp_1 was not its schematic fails the table} -body {
    list [catch {nivora::mh::read_run [mh_run_folder {} extracted]} message] $message
} -match glob -result {1 {*mh_dfxtp_1 did not run from its schematic}}

test mh-table-14 {a garbled or short capture file and a missing phase fail} -body {
    set results {}
    set folder [mh_run_folder]
    set path [file join $folder capture.txt]
    set text [nivora::char::read_file $path]
    nivora::char::write_file $path [string map {{ss fall_1.5 pass} {ss fall_1.5 maybe}} $text]
    lappend results [catch {nivora::mh::read_run $folder} message] [string match {*is not "corner case pass|fail"*} $message]
    nivora::char::write_file $path [string map {{ss fall_1.5 pass} {}} $text]
    lappend results [catch {nivora::mh::read_run $folder} message] [string match {*has no capture case fall_1.5 at ss} $message]
    nivora::char::write_file $path $text
    nivora::char::write_file [file join $folder phases.txt] "phase/ckd 8e-11\n"
    lappend results [catch {nivora::mh::read_run $folder} message] [string match {*phase/ckb*} $message]
    set results
} -result {1 1 1 1 1 1}

test mh-table-15 {a phase delay that is not a delay fails} -body {
    set path [file join [scratch_dir] table.txt]
    nivora::char::write_file $path "phase/ckb -1e-12\nphase/ckd 8e-11\n"
    list [catch {nivora::mh::read_phases $path} message] $message
} -match glob -result {1 {*the ckb delay "-1e-12" is not a delay}}

test mh-table-16 {a cell with CLK as its second phase has ckd 0, and a third phase fails} -body {
    set path [file join [scratch_dir] table.txt]
    nivora::char::write_file $path "phase/ckb 4e-11\n"
    set phases [nivora::mh::read_phases $path]
    nivora::char::write_file $path "phase/ckb 4e-11\nphase/cke 1e-11\n"
    list $phases [nivora::mh::phase_text $phases] [catch {nivora::mh::read_phases $path} message] \
        [string match {*holds phase/cke, which the deck did not plan} $message]
} -result {{ckd 0.0 ckb 4e-11} {phase/ckb 4e-11
} 1 1}

test mh-table-17 {the phase deck measures the phases a cell has} -body {
    set folder [scratch_dir]
    set netlist [file join $folder cell.cdl]
    nivora::char::write_file $netlist ".subckt nivora__mh_dfxtp_1 CLK D Q VPWR VGND VPB VNB\nXMN1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n"
    set deck [nivora::mh::phase_deck $netlist]
    list [regexp -all {meas tran m_ckb trig v\(clk\) val=0.9 rise=1 targ v\(xdut.ckb\) val=0.9 fall=1} $deck] \
        [regexp -all {m_ckd} $deck]
} -result {1 0}

test mh-table-18 {capture words keep plain before estimated, and one word where both agree} -body {
    set row [mh_row a 25.0]
    dict set row estimated capture tt rise_1.5 fail
    set results [list [nivora::mh::capture_words $row tt] [nivora::mh::capture_words $row ss]]
    set plain_fails $row
    dict set plain_fails plain capture tt fall_0.01 fail
    set same $row
    dict set same plain capture tt rise_1.5 fail
    lappend results [nivora::mh::capture_words $plain_fails tt] [nivora::mh::capture_words $same tt]
} -result {{all / fails rise_1.5} all {fails fall_0.01 / fails rise_1.5} {fails rise_1.5}}
