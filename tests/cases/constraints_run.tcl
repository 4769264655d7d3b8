# Runs two cases of the constraints bench on dfxtp_1's schematic at tt, with
# D falling 0.15 ns after CLK (long past its hold) and 0.1 ns before CLK
# (inside it), and prints whether each captured. Magic's Tcl lacks the
# clock command that the ngspice runner times with, so the test runs this
# in tclsh.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] studies constraints constraints.tcl]
lassign $argv folder
set netlist [file join $nivora::char::root lib cdl nivora__dfxtp_1.cdl]
set header [file join $folder header.spice]
nivora::char::write_file $header "[join [nivora::char::model_lines tt] \n]\n.temp 25\n"
set text [nivora::study::cut_subckt [nivora::char::read_file $netlist] nivora__dfxtp_1 $netlist]
set runs [dict create]
foreach {name x} {long 0.15 inside -0.1} {
    set case [dict create cell dfxtp_1 table hold_fall clock 0.3 data 0.01 value $x stage first capture rise \
        stages 1 observe {}]
    dict set runs $name [nivora::constraints::run_waves $case 1.8 0.6]
}
nivora::char::write_file [file join $folder deck.sp] [nivora::constraints::deck dfxtp_1 $text $netlist $header 1.8 $runs]
nivora::char::run_ngspice $folder "the constraints test"
set values [nivora::char::read_table [file join $folder runs.txt] [nivora::constraints::run_keys [dict keys $runs]]]
puts [join [lmap name {long inside} {list $name [dict get [nivora::constraints::judge $values $name [dict get $runs $name] 1.8] captured]}]]
