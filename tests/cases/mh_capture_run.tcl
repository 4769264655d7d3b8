source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] studies mh capture.tcl]
lassign $argv netlist folder corners
if {[catch {nivora::mh::capture $netlist $folder {*}$corners} outcome]} {
    puts "failed: $outcome"
    exit 1
}
set verdicts {}
dict for {corner cases} $outcome {
    dict for {name result} $cases {
        lappend verdicts $corner/$name [dict get $result verdict]
    }
}
puts $verdicts
