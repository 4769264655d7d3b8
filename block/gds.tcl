# Magic stays at its prompt after a script error, so every failure must end
# in an explicit exit status.
if {[catch {
    set build [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]
    set out [file join $build platform nivora gds]
    file mkdir $out
    set layouts [lsort [glob -nocomplain -directory $build nivora__*.mag]]
    if {[llength $layouts] == 0} {
        error "no layout in $build; run make views first"
    }
    foreach layout $layouts {
        set name [file rootname [file tail $layout]]
        load $layout
        gds write [file join $out $name.gds]
        puts "gds: $name"
    }
} message]} {
    puts stderr "gds: $message"
    exit 1
}
exit 0
