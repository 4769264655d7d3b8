lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require nivora

proc fail {message} {
    puts stderr "instances: $message"
    exit 1
}

# Instances of a flat structural netlist: name -> {master {pin net ...}}
proc read_instances {path} {
    if {![file isfile $path]} {
        fail "$path does not exist"
    }
    set text [nivora::views::read_text $path]

    regsub -all {//[^\n]*} $text {} text
    regsub -all {/\*.*?\*/} $text {} text
    if {![regexp {\mmodule\s+\S+\s*\(.*?\);(.*)\mendmodule\M} $text -> body]} {
        fail "$path holds no module ... endmodule"
    }

    set instances [dict create]
    foreach statement [split $body \;] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq "" || [regexp {^(input|output|inout|wire)\M} $statement]} {
            continue
        }
        if {![regexp {^(\S+) (\S+) ?\((.*)\)$} $statement -> master name connections]} {
            fail "$path: cannot read \"$statement\""
        }
        set pins {}
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $connections] {
            lappend pins $pin $net
        }
        if {[dict exists $instances $name]} {
            fail "$path names the instance $name twice"
        }
        dict set instances $name [list $master [lsort -stride 2 -index 0 $pins]]
    }
    if {[dict size $instances] == 0} {
        fail "$path holds no instance"
    }
    return $instances
}

if {[llength $argv] != 2} {
    fail "usage: tclsh block/instances.tcl SOURCE.v ROUTED.v"
}
lassign $argv source_path routed_path
set source [read_instances $source_path]
set routed [read_instances $routed_path]

set problems {}
dict for {name entry} $source {
    lassign $entry master pins
    if {![dict exists $routed $name]} {
        lappend problems "$name ($master) is missing"
        continue
    }
    lassign [dict get $routed $name] routed_master routed_pins
    if {$routed_master ne $master} {
        lappend problems "$name is a $routed_master, not a $master"
    } elseif {$routed_pins ne $pins} {
        lappend problems "$name is wired {$routed_pins}, not {$pins}"
    }
}
foreach name [dict keys $routed] {
    if {![dict exists $source $name]} {
        lappend problems "$name ([lindex [dict get $routed $name] 0]) was added"
    }
}
if {[llength $problems] > 0} {
    fail "$routed_path differs from $source_path: [join $problems {; }]"
}
puts "instances: all [dict size $source] instances of $source_path are in $routed_path as written"
