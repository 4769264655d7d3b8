source [file join [file dirname [file normalize [info script]]] estimate.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh studies/mh/write.tcl FOLDER"
    exit 2
}
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[catch {nivora::mh::write_all [file normalize [lindex $argv 0]] $root} written]} {
    puts stderr "write.tcl: $written"
    exit 1
}
puts [join $written \n]
