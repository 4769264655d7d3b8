namespace eval nivora::mh::kit_positions {
    variable cell sky130_fd_sc_hd__dfxtp_1
    variable mag_dir {sky130A libs.ref sky130_fd_sc_hd mag}
    variable magicrc {sky130A libs.tech magic sky130A.magicrc}
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

proc nivora::mh::kit_positions::fail {message} {
    return -code error "kit_positions: $message"
}

proc nivora::mh::kit_positions::extract {scratch} {
    global env
    variable cell
    variable mag_dir
    variable magicrc
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set mag [file join $env(PDK_ROOT) {*}$mag_dir $cell.mag]
    set rc [file join $env(PDK_ROOT) {*}$magicrc]
    foreach path [list $mag $rc] {
        if {![file exists $path]} {
            fail "no file $path"
        }
    }
    if {[auto_execok magic] eq ""} {
        fail "magic is not on the PATH"
    }
    file copy $mag $scratch
    set channel [open [file join $scratch extract.tcl] w]
    puts $channel "load $cell\nextract all\nquit -noprompt"
    close $channel
    set here [pwd]
    cd $scratch
    try {
        exec magic -dnull -noconsole -rcfile $rc extract.tcl < /dev/null > magic.log 2>@1
    } on error message {
        fail "magic failed in $scratch: $message"
    } finally {
        cd $here
    }
    set ext [file join $scratch $cell.ext]
    if {![file exists $ext]} {
        fail "magic wrote no $ext"
    }
    return [nivora::views::read_text $ext]
}

# A device record names its model, a point at the lower left of its gate,
# l and w in internal units, the body, the gate and both diffusion terminals.
proc nivora::mh::kit_positions::records {text} {
    if {![regexp -line {^scale\s+\d+\s+\d+\s+(\d+)\s*$} $text -> lscale]} {
        fail "the .ext has no scale line"
    }
    set unit [expr {$lscale * 1e-8}]   ;# um
    set lines {}
    foreach line [split $text \n] {
        if {![string match "device *" $line]} {
            continue
        }
        set pattern {^device\s+msubckt\s+(\S+)\s+(-?\d+)\s+-?\d+\s+-?\d+\s+-?\d+\s+l=(\d+)\s+w=(\d+)\s+"[^"]*"\s+"([^"]*)"\s+\d+\s+\S+\s+"([^"]*)"\s+\d+\s+\S+\s+"([^"]*)"\s+\d+\s+\S+\s*$}
        if {![regexp $pattern $line -> model x l w gate first second]} {
            fail "unparsed device record: $line"
        }
        set row [expr {[string match *nfet* $model] ? "n" : [string match *pfet* $model] ? "p" : ""}]
        if {$row eq ""} {
            fail "a device of model $model is neither an nfet nor a pfet"
        }
        set centre [expr {($x + $l / 2.0) * $unit}]
        lappend lines [list $model $gate [list $first $second] [format %.3f [expr {$w * $unit}]] \
            [format %.3f $centre] $row]
    }
    if {$lines eq {}} {
        fail "the .ext holds no devices"
    }
    return [lsort -index 5 [lsort -real -index 4 $lines]]
}

proc nivora::mh::kit_positions::main {arguments} {
    variable root
    variable cell
    lappend ::auto_path [file join $root tcl]
    package require nivora
    set out [expr {[llength $arguments] > 0 ? [lindex $arguments 0] : [file join $root studies mh kit_positions.txt]}]
    set scratch [file join /tmp mh_kit_positions_[pid]]
    file delete -force $scratch
    file mkdir $scratch
    try {
        set records [records [extract $scratch]]
    } finally {
        file delete -force $scratch
    }
    set lines [list "# written by studies/mh/kit_positions.tcl from Magic's extraction of $cell.mag" \
        "# model gate {terminals} w x row, um"]
    lappend lines {*}$records
    nivora::views::write_text $out "[join $lines \n]\n"
    return $out
}

# tclsh studies/mh/kit_positions.tcl [OUT], by default into the test fixtures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {nivora::mh::kit_positions::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    puts $message
}
