namespace eval nivora::char {}
set nivora_char_dir [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $nivora_char_dir] tcl]
package require nivora
interp alias {} nivora::char::read_file {} nivora::views::read_text
interp alias {} nivora::char::write_file {} nivora::views::write_text
foreach nivora_char_file {corners deck sequential results liberty specify} {
    source [file join $nivora_char_dir $nivora_char_file.tcl]
}
unset nivora_char_file nivora_char_dir

proc nivora::char::recipe {cell} {
    if {$cell ni [nivora::cells]} {
        error "nivora::char: unknown cell \"$cell\": use one of [join [nivora::cells] {, }]"
    }
    return [dict get $nivora::recipes $cell]
}

# Cells with a function or a sequential entry are characterised; the rest
# (taps, fill) only get their area and supplies in the Liberty file.
proc nivora::char::logic_cells {} {
    return [lmap cell [nivora::cells] {
        set recipe [dict get $nivora::recipes $cell]
        expr {[dict size [dict get $recipe function]] > 0 || [is_sequential $recipe] ? $cell : [continue]}
    }]
}

# Cells by the cost of their jobs, the most stages first, so that make
# starts the longest jobs first
proc nivora::char::job_order {} {
    set weighed [lmap cell [logic_cells] {
        set recipe [recipe $cell]
        list $cell [expr {[is_sequential $recipe] ? [dict get [flop_pins $recipe] stages] : 0}]
    }]
    return [lmap pair [lsort -integer -decreasing -index 1 $weighed] {lindex $pair 0}]
}

# NGSPICE
# deck.sp in the folder runs with the kit's start-up file, as the file's own
# header asks, and one thread. A non-zero exit or an error line fails.
proc nivora::char::spice_folder {folder} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "nivora::char: PDK_ROOT is not set"
    }
    set spinit [file join $env(PDK_ROOT) sky130A libs.tech combined spinit]
    if {![file exists $spinit]} {
        error "nivora::char: no ngspice start-up file $spinit"
    }
    write_file [file join $folder .spiceinit] "[read_file $spinit]set num_threads=1\n"
    set env(OMP_NUM_THREADS) 1
}

# status and message are those of the catch around the ngspice run
proc nivora::char::check_run {folder label status message} {
    set log [file join $folder run.log]
    set text [expr {[file exists $log] ? [read_file $log] : ""}]
    set reported [regexp -line {^\s*(Error|ERROR|Fatal|FATAL)\M.*$} $text line]
    if {$status != 0 || $reported} {
        set reason [expr {$reported ? [string trim $line] : $message}]
        error "nivora::char: ngspice failed on $label: $reason; see $log"
    }
    return $text
}

proc nivora::char::run_ngspice {folder label} {
    spice_folder $folder
    set started [clock milliseconds]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b deck.sp > run.log 2>@1} message]
    } finally {
        cd $here
    }
    check_run $folder $label $status $message
    return [expr {([clock milliseconds] - $started) / 1000.0}]
}

# RUN
# One ngspice process, one thread, one folder a cell and corner.
proc nivora::char::characterise {cell corner_name netlist folder {seeds ""}} {
    set recipe [recipe $cell]
    corner $corner_name
    if {![file exists $netlist]} {
        error "nivora::char: no extracted netlist $netlist: run signoff extract first"
    }
    file mkdir $folder
    set deck [job_deck $cell $corner_name [file normalize $netlist] [read_seeds $seeds]]
    write_file [file join $folder deck.sp] [dict get $deck text]
    file delete [file join $folder table.txt]

    set seconds [run_ngspice $folder "$cell at $corner_name"]
    set table [reduce_job $cell $corner_name $folder $deck]
    set retries [expr {[dict exists $table retries] ? int([dict get $table retries]) : 0}]
    return [dict create transients [dict get $table transients] retries $retries seconds $seconds]
}

proc nivora::char::job_deck {cell corner_name netlist {seeds {}}} {
    set recipe [recipe $cell]
    if {[is_sequential $recipe]} {
        return [sequential_deck $cell $recipe $corner_name $netlist $seeds]
    }
    return [deck $cell $recipe $corner_name $netlist]
}

# The table that a job's run left in its folder, checked against the deck,
# reduced to reduced.tcl and, for a flip-flop, its search results to
# seeds.txt
proc nivora::char::reduce_job {cell corner_name folder deck} {
    set recipe [recipe $cell]
    set sequential [is_sequential $recipe]
    set path [file join $folder table.txt]
    if {$sequential} {
        set table [read_sequential_table $path $deck]
    } else {
        set table [read_table $path [dict get $deck keys]]
    }
    set planned [expr {$sequential ? [planned_transients $deck $table] : [dict get $deck transients]}]
    if {[dict get $table transients] != $planned} {
        error "nivora::char: $cell at $corner_name ran [dict get $table transients] transients of $planned"
    }
    if {$sequential} {
        set reduced [reduce_sequential $recipe $corner_name $table [dict get $deck searches]]
        write_file [file join $folder seeds.txt] [seed_text $table [dict get $deck searches]]
    } else {
        set reduced [reduce $recipe $corner_name $table]
    }
    write_file [file join $folder reduced.tcl] "$reduced\n"
    return $table
}

proc nivora::char::read_reduced {path} {
    if {![file exists $path]} {
        error "nivora::char: no characterisation $path: run make sim"
    }
    set reduced [string trim [read_file $path]]
    if {[catch {dict size $reduced}] || ![dict exists $reduced arcs] || ![dict exists $reduced leakage]} {
        error "nivora::char: $path is not a characterisation"
    }
    return $reduced
}

# Every cell of the package goes in, in its order, so a logic cell that was
# not characterised stops the library rather than leaving it out.
proc nivora::char::library {corner_name folder out} {
    set entries {}
    foreach cell [nivora::cells] {
        if {$cell in [logic_cells]} {
            set reduced [read_reduced [file join $folder $corner_name $cell reduced.tcl]]
        } else {
            set reduced {arcs {} capacitance {} leakage {}}
        }
        lappend entries [list $cell [recipe $cell] $reduced]
    }
    file mkdir $out
    set path [file join $out [liberty_name $corner_name].lib]
    return [write_file $path [liberty $corner_name $entries char/char.tcl]]
}

# COMMAND LINE
proc nivora::char::main {arguments} {
    set usage "usage: tclsh char/char.tcl cells | logic | run CELL CORNER ?SEEDS? | library CORNER | specify CORNER"
    set command [lindex $arguments 0]
    switch -- $command {
        cells {
            puts [join [nivora::cells] " "]
        }
        logic {
            puts [join [job_order] " "]
        }
        run {
            if {[llength $arguments] ni {3 4}} {
                error $usage
            }
            lassign $arguments - cell corner_name seeds
            set cost [characterise $cell $corner_name build/extracted/nivora__$cell.spice \
                [file join build char $corner_name $cell] $seeds]
            puts [format "char: %s at %s: 1 ngspice process, %d transients (%d run again with finer steps), %.1f s" \
                $cell $corner_name [dict get $cost transients] [dict get $cost retries] [dict get $cost seconds]]
        }
        library {
            if {[llength $arguments] != 2} {
                error $usage
            }
            puts "char: wrote [library [lindex $arguments 1] build/char build/liberty]"
        }
        specify {
            if {[llength $arguments] != 2} {
                error $usage
            }
            set liberty [file join build liberty [liberty_name [lindex $arguments 1]].lib]
            foreach cell [logic_cells] {
                puts "char: wrote [write_specify build/nivora__$cell.v nivora__$cell $liberty]"
            }
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {nivora::char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
