source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval nivora::compare {
    variable time_limit 0.002       ;# ns
    variable share_limit 0.02
    variable time_kinds {delay slew setup hold recovery removal {pulse width}}
}

# FIGURES
# Every number of every cell, keyed by its place: cell, pin, the timing or
# power group with the attributes that tell it from its siblings, the table
# and the index values of the entry.
proc nivora::compare::numbers {list} {
    set values {}
    foreach part $list {
        foreach word [split $part ,] {
            set word [string trim $word]
            if {$word eq ""} {
                continue
            }
            if {![string is double -strict $word]} {
                error "nivora::compare: \"$word\" in a table is not a number"
            }
            lappend values $word
        }
    }
    return $values
}

proc nivora::compare::attributes {items} {
    set found [dict create]
    foreach item $items {
        if {[lindex $item 0] eq "attribute"} {
            dict set found [lindex $item 1] [string trim [lindex $item 2] {"}]
        }
    }
    return $found
}

proc nivora::compare::kind {name context} {
    switch -- $name {
        cell_rise - cell_fall { return delay }
        rise_transition - fall_transition { return slew }
        rise_power - fall_power { return energy }
        capacitance - rise_capacitance - fall_capacitance { return capacitance }
        cell_leakage_power { return leakage }
        value { return [expr {[string match *leakage_power* $context] ? "leakage" : "other"}] }
        rise_constraint - fall_constraint {
            foreach {type kind} {setup setup hold hold recovery recovery removal removal min_pulse_width {pulse width}} {
                if {[string match "*,$type*" $context]} {
                    return $kind
                }
            }
            error "nivora::compare: a constraint table under no known timing type ($context)"
        }
    }
    return other
}

proc nivora::compare::flatten {items path result} {
    upvar 1 $result figures
    foreach item $items {
        switch -- [lindex $item 0] {
            attribute {
                lassign $item - name value
                if {[string is double -strict $value]} {
                    set key "$path $name"
                    add figures $key [kind $name $path] $value
                }
            }
            group {
                lassign $item - name arguments body
                set known [attributes $body]
                set label $name
                if {[llength $arguments] > 0 && $name in {cell pin bus pg_pin ff latch}} {
                    append label ([join $arguments ,])
                }
                set fields [lmap field {related_pin timing_type when} {
                    expr {[dict exists $known $field] ? [dict get $known $field] : [continue]}
                }]
                if {$fields ne {}} {
                    append label ([join $fields ,])
                }
                set tables [dict create]
                foreach inner $body {
                    if {[lindex $inner 0] eq "complex" && [lindex $inner 1] in {index_1 index_2 values}} {
                        dict set tables [lindex $inner 1] [numbers [lindex $inner 2]]
                    }
                }
                if {[dict exists $tables values]} {
                    table figures "$path/$label" [kind $name $path] $tables
                }
                flatten $body [expr {$name eq "library" ? "" : "$path/$label"}] figures
            }
        }
    }
}

proc nivora::compare::table {result key kind tables} {
    upvar 1 $result figures
    set values [dict get $tables values]
    set first [expr {[dict exists $tables index_1] ? [dict get $tables index_1] : {{}}}]
    set second [expr {[dict exists $tables index_2] ? [dict get $tables index_2] : {{}}}]
    if {[llength $values] != [llength $first] * [llength $second]} {
        error "nivora::compare: $key holds [llength $values] values for an index of [llength $first] by [llength $second]"
    }
    set k 0
    foreach a $first {
        foreach b $second {
            add figures "$key\[[string trim "$a $b"]\]" $kind [lindex $values $k]
            incr k
        }
    }
}

proc nivora::compare::add {result key kind value} {
    upvar 1 $result figures
    if {[dict exists $figures $key]} {
        error "nivora::compare: two figures at $key"
    }
    dict set figures $key [list $kind $value]
}

proc nivora::compare::read_liberty {path} {
    if {![file exists $path]} {
        error "nivora::compare: no Liberty file $path"
    }
    if {[catch {nivora::char::liberty_parse [nivora::char::read_file $path]} items]} {
        error "nivora::compare: $path: $items"
    }
    set figures [dict create]
    flatten $items "" figures
    if {![string match *cell(* [dict keys $figures]]} {
        error "nivora::compare: $path holds no cell"
    }
    return $figures
}

# COMPARISON
# A time lies within 2 ps or 2% of the old figure, any other number within
# 2%.
proc nivora::compare::within {kind old new} {
    variable time_limit
    variable share_limit
    variable time_kinds
    set change [expr {abs($new - $old)}]
    if {$change <= $share_limit * abs($old)} {
        return 1
    }
    return [expr {$kind in $time_kinds && $change <= $time_limit}]
}

proc nivora::compare::compare {old_path new_path} {
    set old [read_liberty $old_path]
    set new [read_liberty $new_path]
    foreach {one two label} [list $old $new "$new_path lacks"] {
        foreach key [dict keys $one] {
            if {![dict exists $two $key]} {
                error "nivora::compare: $label $key"
            }
        }
    }
    foreach key [dict keys $new] {
        if {![dict exists $old $key]} {
            error "nivora::compare: $old_path lacks $key"
        }
    }
    set summary [dict create]
    dict for {key entry} $old {
        lassign $entry kind before
        set after [lindex [dict get $new $key] 1]
        set change [expr {$after - $before}]
        set share [expr {$before == 0 ? ($change == 0 ? 0.0 : Inf) : abs($change / $before)}]
        if {![dict exists $summary $kind]} {
            dict set summary $kind [dict create count 0 past 0 largest -1 share 0 key {} before 0 after 0]
        }
        dict set summary $kind count [expr {[dict get $summary $kind count] + 1}]
        if {![within $kind $before $after]} {
            dict set summary $kind past [expr {[dict get $summary $kind past] + 1}]
        }
        if {abs($change) > [dict get $summary $kind largest]} {
            dict set summary $kind largest [expr {abs($change)}]
            foreach field {share key before after} {
                dict set summary $kind $field [set $field]
            }
        }
    }
    return $summary
}

proc nivora::compare::report {summary} {
    set lines [list "| kind | values | past 2 ps or 2% | largest change | old | new | entry |" \
        "|---|---|---|---|---|---|---|"]
    set past 0
    foreach kind [lsort [dict keys $summary]] {
        set entry [dict get $summary $kind]
        lappend lines [format "| %s | %d | %d | %.4g (%.2f%%) | %.6g | %.6g | %s |" $kind \
            [dict get $entry count] [dict get $entry past] [dict get $entry largest] \
            [expr {100.0 * [dict get $entry share]}] [dict get $entry before] [dict get $entry after] \
            [string trim [dict get $entry key] /]]
        incr past [dict get $entry past]
    }
    return [dict create text [join $lines \n] past $past]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/compare.tcl OLD.lib NEW.lib"
        exit 2
    }
    if {[catch {nivora::compare::report [nivora::compare::compare {*}$argv]} result]} {
        puts stderr $result
        exit 2
    }
    puts [dict get $result text]
    set past [dict get $result past]
    puts "[expr {$past == 0 ? "every value" : "$past values not"}] within 2 ps or 2% of [lindex $argv 0]"
    exit [expr {$past > 0}]
}
