source [file join [file dirname [info script]] helpers.tcl]

# tests/fixtures/energy_run holds the figures of the bench's run at tt
# (signoff sim signoff/nivora.toml energy, before commit).
set energy_run [file join $root tests fixtures energy_run]
source [file join $root studies energy report.tcl]

proc energy_run_copy {{changes {}}} {
    set folder [scratch_dir]
    set text [nivora::char::read_file [file join $::energy_run energy_figures.txt]]
    nivora::char::write_file [file join $folder energy_figures.txt] [string map $changes $text]
    return $folder
}

# The outcome of a report from folder, and whether it left a file
proc energy_report {folder} {
    set out [file join $folder energy.md]
    set status [catch {nivora::energy_report::main [list $folder abc1234 x $out]} message]
    return [list $status [file exists $out] $message]
}

# REPORT
test energy-report-1 {the report gives eight rows, the commit and the locked row} -body {
    set out [file join [scratch_dir] energy.md]
    nivora::energy_report::main [list $energy_run abc1234 "signoff sim signoff/nivora.toml energy --corner tt" $out]
    set text [nivora::char::read_file $out]
    list [regexp {at commit abc1234} $text] \
        [regexp -all -line {^\| (nivora|sky130_fd_sc_hd)__dfxtp_1, [^|]* \| [01] \|( [0-9.]+ \|){4} [0-9.]+ \|$} $text] \
        [regexp -all -line {\(the reference\) \| [01] \|.* \| 1\.000 \|$} $text] \
        [regexp {energy_dfxtp_a1 passes, with nivora__dfxtp_1 at 0\.964} $text] \
        [regexp -all -line {^\| nivora__sync2_1, [^|]* \| [01] \|( [0-9.]+ \|){4} 0\.8[0-9]+ \|$} $text]
} -result {1 6 2 1 2}

test energy-report-2 {a missing figure fails the report and writes nothing} -body {
    energy_report [energy_run_copy {{kit_a1_d_fj = } {kit_a1_dx_fj = }}]
} -match glob -result {1 0 {*printed no figure kit_a1_d_fj}}

test energy-report-3 {a garbled line, a figure that is not finite and a repeated name fail} -body {
    set results {}
    foreach changes {{{cv2_fj = 307.998} {cv2_fj = 307.998x}} {{cv2_fj = 307.998} {cv2_fj = nan}}
            {{cv2_fj = 307.998} {cv2_expected_fj = 307.998}}} \
            pattern {{*line 39 is not "name = number"*} {*line 39 is not "name = number"*} {*line 40 repeats cv2_expected_fj}} {
        lassign [energy_report [energy_run_copy $changes]] code written message
        lappend results $code $written [string match $pattern $message]
    }
    set results
} -result {1 0 1 1 0 1 1 0 1}

test energy-report-4 {a total that is not the sum of its parts fails} -body {
    energy_report [energy_run_copy {{dfxtp_a0_cell_fj = 44.9217} {dfxtp_a0_cell_fj = 44.9247}}]
} -match glob -result {1 0 {*dfxtp_a0: cell, CLK and D add up to 52.2879 fJ, but the total printed is 52.2849 fJ}}

test energy-report-4a {a total off by 0.0005 fJ, within the rounding of six printed digits, passes} -body {
    lrange [energy_report [energy_run_copy {{dfxtp_a0_cell_fj = 44.9217} {dfxtp_a0_cell_fj = 44.9222}}]] 0 1
} -result {0 1}

test energy-report-5 {a ratio that is not the total over the kit's fails, above or below} -body {
    set results {}
    foreach printed {0.9638 0.9634} {
        lassign [energy_report [energy_run_copy [list {dfxtp_over_kit_a1 = 0.963625} "dfxtp_over_kit_a1 = $printed"]]] \
            code written message
        lappend results $code $written [string match "*dfxtp_over_kit_a1 is $printed, but dfxtp_a1_fj over kit_a1_fj is 0.9636*" $message]
    }
    set results
} -result {1 0 1 1 0 1}

test energy-report-5a {the ratio of the kit's SPICE netlist is checked as well} -body {
    energy_report [energy_run_copy {{kit_spice_over_kit_a0 = 0.44912} {kit_spice_over_kit_a0 = 0.45912}}]
} -match glob -result {1 0 {*kit_spice_over_kit_a0 is 0.45912, but kit_spice_a0_fj over kit_a0_fj is 0.44912}}

test energy-report-5b {sync2_1's ratio is over two kit cells} -body {
    list [lrange [energy_report [energy_run_copy]] 0 1] \
        [energy_report [energy_run_copy {{sync2_over_two_kit_a1 = 0.824704} {sync2_over_two_kit_a1 = 1.6494}}]]
} -match glob -result {{0 1} {1 0 {*sync2_over_two_kit_a1 is 1.6494, but sync2_a1_fj over 2 times kit_a1_fj is 0.8247*}}}

test energy-report-6 {a run folder without figures fails} -body {
    energy_report [scratch_dir]
} -match glob -result {1 0 {*no energy_figures.txt in *; run the energy bench first}}

# PLOT
proc energy_plot {folder} {
    if {![info exists ::env(PLOT_PYTHON)]} {
        error "PLOT_PYTHON is not set: run the tests through make test"
    }
    set out [file join [scratch_dir] energy.png]
    set status [catch {exec $::env(PLOT_PYTHON) studies/energy/plot.py $folder $out 2>@1} output]
    set head [expr {[file exists $out] ? [string range [nivora::char::read_file $out] 1 3] : ""}]
    return [list $status $head $output]
}

test energy-plot-1 {the plot of a run is a PNG} -body {
    lrange [energy_plot $energy_run] 0 1
} -result {0 PNG}

test energy-plot-2 {a plot whose total is not the sum of its parts fails} -body {
    energy_plot [energy_run_copy {{kit_spice_a1_fj = 55.6939} {kit_spice_a1_fj = 55.7939}}]
} -match glob -result {1 {} {*kit_spice_a1: cell, CLK and D add up to 55.6939 fJ, but the total printed is 55.7939 fJ*}}

test energy-plot-3 {a plot with a figure missing fails} -body {
    energy_plot [energy_run_copy {{kit_a0_clk_fj = } {kit_a0_clkx_fj = }}]
} -match glob -result {1 {} {*printed no figure kit_a0_clk_fj*}}

test energy-plot-4 {a plot from a garbled line, a figure that is not finite or no file fails} -body {
    set results {}
    foreach folder [list [energy_run_copy {{dfxtp_a0_d_fj = 0.000200125} {dfxtp_a0_d_fj = 0.0002x}}] \
            [energy_run_copy {{dfxtp_a0_d_fj = 0.000200125} {dfxtp_a0_d_fj = inf}}] [scratch_dir]] \
            pattern {{*line 4 is not 'name = number'*} {*line 4 is not 'name = number'*} {*no energy_figures.txt in*}} {
        lassign [energy_plot $folder] code head output
        lappend results $code $head [string match $pattern $output]
    }
    set results
} -result {1 {} 1 1 {} 1 1 {} 1}
