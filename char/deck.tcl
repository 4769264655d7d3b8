# LOGIC
proc nivora::char::inputs {recipe} {
    set inputs {}
    dict for {port spec} [dict get $recipe ports] {
        if {[lindex $spec 0] eq "input" && [lindex $spec 1] eq "signal"} {
            lappend inputs $port
        }
    }
    return $inputs
}

proc nivora::char::outputs {recipe} {
    return [dict keys [dict get $recipe function]]
}

# A recipe function uses ! * + and parentheses on port names
proc nivora::char::evaluate {function values} {
    set text $function
    if {![regexp {^[A-Za-z0-9_!*+() ]+$} $text]} {
        error "nivora::char: function \"$function\" holds a character other than names, ! * + and parentheses"
    }
    set names [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $text]]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "nivora::char: function \"$function\" reads \"$name\", which has no value"
        }
    }
    set expression [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $text {[dict get $values &]}]
    set expression [string map {* && + ||} $expression]
    return [expr "($expression) ? 1 : 0"]
}

proc nivora::char::vectors {inputs} {
    set vectors [list {}]
    foreach input $inputs {
        set grown {}
        foreach vector $vectors {
            lappend grown [dict merge $vector [dict create $input 0]] [dict merge $vector [dict create $input 1]]
        }
        set vectors $grown
    }
    return $vectors
}

# Every input that moves an output gives one arc, with each side state in
# which it does. The sense is negative_unate when every such state inverts.
proc nivora::char::arcs {recipe} {
    set inputs [inputs $recipe]
    set arcs {}
    dict for {output function} [dict get $recipe function] {
        foreach input $inputs {
            set others [lsearch -all -inline -exact -not $inputs $input]
            set sides {}
            set senses {}
            foreach side [vectors $others] {
                set low [evaluate $function [dict merge $side [dict create $input 0]]]
                set high [evaluate $function [dict merge $side [dict create $input 1]]]
                if {$low != $high} {
                    lappend sides $side
                    lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
                }
            }
            if {$sides eq {}} {
                continue
            }
            set senses [lsort -unique $senses]
            if {[llength $senses] > 1} {
                error "nivora::char: $output is not unate in $input"
            }
            lappend arcs [dict create output $output input $input sense [lindex $senses 0] sides $sides]
        }
    }
    return $arcs
}

# TIMING WINDOW
# A straight ramp whose 20-80% time is the slew, then time for the slowest
# output to settle at the corner. The settling allowance is generous because
# a cut-off window would read as a wrong delay rather than as a failure.
proc nivora::char::ramp {slew} {
    variable thresholds
    return [expr {$slew / ([dict get $thresholds slew_upper] - [dict get $thresholds slew_lower])}]
}

proc nivora::char::window {slew load} {
    return [expr {[ramp $slew] + 0.5 + 60.0 * $load}]
}

# DECK
proc nivora::char::format_number {value} {
    return [format %.6g $value]
}

proc nivora::char::netlist_ports {netlist cell} {
    set text [read_file $netlist]
    if {![regexp -line -nocase -- "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "nivora::char: $netlist holds no subcircuit $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# ngspice vector names can't hold the key's slashes, so each measurement
# gets a plain name and the key goes into the table beside its value.
proc nivora::char::measure_lines {key kind args} {
    variable measure_count
    variable planned
    variable measured
    set name m[incr measure_count]
    lappend planned $key
    dict set measured $key $name
    return [list "meas tran $name $kind [join $args { }]" "echo \"$key \$&$name\" >> table.txt"]
}

proc nivora::char::level_lines {input level} {
    return [list "alter @v$input\[pulse\] = \[ $level $level 0 1p 1p 1n 2n \]"]
}

# The netlist's ports, which must be the recipe's in its order
proc nivora::char::recipe_ports {netlist full recipe} {
    set ports [netlist_ports $netlist $full]
    set expected [dict keys [dict get $recipe ports]]
    if {$ports ne $expected} {
        error "nivora::char: $netlist gives $full the ports \"$ports\", not \"$expected\""
    }
    return $ports
}

# One transient a grid point and side state: the input rises, the output
# settles, the input falls and the output settles again.
proc nivora::char::deck {cell recipe corner_name netlist} {
    variable slews
    variable loads
    variable thresholds
    set corner [corner $corner_name]
    set vdd [dict get $corner vdd]
    set full nivora__$cell
    set ports [recipe_ports $netlist $full $recipe]

    set lines [list "* $full at [corner_label $corner_name]: written by char/char.tcl"]
    lappend lines {*}[model_lines $corner_name]
    lappend lines ".temp [dict get $corner temp]" ".param vdd=$vdd" ".include $netlist"

    # FIXTURE
    set nodes {}
    foreach port $ports {
        set use [lindex [dict get $recipe ports $port] 1]
        switch -- $use {
            power { lappend nodes vpwr }
            ground { lappend nodes vgnd }
            default { lappend nodes [string tolower $port] }
        }
    }
    lappend lines "Xdut [join $nodes { }] $full" "Vvpwr vpwr 0 $vdd" "Vvgnd vgnd 0 0"
    foreach input [inputs $recipe] {
        lappend lines "V[string tolower $input] [string tolower $input] 0 pulse(0 0 0 1p 1p 1n 2n)"
    }
    foreach output [outputs $recipe] {
        lappend lines "C[string tolower $output] [string tolower $output] 0 [lindex $loads 0]p"
    }

    # MEASUREMENTS
    variable measure_count 0
    variable planned {}
    variable measured {}
    set middle [format_number [expr {$vdd * [dict get $thresholds input]}]]
    set out_middle [format_number [expr {$vdd * [dict get $thresholds output]}]]
    set lower [format_number [expr {$vdd * [dict get $thresholds slew_lower]}]]
    set upper [format_number [expr {$vdd * [dict get $thresholds slew_upper]}]]
    lappend lines ".control" "set noaskquit" "option reltol=1e-4" "shell rm -f table.txt"
    set start 0.05
    set transients 0
    foreach arc [arcs $recipe] {
        set input [string tolower [dict get $arc input]]
        set output [string tolower [dict get $arc output]]
        set same [expr {[dict get $arc sense] eq "positive_unate"}]
        set arc_key [dict get $arc output]/[dict get $arc input]
        set side_index 0
        foreach side [dict get $arc sides] {
            foreach other [dict keys $side] {
                lappend lines {*}[level_lines [string tolower $other] [expr {[dict get $side $other] ? $vdd : 0}]]
            }
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set slew [lindex $slews $i]
                set ramp [ramp $slew]
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    set load [lindex $loads $j]
                    set window [window $slew $load]
                    set fall_at [expr {$start + $window}]
                    set stop [expr {$start + 2.0 * $window}]
                    set step [expr {min($ramp, 0.05 + 5.0 * $load) / 50.0}]
                    set hold [expr {$window - $ramp}]
                    lappend lines "alter @v${input}\[pulse\] = \[ 0 $vdd [format_number $start]n [format_number $ramp]n [format_number $ramp]n [format_number $hold]n [format_number [expr {4.0 * $window}]]n \]"
                    lappend lines "alter c$output [format_number $load]p"
                    lappend lines "tran [format_number $step]n [format_number $stop]n 0 [format_number $step]n"
                    incr transients
                    set point $arc_key/$side_index/$i/$j
                    foreach edge {rise fall} {
                        set out_edge [expr {($edge eq "rise") == $same ? "rise" : "fall"}]
                        set from [expr {$edge eq "rise" ? $start : $fall_at}]
                        set to [expr {$from + $window}]
                        set settle [expr {$to - 0.001}]
                        lappend lines {*}[measure_lines delay_in$edge/$point trig v($input) val=$middle $edge=1 \
                            targ v($output) val=$out_middle $out_edge=1]
                        if {$out_edge eq "rise"} {
                            lappend lines {*}[measure_lines slew_in$edge/$point trig v($output) val=$lower rise=1 \
                                targ v($output) val=$upper rise=1]
                        } else {
                            lappend lines {*}[measure_lines slew_in$edge/$point trig v($output) val=$upper fall=1 \
                                targ v($output) val=$lower fall=1]
                        }
                        lappend lines {*}[measure_lines supply_in$edge/$point integ i(vvpwr) \
                            from=[format_number $from]n to=[format_number $to]n]
                        lappend lines {*}[measure_lines pin_in$edge/$point integ i(v$input) \
                            from=[format_number $from]n to=[format_number $to]n]
                        lappend lines {*}[measure_lines settled_in$edge/$point find v($output) \
                            at=[format_number $settle]n]
                    }
                }
            }
            foreach other [dict keys $side] {
                lappend lines {*}[level_lines [string tolower $other] 0]
            }
            incr side_index
        }
        lappend lines {*}[level_lines $input 0]
    }

    # LEAKAGE
    # ngspice's default gmin of 1e-12 S across each junction would be read as
    # several pW of leakage, more than the devices' own, so it is lowered here.
    lappend lines "option gmin=1e-15"
    foreach vector [vectors [inputs $recipe]] {
        set name {}
        dict for {input value} $vector {
            lappend lines {*}[level_lines [string tolower $input] [expr {$value ? $vdd : 0}]]
            lappend name $input=$value
        }
        lappend lines "op" "let leakage = -i(vvpwr)" "echo \"leakage/[join $name ,] \$&leakage\" >> table.txt"
        lappend planned leakage/[join $name ,]
    }
    lappend lines "echo \"transients $transients\" >> table.txt" "quit" ".endc" ".end"
    lappend planned transients
    return [dict create text "[join $lines \n]\n" keys $planned transients $transients]
}
