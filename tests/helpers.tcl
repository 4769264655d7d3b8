# SCRATCH FOLDERS
# Every folder scratch_dir makes is listed until it is removed. A test removes
# the folders made while it ran, and all.tcl removes the ones a file made
# outside its tests once the file is done, since later tests of the file may
# read them.
if {![info exists scratch_folders]} {
    set scratch_folders {}
}

proc scratch_dir {} {
    set path [file join [tcltest::temporaryDirectory] nivora_scratch_[incr ::scratch_count]]
    file delete -force $path
    file mkdir $path
    lappend ::scratch_folders $path
    return $path
}

# Remove the listed folders past the first kept
proc remove_scratch {{kept 0}} {
    foreach path [lrange $::scratch_folders $kept end] {
        file delete -force $path
    }
    set ::scratch_folders [lrange $::scratch_folders 0 [expr {$kept - 1}]]
}

# tcltest has no hook at the end of each test, so test is wrapped. The test
# is run one level up, where its body sees the same variables as before.
proc test {args} {
    set kept [llength $::scratch_folders]
    try {
        uplevel 1 [list tcltest::test {*}$args]
    } finally {
        remove_scratch $kept
    }
}

proc files_under {path} {
    if {![file exists $path]} {
        return {}
    }
    return [lsort [glob -nocomplain -directory $path *]]
}

interp alias {} read_text {} nivora::views::read_text

# LEF READING
proc lef_macro_site {text} {
    if {![regexp {\n\s*SITE\s+(\S+)\s*;} $text -> site]} {
        error "no SITE line in the macro"
    }
    return $site
}

proc lef_pin_rects {text pin layer} {
    if {![regexp "PIN $pin\\s*\n(.*?)\n\\s*END $pin\\s*\n" $text -> body]} {
        error "no PIN $pin"
    }
    set rects {}
    set current {}
    foreach line [split $body \n] {
        if {[regexp {LAYER\s+(\S+)\s*;} $line -> current]} {
            continue
        }
        if {$current eq $layer && [regexp {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $line -> x1 y1 x2 y2]} {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
    }
    return $rects
}

proc lef_pin_layers {text pin} {
    if {![regexp "PIN $pin\\s*\n(.*?)\n\\s*END $pin\\s*\n" $text -> body]} {
        error "no PIN $pin"
    }
    return [lsort -unique [regexp -all -inline -line {LAYER\s+\S+} $body]]
}

# LISTED MISSES
# A case that fails today stays in and runs. It passes while its failure is
# listed on signoff/pending as row, and fails once the case passes, so that
# the row is dropped then.
proc listed_miss {row outcome expected} {
    set keys [lmap line [split [read_text signoff/pending] \n] {regexp -inline {^\S*} $line}]
    set listed [expr {[lsearch -exact $keys $row] >= 0}]
    if {$outcome eq $expected} {
        return [expr {$listed ? "the case passes now: drop $row from signoff/pending" : "passes"}]
    }
    if {$listed} {
        puts "listed miss: $row"
        return "listed as $row"
    }
    return "fails, and $row is not on signoff/pending"
}
