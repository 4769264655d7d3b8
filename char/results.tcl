# Tcl takes nan and inf as doubles, which would pass into the Liberty file
proc nivora::char::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# TABLE FILE
# Each line is "key value", as the deck's echo lines wrote it. A failed
# measurement leaves the value empty, which is refused like any garbled line.
proc nivora::char::read_table {path keys} {
    return [check_keys $path [parse_table $path] $keys]
}

proc nivora::char::parse_table {path} {
    if {![file exists $path]} {
        error "nivora::char: no table file $path"
    }
    set table [dict create]
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![is_number [lindex $line 1]]} {
            error "nivora::char: $path line $number is not \"key value\": $line"
        }
        lassign $line key value
        if {[dict exists $table $key]} {
            error "nivora::char: $path line $number repeats $key"
        }
        dict set table $key $value
    }
    return $table
}

proc nivora::char::check_keys {path table keys} {
    set missing {}
    foreach key $keys {
        if {![dict exists $table $key]} {
            lappend missing $key
        }
    }
    if {$missing ne {}} {
        error "nivora::char: $path lacks [llength $missing] measurement(s), the first [lindex $missing 0]"
    }
    if {[dict size $table] != [llength [lsort -unique $keys]]} {
        set extra [lindex [lmap key [dict keys $table] {expr {$key in $keys ? [continue] : $key}}] 0]
        error "nivora::char: $path holds $extra, which the deck did not plan"
    }
    return $table
}

# LIBERTY UNITS
# Tables come out in ns, pF, pJ and nW. For each arc and grid point the
# slowest side state is kept, as a delay without a when condition must be.
proc nivora::char::reduce {recipe corner_name table} {
    variable slews
    variable loads
    variable nominal
    set vdd [dict get [corner $corner_name] vdd]
    set result [dict create arcs {} capacitance {} leakage {}]

    # LEAKAGE
    set total 0.0
    set count 0
    dict for {key value} $table {
        if {[string match leakage/* $key]} {
            set watts [expr {$value * $vdd}]
            dict set result leakage [string range $key 8 end] [expr {$watts / 1e-9}]
            set total [expr {$total + $watts / 1e-9}]
            incr count
        }
    }
    if {$count == 0} {
        error "nivora::char: the table holds no leakage state"
    }
    dict set result cell_leakage [expr {$total / $count}]

    foreach arc [arcs $recipe] {
        set output [dict get $arc output]
        set input [dict get $arc input]
        set same [expr {[dict get $arc sense] eq "positive_unate"}]
        set tables [dict create]
        set side_index 0
        foreach side [dict get $arc sides] {
            foreach edge {rise fall} {
                set out_edge [expr {($edge eq "rise") == $same ? "rise" : "fall"}]
                set after [dict merge $side [dict create $input [expr {$edge eq "rise"}]]]
                set expected [expr {[evaluate [dict get $recipe function $output] $after] ? $vdd : 0.0}]
                set leak_key [join [lmap name [inputs $recipe] {format %s=%s $name [dict get $after $name]}] ,]
                set leakage [expr {[dict get $table leakage/$leak_key] * $vdd}]
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    for {set j 0} {$j < [llength $loads]} {incr j} {
                        set point $output/$input/$side_index/$i/$j
                        set settled [dict get $table settled_in$edge/$point]
                        if {abs($settled - $expected) > 0.02 * $vdd} {
                            error "nivora::char: $output did not settle after $input ${edge}s at slew [lindex $slews $i] ns, load [lindex $loads $j] pF ($settled V against $expected V)"
                        }
                        set load [expr {[lindex $loads $j] * 1e-12}]
                        set window [expr {[window [lindex $slews $i] [lindex $loads $j]] * 1e-9}]
                        set energy [expr {-$vdd * [dict get $table supply_in$edge/$point] - $leakage * $window}]
                        if {$out_edge eq "rise"} {
                            set energy [expr {$energy - $load * $vdd * $vdd}]
                        }
                        set figures [dict create \
                            cell_$out_edge [expr {[dict get $table delay_in$edge/$point] / 1e-9}] \
                            ${out_edge}_transition [expr {[dict get $table slew_in$edge/$point] / 1e-9}] \
                            ${out_edge}_power [expr {$energy / 1e-12}]]
                        dict for {name value} $figures {
                            if {![dict exists $tables $name $i $j] || $value > [dict get $tables $name $i $j]} {
                                dict set tables $name $i $j $value
                            }
                        }
                    }
                }
            }
            incr side_index
        }
        dict lappend result arcs [dict merge $arc [dict create tables $tables]]

        # PIN CAPACITANCE
        if {![dict exists $result capacitance $input]} {
            set point $output/$input/0/[dict get $nominal slew]/[dict get $nominal load]
            set rise [expr {-[dict get $table pin_inrise/$point] / $vdd / 1e-12}]
            set fall [expr {[dict get $table pin_infall/$point] / $vdd / 1e-12}]
            dict set result capacitance $input [dict create rise $rise fall $fall]
        }
    }
    return $result
}
