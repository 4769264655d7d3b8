source [file join [file dirname [file dirname [file normalize [info script]]]] char char.tcl]

namespace eval nivora::study {
    variable parallel 2
    variable driver {nfet 0.65 pfet 1.0 length 0.15}     ;# um
    variable kit_spice {sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice}
    variable pin_nets {CLK clk D d Q q VPWR vpwr VGND vgnd VPB vpwr VNB vgnd}
}

interp alias {} nivora::study::read_file {} nivora::char::read_file
interp alias {} nivora::study::write_file {} nivora::char::write_file
interp alias {} nivora::study::is_number {} nivora::char::is_number

proc nivora::study::driver_text {} {
    variable driver
    set length [dict get $driver length]
    return [join [list \
        "* drv: the bench's input driver, one nfet and one pfet" \
        ".subckt drv in out vdrv vss" \
        "XMN out in vss vss sky130_fd_pr__nfet_01v8 w=[dict get $driver nfet] l=$length" \
        "XMP out in vdrv vdrv sky130_fd_pr__pfet_01v8_hvt w=[dict get $driver pfet] l=$length" \
        ".ends drv"] \n]
}

# NETLISTS
proc nivora::study::cut_subckt {text cell source} {
    set lines [split $text \n]
    set starts {}
    set index 0
    foreach line $lines {
        if {[regexp -nocase -- {^\s*\.subckt\s+(\S+)} $line -> name] && [string equal -nocase $name $cell]} {
            lappend starts $index
        }
        incr index
    }
    if {[llength $starts] == 0} {
        error "nivora::study: $source holds no subcircuit $cell"
    }
    if {[llength $starts] > 1} {
        error "nivora::study: $source defines $cell [llength $starts] times"
    }
    set first [lindex $starts 0]
    for {set index $first} {$index < [llength $lines]} {incr index} {
        if {[regexp -nocase {^\s*\.ends\M} [lindex $lines $index]]} {
            return [join [lrange $lines $first $index] \n]
        }
    }
    error "nivora::study: $source has no .ends after the subcircuit $cell"
}

proc nivora::study::kit_cell {cell} {
    global env
    variable kit_spice
    if {![info exists env(PDK_ROOT)]} {
        error "nivora::study: PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) {*}$kit_spice]
    if {![file exists $path]} {
        error "nivora::study: no kit netlist $path"
    }
    return [cut_subckt [read_file $path] $cell $path]
}

# The line right above a cell's first .subckt line, trimmed
proc nivora::study::title_above {text cell source} {
    set lines [split $text \n]
    set index 0
    foreach line $lines {
        if {[regexp -nocase -- {^\s*\.subckt\s+(\S+)} $line -> name] && [string equal -nocase $name $cell]} {
            return [expr {$index > 0 ? [string trim [lindex $lines [expr {$index - 1}]]] : ""}]
        }
        incr index
    }
    error "nivora::study: $source holds no subcircuit $cell"
}

# A schematic in the place of signoff's extraction would pass every other
# check, so its title line above the subcircuit is required.
proc nivora::study::check_extracted {text cell source} {
    if {[title_above $text $cell $source] ne "* $cell, extracted by Magic"} {
        error "nivora::study: $cell in $source lacks signoff's line \"* $cell, extracted by Magic\", so it is not the netlist that signoff extracted"
    }
    return [cut_subckt $text $cell $source]
}

# A cell with no layout yet is simulated from its schematic, which signoff
# writes under the bare title line "* CELL". Kind signoff takes whichever of
# the two signoff gave, and nothing else; other kinds stand as given.
proc nivora::study::netlist_kind {kind text cell source} {
    if {$kind ne "signoff"} {
        return $kind
    }
    set above [title_above $text $cell $source]
    switch -- $above [list \
        "* $cell, extracted by Magic" {return extracted} \
        "* $cell" {return schematic}]
    error "nivora::study: $cell in $source has the title \"$above\", which is neither signoff's extraction nor its schematic"
}

proc nivora::study::cell_text {kind cell netlist_text netlist} {
    switch -- $kind {
        extracted {
            return [check_extracted $netlist_text $cell $netlist]
        }
        schematic {
            if {[netlist_kind signoff $netlist_text $cell $netlist] ne "schematic"} {
                error "nivora::study: $cell in $netlist is not signoff's schematic"
            }
            return [cut_subckt $netlist_text $cell $netlist]
        }
        plain {
            return [kit_cell $cell]
        }
        default {
            error "nivora::study: a netlist kind of \"$kind\" is neither extracted, schematic nor plain"
        }
    }
}

# Sessions as "label cell kind" lines, for the reports to name each netlist.
# A kick check gives the kind of the netlist it read.
proc nivora::study::sessions_text {plan} {
    set lines {}
    dict for {label entry} $plan {
        set kind [expr {[dict exists $entry source] ? [dict get $entry source] : [dict get $entry kind]}]
        lappend lines "$label [dict get $entry cell] $kind"
    }
    return "[join $lines \n]\n"
}

proc nivora::study::read_sessions {label text} {
    set sessions [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3 || [lindex $words 2] ni {extracted schematic plain}} {
            error "$label: sessions line $number is not \"label cell kind\": $line"
        }
        dict set sessions [lindex $words 0] [dict create cell [lindex $words 1] kind [lindex $words 2]]
    }
    return $sessions
}

# A deck includes signoff's netlist for an extracted cell or a schematic, or the kit's
# subcircuit written beside it
proc nivora::study::dut_file {kind netlist folder cell text writer} {
    if {$kind in {extracted schematic}} {
        return $netlist
    }
    set path [file join $folder $cell.spice]
    write_file $path "* $cell, cut from the kit's SPICE netlist by $writer\n$text\n"
    return $path
}

proc nivora::study::subckt_ports {text cell} {
    if {![regexp -line -nocase -- "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "nivora::study: no subcircuit $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

proc nivora::study::instance {name text cell {extra {}}} {
    variable pin_nets
    set nets [dict merge $pin_nets $extra]
    set words [list $name]
    foreach port [subckt_ports $text $cell] {
        set key [lsearch -inline -nocase -exact [dict keys $nets] $port]
        if {$key eq ""} {
            error "nivora::study: $cell has a port $port that the bench does not drive"
        }
        lappend words [dict get $nets $key]
    }
    lappend words $cell
    return [join $words " "]
}

# Inner nets as extra ports, under a new name
proc nivora::study::expose {text cell name nets} {
    set lines [split $text \n]
    set words [regexp -all -inline {\S+} [join [lrange $lines 1 end] " "]]
    foreach net $nets {
        if {$net ni $words} {
            error "nivora::study: $cell has no net $net"
        }
    }
    set ports [subckt_ports $text $cell]
    return [join [list ".subckt $name [join [concat $ports $nets] { }]" {*}[lrange $lines 1 end-1] ".ends $name"] \n]
}

# LOGS
# ngspice keeps the first of two definitions and only warns, so a session
# that saw a second one has run another netlist than its label says.
proc nivora::study::check_log {text label} {
    if {[regexp -line -nocase {^.*redefinition of \.subckt.*$} $text line]} {
        error "nivora::study: $label read a subcircuit twice: [string trim $line]"
    }
    return $text
}

# SESSIONS
# Every job runs before any failure is raised, so that all logs are left.
proc nivora::study::run_sessions {jobs} {
    variable parallel
    variable pending $jobs
    variable running 0
    variable peak 0
    variable outcomes [dict create]
    if {[llength $jobs] == 0} {
        error "nivora::study: no session to run"
    }
    foreach job $jobs {
        nivora::char::spice_folder [dict get $job folder]
        file delete [file join [dict get $job folder] run.log]
    }
    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $parallel && [llength $pending] > 0} {
            start_session [lindex $pending 0]
            set pending [lrange $pending 1 end]
        }
        vwait [namespace current]::running
    }
    set seconds [dict create]
    set failures {}
    foreach job $jobs {
        set label [dict get $job label]
        lassign [dict get $outcomes $label] status message elapsed
        if {[catch {
            set text [nivora::char::check_run [dict get $job folder] $label $status $message]
            check_log $text $label
        } failure]} {
            lappend failures $failure
        }
        dict set seconds $label $elapsed
    }
    if {$failures ne {}} {
        error [join $failures \n]
    }
    return $seconds
}

proc nivora::study::start_session {job} {
    variable running
    variable peak
    set folder [dict get $job folder]
    set log [open [file join $folder run.log] w]
    set here [pwd]
    cd $folder
    try {
        set channel [open "|ngspice -b deck.sp 2>@1" r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0 -translation binary
    fconfigure $log -translation binary
    fileevent $channel readable [list [namespace current]::end_session $channel $log \
        [dict get $job label] [clock milliseconds]]
    incr running
    set peak [expr {max($peak, $running)}]
}

proc nivora::study::end_session {channel log label started} {
    variable running
    variable outcomes
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    dict set outcomes $label [list $status $message [expr {([clock milliseconds] - $started) / 1000.0}]]
    incr running -1
}

# FIGURES
# nan and inf pass as doubles in Tcl, so the printed text is checked
proc nivora::study::figure_line {name value} {
    if {![string is double -strict $value] || ![is_number [set text [format %.6g $value]]]} {
        error "nivora::study: figure $name is \"$value\", not a finite number"
    }
    return "$name = $text"
}

# A report's figures, read back from the file its bench wrote
proc nivora::study::read_figures {label text} {
    set figures [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![is_number $value]} {
            error "$label: figures line $number is not \"name = number\": $line"
        }
        if {[dict exists $figures $name]} {
            error "$label: figures line $number repeats $name"
        }
        dict set figures $name $value
    }
    return $figures
}

proc nivora::study::figure {label figures name} {
    if {![dict exists $figures $name]} {
        error "$label: the run printed no figure $name"
    }
    return [dict get $figures $name]
}

# What a bench reads from signoff's settings, paths made whole
proc nivora::study::bench_inputs {signoff} {
    set netlist [file normalize [dict get $signoff SIGNOFF_NETLIST]]
    return [dict create dir [dict get $signoff SIGNOFF_DIR] netlist $netlist \
        header [file normalize [dict get $signoff SIGNOFF_HEADER]] vdd [dict get $signoff SIGNOFF_VDD] \
        netlist_text [read_file $netlist]]
}

proc nivora::study::signoff_env {} {
    global env
    set values [dict create]
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "nivora::study: $name is not set; run the bench with signoff sim or signoff run"
        }
        dict set values $name $env($name)
    }
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER} {
        if {![file exists [dict get $values $name]]} {
            error "nivora::study: $name names [dict get $values $name], which does not exist"
        }
    }
    if {![is_number [dict get $values SIGNOFF_VDD]] || [dict get $values SIGNOFF_VDD] <= 0} {
        error "nivora::study: SIGNOFF_VDD is \"[dict get $values SIGNOFF_VDD]\", not a supply"
    }
    return $values
}
