# Runs nivora::study::run_sessions on folders given as label and folder
# pairs, for tests/tau.test, in tclsh: the Tcl inside Magic has no clock
# command, which the session runner times its sessions with.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] studies session.tcl]
set jobs {}
foreach {label folder} $argv {
    lappend jobs [dict create label $label folder $folder]
}
if {[catch {nivora::study::run_sessions $jobs} outcome]} {
    puts "failed: $outcome"
    exit 1
}
puts "ran: [dict keys $outcome]"
