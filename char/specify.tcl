# LIBERTY READING
# Enough of the Liberty syntax for the files written here: groups,
# attributes and complex attributes, with comments and line continuations.
proc nivora::char::liberty_tokens {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\n} $text { } text
    set pattern {"[^"]*"|[{}();:,]|[^\s{}();:,"]+}
    set tokens {}
    set end 0
    foreach span [regexp -all -inline -indices -- $pattern $text] {
        lassign $span first last
        if {[string trim [string range $text $end [expr {$first - 1}]]] ne ""} {
            error "nivora::char: Liberty text can't be read at: [string range $text $end [expr {$end + 40}]]"
        }
        set token [string range $text $first $last]
        if {[string index $token 0] eq "\""} {
            lappend tokens [list string [string range $token 1 end-1]]
        } elseif {[string length $token] == 1 && [string first $token "{}();:,"] >= 0} {
            lappend tokens [list mark $token]
        } else {
            lappend tokens [list word $token]
        }
        set end [expr {$last + 1}]
    }
    if {[string trim [string range $text $end end]] ne ""} {
        error "nivora::char: Liberty text can't be read at: [string range $text $end [expr {$end + 40}]]"
    }
    return $tokens
}

# A group is {name arguments body}; a body is a list of
# {attribute NAME VALUE}, {complex NAME ARGUMENTS} and {group NAME ARGUMENTS BODY}.
proc nivora::char::liberty_parse {text} {
    set tokens [liberty_tokens $text]
    set position 0
    set body [liberty_body $tokens position]
    if {$position != [llength $tokens]} {
        error "nivora::char: Liberty text has an unmatched \"\}\""
    }
    return $body
}

proc nivora::char::liberty_body {tokens position_name} {
    upvar 1 $position_name position
    set body {}
    while {$position < [llength $tokens]} {
        lassign [lindex $tokens $position] kind name
        if {$kind eq "mark" && $name eq "\}"} {
            return $body
        }
        if {$kind ne "word"} {
            error "nivora::char: Liberty text has \"$name\" where a name belongs"
        }
        incr position
        lassign [lindex $tokens $position] kind mark
        if {$kind eq "mark" && $mark eq ":"} {
            incr position
            set value [lindex $tokens $position 1]
            incr position
            if {[lindex $tokens $position 1] ne ";"} {
                error "nivora::char: Liberty attribute $name lacks its \";\""
            }
            incr position
            lappend body [list attribute $name $value]
        } elseif {$kind eq "mark" && $mark eq "("} {
            incr position
            set arguments {}
            while {[lindex $tokens $position 1] ne ")"} {
                if {$position >= [llength $tokens]} {
                    error "nivora::char: Liberty group $name is not closed"
                }
                if {[lindex $tokens $position 1] ne ","} {
                    lappend arguments [lindex $tokens $position 1]
                }
                incr position
            }
            incr position
            set next [lindex $tokens $position 1]
            if {$next eq "\{"} {
                incr position
                set inner [liberty_body $tokens position]
                if {[lindex $tokens $position 1] ne "\}"} {
                    error "nivora::char: Liberty group $name is not closed"
                }
                incr position
                lappend body [list group $name $arguments $inner]
            } elseif {$next eq ";"} {
                incr position
                lappend body [list complex $name $arguments]
            } else {
                error "nivora::char: Liberty statement $name ends in \"$next\""
            }
        } else {
            error "nivora::char: Liberty statement $name is neither an attribute nor a group"
        }
    }
    return $body
}

proc nivora::char::liberty_groups {body name {argument *}} {
    set found {}
    foreach item $body {
        if {[lindex $item 0] eq "group" && [lindex $item 1] eq $name
                && [string match $argument [lindex $item 2 0]]} {
            lappend found $item
        }
    }
    return $found
}

proc nivora::char::liberty_attribute {body name} {
    foreach item $body {
        if {[lindex $item 0] eq "attribute" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    error "nivora::char: no Liberty attribute $name"
}

# The share of the swing between the slew thresholds, equal for both edges
proc nivora::char::liberty_slew_share {library path} {
    set swing {}
    foreach edge {rise fall} {
        set lower [liberty_attribute $library slew_lower_threshold_pct_$edge]
        set upper [liberty_attribute $library slew_upper_threshold_pct_$edge]
        if {![is_number $lower] || ![is_number $upper] || $upper <= $lower} {
            error "nivora::char: $path has slew thresholds \"$lower\" and \"$upper\" for $edge"
        }
        lappend swing [expr {($upper - $lower) / 100.0}]
    }
    if {[lindex $swing 0] != [lindex $swing 1]} {
        error "nivora::char: $path sets the rise and fall slew thresholds apart"
    }
    return [lindex $swing 0]
}

# Entry (slew, load) of a 7 x 7 table, by index
proc nivora::char::liberty_entry {table slew load} {
    foreach item [lindex $table 3] {
        if {[lindex $item 0] eq "complex" && [lindex $item 1] eq "values"} {
            set row [lindex $item 2 $slew]
            set values [split $row ,]
            if {$row eq "" || $load >= [llength $values]} {
                error "nivora::char: Liberty table [lindex $table 1] has no entry $slew $load"
            }
            set value [string trim [lindex $values $load]]
            if {![is_number $value]} {
                error "nivora::char: Liberty table [lindex $table 1] holds \"$value\" at $slew $load"
            }
            return $value
        }
    }
    error "nivora::char: Liberty table [lindex $table 1] has no values"
}

# SPECIFY
# Each delay is the Liberty entry at the nominal grid point (the kit's third
# slew and third load), written as (rise, fall) of the output. Setup, hold
# and pulse width take the first entry of their tables (slews 0.01 ns),
# written as the Liberty file has them.
proc nivora::char::specify_lines {liberty_text cell} {
    variable nominal
    set library [liberty_parse $liberty_text]
    set cells [liberty_groups [lindex [liberty_groups $library library] 0 3] cell $cell]
    if {[llength $cells] != 1} {
        error "nivora::char: the Liberty file holds no cell $cell"
    }
    set body [lindex $cells 0 3]
    set delays {}
    set constraints [dict create]
    set widths {}
    foreach pin [liberty_groups $body pin] {
        set name [lindex $pin 2 0]
        foreach timing [liberty_groups [lindex $pin 3] timing] {
            set related [liberty_attribute [lindex $timing 3] related_pin]
            if {[catch {liberty_attribute [lindex $timing 3] timing_type} type]} {
                set type combinational
            }
            switch -- $type {
                combinational - rising_edge {
                    set values {}
                    foreach edge {cell_rise cell_fall} {
                        set table [lindex [liberty_groups [lindex $timing 3] $edge] 0]
                        if {$table eq ""} {
                            error "nivora::char: $cell $related to $name has no $edge table"
                        }
                        lappend values [format %.3f [liberty_entry $table [dict get $nominal slew] [dict get $nominal load]]]
                    }
                    if {$type eq "combinational"} {
                        lappend delays "        ($related => $name) = ([join $values {, }]);"
                    } else {
                        set next [liberty_attribute [lindex [liberty_groups $body ff] 0 3] next_state]
                        lappend delays "        (posedge $related => ($name +: $next)) = ([join $values {, }]);"
                    }
                }
                setup_rising - hold_rising {
                    foreach edge {rise fall} {
                        dict set constraints $related $name $edge $type \
                            [constraint_entry $timing ${edge}_constraint $cell 0 0]
                    }
                }
                min_pulse_width {
                    foreach edge {rise fall} level {posedge negedge} {
                        lappend widths "        \$width($level $name, [constraint_entry $timing ${edge}_constraint $cell 0 0]);"
                    }
                }
                default {
                    error "nivora::char: $cell has a timing type $type that the Verilog model can't take"
                }
            }
        }
    }
    set checks {}
    dict for {related pins} $constraints {
        dict for {name edges} $pins {
            foreach edge {rise fall} level {posedge negedge} {
                foreach type {setup_rising hold_rising} {
                    if {![dict exists $edges $edge $type]} {
                        error "nivora::char: $cell gives $name no $type constraint for its $edge"
                    }
                }
                lappend checks "        \$setuphold(posedge $related, $level $name, [dict get $edges $edge setup_rising], [dict get $edges $edge hold_rising]);"
            }
        }
    }
    set lines [concat $delays $checks $widths]
    if {$delays eq {}} {
        error "nivora::char: the Liberty file gives $cell no timing arc"
    }
    return [list "    specify" {*}$lines "    endspecify"]
}

# The entry as written, without trailing zeros, so the Verilog value is the
# Liberty value itself and not a rounding outside the table
proc nivora::char::constraint_entry {timing name cell row column} {
    set table [lindex [liberty_groups [lindex $timing 3] $name] 0]
    if {$table eq ""} {
        error "nivora::char: $cell has a [liberty_attribute [lindex $timing 3] timing_type] group without $name"
    }
    set value [liberty_entry $table $row $column]
    if {[string first . $value] >= 0} {
        set value [string trimright [string trimright $value 0] .]
    }
    return $value
}

proc nivora::char::write_specify {verilog cell liberty} {
    if {![file exists $verilog]} {
        error "nivora::char: no Verilog model $verilog: run make views"
    }
    if {![file exists $liberty]} {
        error "nivora::char: no Liberty file $liberty"
    }
    set text [read_file $verilog]
    regsub {\n    specify\n.*?    endspecify\n} $text "\n" text
    set block [join [specify_lines [read_file $liberty] $cell] \n]
    if {![regsub {\nendmodule\n} $text "\n$block\nendmodule\n" text]} {
        error "nivora::char: $verilog has no endmodule line"
    }
    return [write_file $verilog $text]
}
