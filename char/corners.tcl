namespace eval nivora::char {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # CORNERS  {process vdd temp res cap}
    # res and cap swap the kit's typical passives, as the ss row of the
    # locked limits asks.
    variable corners {
        tt {process tt vdd 1.80 temp 25  res typ  cap typ}
        ss {process ss vdd 1.60 temp 100 res high cap high}
        ff {process ff vdd 1.95 temp -40 res low  cap low}
    }

    # The kit's 7 x 7 grid and thresholds (sky130_fd_sc_hd inv_1)
    variable slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}      ;# ns
    variable loads {0.0005 0.00133517 0.00356533 0.00952062 0.0254232 0.0678883 0.181284}  ;# pF
    variable thresholds {input 0.5 output 0.5 slew_lower 0.2 slew_upper 0.8}

    # Pin capacitance and the Verilog delays are taken at this grid point
    variable nominal {slew 2 load 2}
}

proc nivora::char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "nivora::char: unknown corner \"$name\": use one of [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

proc nivora::char::corner_names {} {
    variable corners
    return [dict keys $corners]
}

# tt_025C_1v80 and the like, as the kit names its Liberty files
proc nivora::char::corner_label {name} {
    set corner [corner $name]
    set temp [dict get $corner temp]
    if {$temp < 0} {
        set degrees [format n%02d [expr {-$temp}]]
    } else {
        set degrees [format %03d $temp]
    }
    set volts [string map {. v} [format %.2f [dict get $corner vdd]]]
    return [dict get $corner process]_${degrees}C_$volts
}

proc nivora::char::liberty_name {name} {
    return nivora__[corner_label $name]
}

# MODELS
# The section's cards are written out with whole paths, and the passive
# corner is swapped in where the corner asks for one, because the kit pairs
# its passive corners with typical transistors only.
proc nivora::char::model_lines {name} {
    global env
    set corner [corner $name]
    if {![info exists env(PDK_ROOT)]} {
        error "nivora::char: PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [section_lines $path [dict get $corner process]]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    if {$res ne "typ" || $cap ne "typ"} {
        set swapped {}
        set hits 0
        foreach line $lines {
            set before $line
            set line [string map [list res_nom res_$res cap_nom cap_$cap \
                res_typical__cap_typical res_${res}__cap_$cap] $line]
            if {$line ne $before} {
                incr hits
            }
            lappend swapped $line
        }
        if {$hits == 0} {
            error "nivora::char: section [dict get $corner process] of $path names no passive corner to swap"
        }
        set lines $swapped
    }
    return $lines
}

proc nivora::char::section_lines {path section} {
    if {![file readable $path]} {
        error "nivora::char: no model library at $path"
    }
    set body {}
    set inside 0
    foreach line [split [nivora::char::read_file $path] \n] {
        if {!$inside && [regexp "^\\.lib\[ \t\]+$section\[ \t\]*\$" $line]} {
            set inside 1
        } elseif {$inside && [string match ".endl*" $line]} {
            set inside 2
            break
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {$inside != 2} {
        error "nivora::char: $path has no whole section \"$section\""
    }
    set folder [file dirname $path]
    set lines {}
    foreach line $body {
        set words [string map {\" {} ' {}} $line]
        if {[string match ".lib *" $line]} {
            lappend lines {*}[section_lines [file join $folder [lindex $words 1]] [lindex $words 2]]
        } elseif {[string match ".include *" $line]} {
            lappend lines ".include [file join $folder [lindex $words 1]]"
        } elseif {[string match ".*" $line]} {
            lappend lines $line
        }
    }
    return $lines
}
