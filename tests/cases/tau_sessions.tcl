source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] studies session.tcl]
set jobs {}
foreach {label folder} $argv {
    lappend jobs [dict create label $label folder $folder]
}
if {[catch {nivora::study::run_sessions $jobs} outcome]} {
    puts "failed: $outcome"
    exit 1
}
puts "ran: [dict keys $outcome], at most $nivora::study::peak at once"
