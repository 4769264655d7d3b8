source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] studies mh setup.tcl]
if {[catch {nivora::mh::setup::measure {*}$argv} setup]} {
    puts "failed: $setup"
    exit 1
}
puts [format %.1f $setup]
