lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require nivora
interp alias {} read_text {} nivora::views::read_text
interp alias {} write_text {} nivora::views::write_text

proc fail {message} {
    puts stderr "platform: $message"
    exit 1
}

proc need {path hint} {
    if {![file isfile $path] || [file size $path] == 0} {
        fail "$path is missing or empty; $hint"
    }
    return $path
}

# The MACRO blocks of one cell LEF, without its header and END LIBRARY
proc macro_blocks {path} {
    set text [read_text $path]
    set start [string first "\nMACRO " $text]
    set stop [string last "\nEND LIBRARY" $text]
    if {$start < 0 || $stop < $start} {
        fail "$path holds no MACRO ... END LIBRARY"
    }
    return [string range $text [expr {$start + 1}] $stop]
}

if {[llength $argv] != 1} {
    fail "usage: tclsh block/platform.tcl BUILD_DIR"
}
set build [lindex $argv 0]
if {![info exists env(FLOW_HOME)]} {
    fail "FLOW_HOME must point at OpenROAD-flow-scripts' flow folder"
}
set source [file join $env(FLOW_HOME) platforms sky130hs]
set here [file dirname [file normalize [info script]]]
set platform [file join $build platform nivora]

file delete -force $platform
file mkdir [file join $platform lef] [file join $platform lib] [file join $platform gds]

# TECHNOLOGY
file copy [need [file join $source lef sky130_fd_sc_hs.tlef] "check FLOW_HOME"] [file join $platform lef]
foreach name {make_tracks.tcl fastroute.tcl setRC.tcl rcx_patterns.rules} {
    file copy [need [file join $source $name] "check FLOW_HOME"] $platform
}

# sky130hs.lyt names its LEF/DEF options in a form that KLayout 0.30 ignores,
# so routing would stream out on layers 1/0 to 12/0. sky130hd's file maps the
# same sky130 layers with the current option names.
set klayout [file join $env(FLOW_HOME) platforms sky130hd]
file copy [need [file join $klayout sky130hd.lyt] "check FLOW_HOME"] [file join $platform nivora.lyt]
file copy [need [file join $klayout sky130hd.lyp] "check FLOW_HOME"] $platform

# PROJECT FILES
foreach name {config.mk pdn.tcl tapcell.tcl no_buffer.tcl} {
    file copy [need [file join $here platform $name] "the checkout is incomplete"] $platform
}

# CELLS
set site [read_text [need [file join $build nivora_site.lef] "run make views first"]]
set stop [string last "END LIBRARY" $site]
set merged [string range $site 0 [expr {$stop - 1}]]
set cells [lsort [glob -nocomplain -directory $build nivora__*.lef]]
if {[llength $cells] == 0} {
    fail "no cell LEF in $build; run make views first"
}
foreach lef $cells {
    append merged [macro_blocks $lef] "\n"
}
append merged "END LIBRARY\n"
write_text [file join $platform lef nivora_merged.lef] $merged

set liberty [file join $build liberty nivora__tt_025C_1v80.lib]
file copy [need $liberty "run make sim first"] [file join $platform lib]

puts "platform: $platform with [llength $cells] cells"
