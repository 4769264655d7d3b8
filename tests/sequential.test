source [file join [file dirname [info script]] helpers.tcl]
source [file join $root char char.tcl]

set flop_cases [file join [file dirname [info script]] cases]
set flop_recipe [nivora::char::recipe dfxtp_1]

# DECK AND TABLE
proc flop_deck {corner_name} {
    set netlist [file join [scratch_dir] nivora__dfxtp_1.spice]
    nivora::char::write_file $netlist ".subckt nivora__dfxtp_1 CLK D Q VPWR VGND VPB VNB\n.ends\n"
    return [nivora::char::sequential_deck dfxtp_1 $::flop_recipe $corner_name $netlist]
}

# A search whose least pass is exactly the boundary (s), with the fail one
# grid step below it
proc flop_bisection {name boundary} {
    return [dict create $name/trials 2 $name/offset/1 $boundary $name/verdict/1 1 $name/delay/1 3e-10 \
        $name/offset/2 [expr {$boundary - 2e-12}] $name/verdict/2 0 $name/delay/2 -1]
}

# Every planned key at a plain figure, Q on the rail each check expects.
# Each search's boundary is twice its place in the plan in ps, so no two
# are equal. Changes must name planned keys.
proc flop_table {deck corner_name {changes {}}} {
    set vdd [dict get [nivora::char::corner $corner_name] vdd]
    set table [dict create]
    set place 0
    foreach name [dict get $deck searches] {
        set table [dict merge $table [flop_bisection $name [expr {[incr place] * 2e-12}]]]
    }
    foreach key [dict get $deck keys] {
        if {[dict exists $table $key]} {
            continue
        }
        set parts [split $key /]
        switch -glob -- [lindex $parts 0] {
            delay_* { set value 3e-10 }
            slew_* { set value 4e-11 }
            start_rise - settled_fall - data_held_* { set value 0.0 }
            start_fall - settled_rise { set value $vdd }
            clock_held_* { set value [expr {[lindex $parts 1] ? $vdd : 0.0}] }
            held_leakage { set value [expr {[string match *Q=1 [lindex $parts 1]] ? $vdd : 0.0}] }
            supply_* - clock_supply_* - data_supply_* { set value -2e-14 }
            clock_pin_rise - data_pin_rise { set value -3.6e-15 }
            clock_pin_fall - data_pin_fall { set value 3.6e-15 }
            leakage { set value -1e-11 }
            transients { set value [expr {[dict get $deck transients] + 2 * [llength [dict get $deck searches]]}] }
            retries { set value 0 }
            default { error "flop_table: no figure for $key" }
        }
        dict set table $key $value
    }
    dict for {key value} $changes {
        if {![dict exists $table $key]} {
            error "flop_table: the deck plans no $key"
        }
        dict set table $key $value
    }
    return $table
}

proc flop_table_file {table} {
    set lines {}
    dict for {key value} $table {
        lappend lines "$key $value"
    }
    set path [file join [scratch_dir] table.txt]
    nivora::char::write_file $path "[join $lines \n]\n"
    return $path
}

proc flop_reduce {deck table} {
    return [nivora::char::reduce_sequential $::flop_recipe tt $table [dict get $deck searches]]
}

set flop_tt [flop_deck tt]

# SEARCH PLAN
test sequential-1 {a first point has a window, an edge point one neighbour and an inner point three} -body {
    set plan [nivora::char::bisection_plan]
    lmap name {setup_rise/0/0 setup_rise/0/2 hold_fall/2/0 hold_fall/2/1 pulse_low_rise/0 pulse_low_rise/2} {
        set entry [lsearch -inline -index 1 $plan $name]
        list [dict get $entry neighbours] [expr {[dict exists $entry margin] ? [rounded [dict get $entry margin] 4] : "-"}]
    }
} -result {{{} -} {setup_rise/0/1 0.13} {hold_fall/1/0 0.13} {{hold_fall/1/1 hold_fall/2/0 hold_fall/1/0} 0.2} {{} -} {pulse_low_rise/1 0.13}}

test sequential-2 {a first point's window holds the fast corner of every table} -body {
    lmap entry [nivora::char::bisection_plan] {
        expr {[dict get $entry neighbours] eq {} ? [list [dict get $entry name] [rounded [dict get $entry low] 4] [rounded [dict get $entry high] 4]] : [continue]}
    }
} -result {{setup_rise/0/0 -0.6167 0.8167} {setup_fall/0/0 -0.6167 0.8167} {hold_rise/0/0 -0.6167 0.8167} {hold_fall/0/0 -0.6167 0.8167} {pulse_high_rise/0 0.005 1.017} {pulse_high_fall/0 0.005 1.017} {pulse_low_rise/0 0.005 1.017} {pulse_low_fall/0 0.005 1.017}}

test sequential-6 {each point starts from neighbours measured before it} -body {
    set done {}
    set late {}
    foreach entry [nivora::char::bisection_plan] {
        foreach neighbour [dict get $entry neighbours] {
            if {$neighbour ni $done} {
                lappend late [dict get $entry name]
            }
        }
        lappend done [dict get $entry name]
    }
    list [llength $done] $late
} -result {360 {}}

# SEEDS
proc flop_seed_file {text} {
    set path [file join [scratch_dir] seeds.txt]
    nivora::char::write_file $path $text
    return $path
}

test sequential-3 {a missing seed file gives no seeds, and a file gives one a search} -body {
    list [nivora::char::read_seeds [file join [scratch_dir] none.txt]] [nivora::char::read_seeds ""] \
        [nivora::char::read_seeds [flop_seed_file "setup_rise/0/0 -0.016000\nhold_fall/2/2 -0.292000\n"]]
} -result {{} {} {setup_rise/0/0 -0.016000 hold_fall/2/2 -0.292000}}

test sequential-4 {a garbled or repeated seed line fails} -body {
    list [catch {nivora::char::read_seeds [flop_seed_file "setup_rise/0/0 -0.0l6\n"]} message] $message \
        [catch {nivora::char::read_seeds [flop_seed_file "setup_rise/0/0 0.1\nsetup_rise/0/0 0.2\n"]} message] $message
} -match glob -result {1 {nivora::char: */seeds.txt line 1 is not "key value": setup_rise/0/0 -0.0l6} 1 {nivora::char: */seeds.txt line 2 repeats setup_rise/0/0}}

test sequential-5 {a seed goes to its own search, and a seed for no search of the deck fails} -body {
    set plan [nivora::char::seeded_plan [nivora::char::bisection_plan] {hold_rise/1/2 0.5}]
    list [lmap entry $plan {expr {[dict exists $entry seed] ? [list [dict get $entry name] [dict get $entry seed]] : [continue]}}] \
        [catch {nivora::char::seeded_plan [nivora::char::bisection_plan] {hold_rise/1/9 0.5}} message] $message
} -result {{{hold_rise/1/2 0.5}} 1 {nivora::char: a seed for hold_rise/1/9, which is no search of the deck}}

# The vector that largest_lines leaves, as ngspice computes it
proc flop_largest {expressions} {
    set folder [scratch_dir]
    set lines [list "* largest_lines" ".control" {*}[nivora::char::largest_lines t_edge $expressions] \
        "echo \"t_edge \$&t_edge\" > result.txt" "quit" ".endc" ".end"]
    nivora::char::write_file [file join $folder deck.sp] "[join $lines \n]\n"
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b deck.sp > run.log 2>@1
    } finally {
        cd $here
    }
    return [dict get [nivora::char::read_table [file join $folder result.txt] t_edge] t_edge]
}

test sequential-6a {ngspice keeps the latest of the earliest clock edges, in any order} -body {
    lmap order {{3e-10 5e-10 4e-10} {5e-10 4e-10 3e-10} {4e-10 3e-10 5e-10}} {rounded [flop_largest $order]}
} -result {5e-10 5e-10 5e-10}

test sequential-6b {Q rises for setup_rise, hold_fall and the pulse widths that capture a rise} -body {
    lmap entry [nivora::char::bisection_plan] {
        expr {[dict get $entry clock] == 0 && [dict get $entry data] in {0 {}}
            ? "[dict get $entry name]=[nivora::char::output_rises $entry]" : [continue]}
    }
} -result {setup_rise/0/0=1 setup_fall/0/0=0 hold_rise/0/0=0 hold_fall/0/0=1 pulse_high_rise/0=1 pulse_high_fall/0=0 pulse_low_rise/0=1 pulse_low_fall/0=0}

test sequential-6c {the leakage run measures each of the eight states once} -body {
    set pins [nivora::char::flop_pins $flop_recipe]
    set keys [lsearch -all -inline [lmap line [nivora::char::leakage_lines {vdd 1.8 clock clk data d output q stages 1} $pins 2e6] {
        expr {[regexp {^echo "leakage/(\S+) } $line -> key] ? $key : [continue]}
    }] *]
    list [llength $keys] [llength [lsort -unique $keys]]
} -result {8 8}

# SEARCH IN NGSPICE
# The deck's search run by ngspice on a made-up trial: it passes from the
# boundary (ns) up, and with a slope its delay rises linearly below the
# boundary (ps a ps), over a limit of 300 ps, down to 50 ps below it.
proc flop_run_search {entry boundary {slope 0} {vectors {}}} {
    set folder [scratch_dir]
    set edge [nivora::char::seconds $boundary]
    set trial [list "let verdict = 0" "let delay = -1" "if x > $edge - 1e-16" "let verdict = 1" "end"]
    if {$slope > 0} {
        lappend trial "if x > $edge - 5e-11" "let delay = 3e-10 + $slope * ($edge - x)" "end"
    }
    set lines [list "* search" ".control" "let limit_rise_0 = 3e-10" {*}[lmap {name value} $vectors {string cat "let $name = " $value}] \
        {*}[nivora::char::bisection_lines $entry {} $trial limit_rise_0] "quit" ".endc" ".end"]
    nivora::char::write_file [file join $folder deck.sp] "[join $lines \n]\n"
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b deck.sp > run.log 2>@1
    } finally {
        cd $here
    }
    return [nivora::char::parse_table [file join $folder table.txt]]
}

proc flop_found {table name} {
    list [rounded [nivora::char::bisection_result $table $name]] [dict get $table $name/trials]
}

set flop_first {name s kind setup neighbours {} low -0.6 high 0.8}

test sequential-2a {a search from a wide window ends on the grid point above the boundary} -body {
    flop_found [flop_run_search $flop_first 0.1234] s
} -result {0.124 9}

test sequential-2b {a search from its own result tries that grid point and the one below} -body {
    flop_found [flop_run_search [dict replace $flop_first seed 0.124] 0.1234] s
} -result {0.124 2}

test sequential-2c {a seed one grid step past the boundary on either side falls back and finds it} -body {
    lmap seed {0.126 0.122} {flop_found [flop_run_search [dict replace $flop_first seed $seed] 0.1234] s}
} -result {{0.124 4} {0.124 3}}

test sequential-2c1 {a seed 0.13 ns or 0.3 ns off on either side finds the boundary well within the bound} -body {
    lmap seed {0.254 -0.006 0.424 -0.176} {flop_found [flop_run_search [dict replace $flop_first seed $seed] 0.1234] s}
} -result {{0.124 14} {0.124 13} {0.124 16} {0.124 15}}

test sequential-2d {a window wholly below or above the boundary widens until it holds it} -body {
    list [flop_found [flop_run_search [dict replace $flop_first low -0.6 high -0.2] 0.1234] s] \
        [flop_found [flop_run_search [dict replace $flop_first low 0.3 high 0.8] 0.1234] s]
} -result {{0.124 18} {0.124 17}}

test sequential-2e {delays that meet the limit bring the search in with fewer trials} -body {
    flop_found [flop_run_search $flop_first 0.1234 0.5] s
} -result {0.124 4}

# A plane window of 0.2 ns either side of 0.12 + 0.1 - 0.05 ns = 0.17 ns
proc flop_plane {first second} {
    set entry {name s/1/1 kind setup neighbours {s/0/1 s/1/0 s/0/0} margin 0.2}
    set table [flop_run_search $entry 0.1234 0 [list res_s_0_1 $first res_s_1_0 $second res_s_0_0 5e-11]]
    list [rounded [expr {[dict get $table s/1/1/offset/1] / 1e-9}]] [rounded [nivora::char::bisection_result $table s/1/1]]
}

test sequential-2e1 {a point with three neighbours starts at the plane through them, in either order} -body {
    list [flop_plane 1.2e-10 1e-10] [flop_plane 1e-10 1.2e-10]
} -result {{0.17 0.124} {0.17 0.124}}

test sequential-2f {a trial that never passes ends the search at its bound} -body {
    set table [flop_run_search $flop_first 50.0]
    list [dict get $table s/trials] [dict exists $table s/unfinished]
} -result {30 1}

test sequential-2g {a pulse that passes at the least width stops the search} -body {
    set table [flop_run_search {name p kind pulse neighbours {} low 0.005 high 1.0} -1.0]
    list [dict exists $table p/floor] [rounded [expr {[dict get $table p/offset/[dict get $table p/trials]] / 1e-9}]]
} -result {1 0.006}

# SEARCH RESULT
# A search table from offsets (s) and verdicts
proc flop_search {name args} {
    set table [dict create $name/trials [expr {[llength $args] / 2}]]
    set count 0
    foreach {offset verdict} $args {
        incr count
        dict set table $name/offset/$count $offset
        dict set table $name/verdict/$count $verdict
        dict set table $name/delay/$count -1
    }
    return $table
}

test sequential-7 {the least passing offset is kept, with the least pass first or last} -body {
    set early [flop_search s 9e-11 1 2e-10 1 8.8e-11 0]
    set late [flop_search s 2e-10 1 8.8e-11 0 9e-11 1]
    list [rounded [nivora::char::bisection_result $early s]] [rounded [nivora::char::bisection_result $late s]]
} -result {0.09 0.09}

test sequential-7a {the greatest fail bounds the pass, with the greatest fail first or last} -body {
    set early [flop_search s 9e-11 1 8.8e-11 0 5e-11 0]
    set late [flop_search s 9e-11 1 5e-11 0 8.8e-11 0]
    list [rounded [nivora::char::bisection_result $early s]] [rounded [nivora::char::bisection_result $late s]]
} -result {0.09 0.09}

test sequential-8 {a fail above a pass fails} -body {
    list [catch {nivora::char::bisection_result [flop_search s 1e-10 1 1.5e-10 0 9.8e-11 0] s} message] $message
} -result {1 {nivora::char: s fails at 0.15 ns above a pass at 0.1 ns}}

test sequential-9 {a search with no fail, or no pass, fails} -body {
    list [catch {nivora::char::bisection_result [flop_search s 1e-10 1 3e-10 1] s} message] $message \
        [catch {nivora::char::bisection_result [flop_search s 1e-10 0] s} message] $message
} -result {1 {nivora::char: s has no fail among its trials} 1 {nivora::char: s has no pass among its trials}}

test sequential-10 {a pass 2 ps above its fail is taken, and one 2.1 ps above fails} -body {
    list [rounded [nivora::char::bisection_result [flop_search s 1e-10 1 9.8e-11 0] s]] \
        [catch {nivora::char::bisection_result [flop_search s 1e-10 1 9.79e-11 0] s} message] $message
} -result {0.1 1 {nivora::char: s ends between 0.0979 ns and 0.1 ns, wider than the resolution of 2.0 ps}}

test sequential-11 {a verdict other than 0 or 1 fails} -body {
    list [catch {nivora::char::bisection_result [flop_search s 1e-10 0.5] s} message] $message
} -result {1 {nivora::char: s/verdict/1 is 0.5, neither 0 nor 1}}

test sequential-12 {a search lacking a trial, or its count, fails} -body {
    set table [dict remove [flop_search s 1e-10 1 9.8e-11 0] s/offset/2]
    list [catch {nivora::char::bisection_result $table s} message] $message \
        [catch {nivora::char::bisection_result [dict remove [flop_search s 1e-10 1] s/trials] s} message] $message
} -result {1 {nivora::char: the table lacks s/offset/2} 1 {nivora::char: the table lacks s/trials}}

# TABLE FILE
test sequential-13 {a whole table reads back as written} -body {
    set table [flop_table $flop_tt tt]
    expr {[nivora::char::read_sequential_table [flop_table_file $table] $flop_tt] eq $table}
} -result 1

test sequential-14 {a missing table file fails} -body {
    list [catch {nivora::char::read_sequential_table [file join [scratch_dir] table.txt] $flop_tt} message] $message
} -match glob -result {1 {nivora::char: no table file */table.txt}}

test sequential-15 {a missing CLK to Q delay fails} -body {
    set table [dict remove [flop_table $flop_tt tt] delay_rise/3/4]
    list [catch {nivora::char::read_sequential_table [flop_table_file $table] $flop_tt} message] $message
} -match glob -result {1 {nivora::char: */table.txt lacks 1 measurement(s), the first delay_rise/3/4}}

test sequential-16 {a CLK to Q delay left empty by a failed measurement fails} -body {
    set table [flop_table $flop_tt tt {delay_fall/0/0 {}}]
    list [catch {nivora::char::read_sequential_table [flop_table_file $table] $flop_tt} message] $message
} -match glob -result {1 {nivora::char: */table.txt line * is not "key value": delay_fall/0/0 }}

test sequential-17 {a garbled offset fails} -body {
    set table [flop_table $flop_tt tt {setup_rise/1/1/offset/2 1.0e-1x}]
    catch {nivora::char::read_sequential_table [flop_table_file $table] $flop_tt}
} -result 1

test sequential-18 {a search one trial short fails, naming the first missing key} -body {
    set table [dict remove [flop_table $flop_tt tt] hold_fall/2/1/delay/2]
    list [catch {nivora::char::read_sequential_table [flop_table_file $table] $flop_tt} message] $message
} -match glob -result {1 {nivora::char: */table.txt lacks 1 measurement(s), the first hold_fall/2/1/delay/2}}

test sequential-19 {a search one trial long fails} -body {
    set table [dict merge [flop_table $flop_tt tt] [dict create pulse_low_fall/2/offset/3 1e-10 pulse_low_fall/2/verdict/3 1 pulse_low_fall/2/delay/3 -1]]
    list [catch {nivora::char::read_sequential_table [flop_table_file $table] $flop_tt} message] $message
} -match glob -result {1 {nivora::char: */table.txt holds pulse_low_fall/2/offset/3, which the deck did not plan}}

test sequential-19a {a count of trials of 0, past the bound or garbled fails} -body {
    lmap count {0 31 2.5} {
        catch {nivora::char::read_sequential_table [flop_table_file [flop_table $flop_tt tt [list setup_fall/1/0/trials $count]]] $flop_tt} message
        string range $message [string first gives $message] end
    }
} -result {{gives setup_fall/1/0 0 trials, outside 1 to 30} {gives setup_fall/1/0 31 trials, outside 1 to 30} {gives setup_fall/1/0 2.5 trials, outside 1 to 30}}

test sequential-19b {a search that met its bound, or whose pulse passed at the least width, fails} -body {
    set table [flop_table $flop_tt tt]
    lmap flag {setup_rise/2/2/unfinished pulse_high_fall/1/floor} {
        catch {nivora::char::read_sequential_table [flop_table_file [dict merge $table [list $flag 1]]] $flop_tt} message
        string range $message [string first "the search" $message] end
    }
} -result {{the search setup_rise/2/2 met the bound of 30 trials} {the search pulse_high_fall/1 passed at the least pulse width of 6 ps}}

test sequential-19c {the transients of a job are the fixed ones and every trial} -body {
    set table [dict replace [flop_table $flop_tt tt] setup_fall/1/0/trials 3]
    expr {[nivora::char::planned_transients $flop_tt $table] - [dict get $flop_tt transients]}
} -result 721

# SETUP AGAINST HOLD
proc flop_constraints {setup hold} {
    set changes [dict merge [flop_bisection setup_rise/0/0 $setup] [flop_bisection hold_rise/0/0 $hold]]
    set reduced [flop_reduce $::flop_tt [flop_table $::flop_tt tt $changes]]
    return [list [rounded [dict get $reduced searched constraints setup_rising rise_constraint 0 0]] \
        [rounded [dict get $reduced searched constraints hold_rising rise_constraint 0 0]]]
}

test sequential-20 {setup and hold land in their own tables} -body {
    flop_constraints 9.1e-11 -2.9e-11
} -result {0.091 -0.029}

test sequential-21 {setup and hold land in their own tables with the values exchanged} -body {
    flop_constraints -2.9e-11 9.1e-11
} -result {-0.029 0.091}

test sequential-22 {D rising and D falling land in rise_constraint and fall_constraint} -body {
    set table [flop_table $flop_tt tt]
    set reduced [flop_reduce $flop_tt $table]
    set names {}
    foreach {bisection type edge} {setup_rise setup_rising rise_constraint setup_fall setup_rising fall_constraint
            hold_rise hold_rising rise_constraint hold_fall hold_rising fall_constraint} {
        lappend names [expr {abs([dict get $reduced searched constraints $type $edge 1 2]
            - [nivora::char::bisection_result $table $bisection/1/2]) < 1e-12}]
    }
    foreach {edge high} {rise_constraint pulse_high fall_constraint pulse_low} {
        set widths [lmap capture {rise fall} {
            nivora::char::bisection_result $table ${high}_$capture/2
        }]
        lappend names [expr {[dict get $reduced searched pulse $edge 2] == [tcl::mathfunc::max {*}$widths]}]
    }
    set names
} -result {1 1 1 1 1 1}

# A pulse width is the greater of its two captures, whichever is greater
proc flop_pulse {rise fall} {
    set changes {}
    foreach capture {rise fall} value [list $rise $fall] {
        set name pulse_high_$capture/1
        set changes [dict merge $changes [flop_bisection $name $value]]
    }
    set reduced [flop_reduce $::flop_tt [flop_table $::flop_tt tt $changes]]
    return [rounded [dict get $reduced searched pulse rise_constraint 1]]
}

test sequential-22a {the high pulse width takes the longer capture when Q rises slower} -body {
    flop_pulse 1.9e-10 1.7e-10
} -result 0.19

test sequential-22b {the high pulse width takes the longer capture when Q falls slower} -body {
    flop_pulse 1.7e-10 1.9e-10
} -result 0.19

# INTERPOLATION GUARD
# A line of searches as a dict, point k at value k
proc guard_values {values} {
    set result [dict create]
    set k 0
    foreach value $values {
        dict set result $k $value
        incr k
    }
    return $result
}

# A grid of searches from rows of values
proc guard_rows {rows} {
    set result [dict create]
    set i 0
    foreach row $rows {
        dict set result $i [guard_values $row]
        incr i
    }
    return $result
}

test sequential-guard-1 {a line that bends above its chord raises both ends by the midpoint's shortfall} -body {
    lassign [nivora::char::guard_line [guard_values {0.0 0.03 0.04}]] published raise
    list [lmap {k v} $published {rounded $v}] [lmap {k v} $raise {rounded $v}]
} -result {{0.01 0.05} {0.01 0.01}}

test sequential-guard-2 {a line that bends below its chord is kept as searched} -body {
    lassign [nivora::char::guard_line [guard_values {0.0 0.01 0.04}]] published raise
    list [lmap {k v} $published {rounded $v}] [lmap {k v} $raise {rounded $v}]
} -result {{0 0.04} {0 0}}

test sequential-guard-3 {a point between two intervals takes the greater shortfall, in either order} -body {
    lmap values {{0.0 0.02 0.0 0.005 0.0} {0.0 0.005 0.0 0.02 0.0}} {
        lmap {k v} [lindex [nivora::char::guard_line [guard_values $values]] 1] {rounded $v}
    }
} -result {{0.02 0.02 0.005} {0.005 0.02 0.02}}

test sequential-guard-4 {a square whose centre lies above the mean of its corners raises all four corners} -body {
    lassign [nivora::char::guard_grid [guard_rows {{0 0 0} {0 0.04 0} {0 0 0}}]] published raise
    list [lmap {i row} $published {lmap {j v} $row {rounded $v}}] 
} -result {{{0.04 0.04} {0.04 0.04}}}

test sequential-guard-5 {an edge midpoint above its two corners raises the whole square} -body {
    lassign [nivora::char::guard_grid [guard_rows {{0 0.01 0} {0 0 0} {0 0 0}}]] published raise
    lmap {i row} $raise {lmap {j v} $row {rounded $v}}
} -result {{0.01 0.01} {0.01 0.01}}

test sequential-guard-6 {a corner shared by two squares takes the greater shortfall, in either order} -body {
    lmap centres {{0.03 0.01} {0.01 0.03}} {
        lassign $centres left right
        set rows [list {0 0 0 0 0} [list 0 $left 0 $right 0] {0 0 0 0 0} {0 0 0 0 0} {0 0 0 0 0}]
        lmap {i row} [lindex [nivora::char::guard_grid [guard_rows $rows]] 1] {lmap {j v} $row {rounded $v}}
    }
} -result {{{0.03 0.03 0.01} {0.03 0.03 0.01} {0 0 0}} {{0.01 0.03 0.03} {0.01 0.03 0.03} {0 0 0}}}

test sequential-guard-7 {after the guard every searched midpoint lies at or below the bilinear value there} -body {
    set rows {}
    for {set i 0} {$i < 5} {incr i} {
        set row {}
        for {set j 0} {$j < 5} {incr j} {
            lappend row [expr {0.05 * sqrt($i + 1.0) - 0.02 * $j * $j / 16.0 + 0.003 * (($i * 7 + $j * 3) % 5)}]
        }
        lappend rows $row
    }
    set values [guard_rows $rows]
    set published [lindex [nivora::char::guard_grid $values] 0]
    set short {}
    for {set a 0} {$a < 5} {incr a} {
        for {set b 0} {$b < 5} {incr b} {
            set i [expr {$a / 2}]
            set j [expr {$b / 2}]
            set u [expr {($a % 2) / 2.0}]
            set v [expr {($b % 2) / 2.0}]
            set i1 [expr {min($i + 1, 2)}]
            set j1 [expr {min($j + 1, 2)}]
            set value [expr {(1 - $u) * (1 - $v) * [dict get $published $i $j] + $u * (1 - $v) * [dict get $published $i1 $j]
                + (1 - $u) * $v * [dict get $published $i $j1] + $u * $v * [dict get $published $i1 $j1]}]
            if {$value < [dict get $values $a $b] - 1e-12} {
                lappend short $a/$b
            }
        }
    }
    set short
} -result {}

test sequential-guard-8 {searches that are not an index with its midpoints fail} -body {
    list [catch {nivora::char::guard_line [guard_values {0 0.1 0.2 0.3}]} line] $line \
        [catch {nivora::char::guard_grid [guard_rows {{0 0 0} {0 0 0}}]} grid] $grid
} -result {1 {nivora::char: a pulse table of 4 searches is not an index with its midpoints} 1 {nivora::char: a constraint table of 2 rows is not an index with its midpoints on both axes}}

# flop_table puts hold_fall/i/j at (244 + 9i + j) x 2 ps, a plane, so only
# the centre of the first square, moved to 0.9 ns, lies above the mean of
# its corners (0.508 ns)
test sequential-guard-9 {the searched results, the raised tables and the raises all come out of the reduction} -body {
    set table [flop_table $flop_tt tt [flop_bisection hold_fall/1/1 9e-10]]
    set reduced [flop_reduce $flop_tt $table]
    set searched [dict get $reduced searched constraints hold_rising fall_constraint]
    set raise [dict get $reduced raised hold_rising fall_constraint 0 0]
    list [dict size $searched] [dict size [dict get $reduced constraints hold_rising fall_constraint]] \
        [rounded [expr {[dict get $reduced constraints hold_rising fall_constraint 0 0] - [dict get $searched 0 0]}]] \
        [rounded $raise] [dict size [dict get $reduced pulse rise_constraint]] \
        [expr {abs([dict get $reduced raised hold_rising fall_constraint 4 4]) < 1e-12}]
} -result {9 5 0.392 0.392 5 1}

# REDUCTION
test sequential-23 {Q rising and falling delays become ns in cell_rise and cell_fall} -body {
    set reduced [flop_reduce $flop_tt [flop_table $flop_tt tt {delay_rise/3/4 2.5e-10 delay_fall/3/4 2.7e-10}]]
    set tables [dict get [lindex [dict get $reduced arcs] 0] tables]
    list [rounded [dict get $tables cell_rise 3 4]] [rounded [dict get $tables cell_fall 3 4]] \
        [rounded [dict get $tables cell_rise 4 3]] [dict get [lindex [dict get $reduced arcs] 0] type]
} -result {0.25 0.27 0.3 rising_edge}

# Slew 1.5 ns, load 0.0005 pF: window 3.03 ns; leakage 1e-11 A x 1.8 V = 18 pW.
# The clock pin rises at slew 1.5 ns on 2e-14 C x 1.8 V less 18 pW over the
# nominal window of 2.5 + 0.5 + 60 x 0.00356533 ns, so 3.599994215e-14 J.
# Q rise: 1.8 x 5e-14 - 18e-12 x 3.03e-9 - 5e-16 x 1.8^2 - 3.599994215e-14 J
test sequential-24 {Q's rise energy is less leakage, C V^2 and the clock pin's own rise energy} -body {
    set reduced [flop_reduce $flop_tt [flop_table $flop_tt tt {supply_rise/6/0 -5e-14}]]
    list [rounded [dict get $reduced pin_power CLK rise_power 6] 7] \
        [rounded [dict get [lindex [dict get $reduced arcs] 0] tables rise_power 6 0] 7]
} -result {0.03599993 0.05238}

# Q fall: 1.8 x 5e-14 - 18e-12 x 3.03e-9 - 3.599994215e-14 J
test sequential-25 {Q's fall energy has no C V^2 term} -body {
    set reduced [flop_reduce $flop_tt [flop_table $flop_tt tt {supply_fall/6/0 -5e-14}]]
    rounded [dict get [lindex [dict get $reduced arcs] 0] tables fall_power 6 0] 7
} -result 0.054

test sequential-26 {the clock pin's energy and capacitance are the mean of its two held states} -body {
    set reduced [flop_reduce $flop_tt [flop_table $flop_tt tt {
        clock_pin_rise/0/2 -3e-15 clock_pin_rise/1/2 -4.2e-15 clock_pin_fall/0/2 3.6e-15 clock_pin_fall/1/2 3.6e-15
    }]]
    list [rounded [dict get $reduced capacitance CLK rise]] [rounded [dict get $reduced capacitance CLK fall]] \
        [rounded [dict get $reduced capacitance D rise]]
} -result {0.002 0.002 0.002}

test sequential-27 {D's energy is marked as taken with CLK low} -body {
    dict get [flop_reduce $flop_tt [flop_table $flop_tt tt]] pin_power D when
} -result !CLK

test sequential-28 {eight leakage states become nW and the cell leakage is their mean} -body {
    set reduced [flop_reduce $flop_tt [flop_table $flop_tt tt {leakage/CLK=1,D=0,Q=0 -3e-11}]]
    list [dict size [dict get $reduced leakage]] [rounded [dict get $reduced leakage CLK=1,D=0,Q=0]] \
        [rounded [dict get $reduced cell_leakage]]
} -result {8 0.054 0.0225}

test sequential-29 {a leakage that is not positive fails} -body {
    set table [flop_table $flop_tt tt {leakage/CLK=0,D=1,Q=1 1e-12}]
    list [catch {flop_reduce $flop_tt $table} message] $message
} -result {1 {nivora::char: leakage CLK=0,D=1,Q=1 is -1.8e-12 W, not positive}}

test sequential-30 {a leakage state in which Q did not hold fails} -body {
    set table [flop_table $flop_tt tt {held_leakage/CLK=1,D=1,Q=1 0.0}]
    list [catch {flop_reduce $flop_tt $table} message] $message
} -match glob -result {1 {nivora::char: Q did not hold its state for leakage CLK=1,D=1,Q=1 (0.0 V against 1.8* V)}}

test sequential-31 {Q 0.037 V short of its rail after the clock edge fails, and 0.035 V is taken} -body {
    list [catch {flop_reduce $flop_tt [flop_table $flop_tt tt {settled_rise/2/2 1.763}]} message] $message \
        [catch {flop_reduce $flop_tt [flop_table $flop_tt tt {settled_rise/2/2 1.765}]}]
} -match glob -result {1 {nivora::char: Q did not settle after its rise at slew 0.0531329 ns, load 0.00356533 pF (1.763 V against 1.8* V)} 0}

test sequential-32 {Q away from its old level at the clock edge fails} -body {
    list [catch {flop_reduce $flop_tt [flop_table $flop_tt tt {start_fall/reference/5 0.9}]} message] $message
} -match glob -result {1 {nivora::char: Q was not settled before the clock edge for its fall at slew 0.5 ns, load 0.00356533 pF (0.9 V against 1.8* V)}}

test sequential-33 {Q moving while CLK toggles with Q held fails} -body {
    list [catch {flop_reduce $flop_tt [flop_table $flop_tt tt {clock_held_fall/1/4 0.2}]} message] $message
} -match glob -result {1 {nivora::char: Q moved while CLK falls with D=1 at slew 0.282311 ns (0.2 V against 1.8* V)}}

# DECK
test sequential-34 {the deck's title line names the cell, the corner and char/char.tcl} -body {
    lindex [split [dict get $flop_tt text] \n] 0
} -result {* nivora__dfxtp_1 at tt_025C_1v80: written by char/char.tcl}

test sequential-35 {the fixed transients add the grid, references, pins and leakage} -body {
    list [llength [dict get $flop_tt searches]] [dict get $flop_tt transients]
} -result {360 73}

test sequential-36 {a netlist whose ports are in another order is refused} -body {
    set netlist [file join [scratch_dir] nivora__dfxtp_1.spice]
    nivora::char::write_file $netlist ".subckt nivora__dfxtp_1 D CLK Q VPWR VGND VPB VNB\n.ends\n"
    list [catch {nivora::char::sequential_deck dfxtp_1 $flop_recipe tt $netlist} message] $message
} -match glob -result {1 {nivora::char: * gives nivora__dfxtp_1 the ports "D CLK Q VPWR VGND VPB VNB", not "CLK D Q VPWR VGND VPB VNB"}}

test sequential-37 {a sequential entry without its clock is refused} -body {
    list [catch {nivora::char::flop_pins {sequential {output Q next_state D}}} message] $message
} -result {1 {nivora::char: the sequential entry names no clock}}

# LIBERTY AND VERILOG
proc flop_liberty {{reduced {}}} {
    if {$reduced eq {}} {
        set reduced [nivora::char::read_reduced [file join $::flop_cases char_dfxtp_reduced.tcl]]
    }
    return [nivora::char::liberty tt [list [list dfxtp_1 $::flop_recipe $reduced]] tests/sequential.test]
}

# The group around the first match of the pattern, from its opening brace
proc flop_group {text pattern} {
    set found [string first $pattern $text]
    if {$found < 0} {
        error "no $pattern"
    }
    set start [string last "\{" $text $found]
    set depth 0
    for {set i $start} {$i < [string length $text]} {incr i} {
        switch -- [string index $text $i] {
            "\{" { incr depth }
            "\}" {
                if {[incr depth -1] == 0} {
                    return [string range $text $start $i]
                }
            }
        }
    }
    error "$pattern is not closed"
}

proc flop_values {group name} {
    if {![regexp "$name \\(\"\[a-z0-9_\]+\"\\) \\{\[^\\}\]*values\\((\[^;\]*)\\);" $group -> values]} {
        error "no $name"
    }
    return [lmap row [regexp -all -inline {"[^"]*"} $values] {regexp -all -inline {[^", ]+} $row}]
}

test sequential-38 {the cell holds an ff clocked on CLK with next state D, and Q is IQ} -body {
    set text [flop_liberty]
    list [regexp {ff \("IQ","IQ_N"\) \{\s*clocked_on : "CLK";\s*next_state : "D";\s*\}} $text] \
        [regexp {pin \("Q"\) \{\s*direction : output;\s*function : "IQ";} $text] \
        [regexp {pin \("CLK"\) \{\s*direction : input;\s*clock : true;} $text]
} -result {1 1 1}

test sequential-39 {setup and hold on D sit under their own timing types} -body {
    set text [flop_liberty]
    set setup [flop_group $text "timing_type : setup_rising"]
    set hold [flop_group $text "timing_type : hold_rising"]
    list [lindex [flop_values $setup rise_constraint] 0 0] [lindex [flop_values $setup fall_constraint] 0 0] \
        [lindex [flop_values $hold rise_constraint] 0 0] [lindex [flop_values $hold fall_constraint] 2 1]
} -result {0.09100000 0.12200000 -0.02900000 -0.02600000}

test sequential-40 {the constraint rows follow the CLK slew and the columns the D slew} -body {
    set setup [flop_group [flop_liberty] "timing_type : setup_rising"]
    set rows [flop_values $setup rise_constraint]
    list [lindex $rows 1 0] [lindex $rows 0 1]
} -result {0.10100000 0.09200000}

test sequential-41 {the pulse widths are a CLK timing group, high in rise_constraint} -body {
    set text [flop_liberty]
    set pulse [flop_group $text "timing_type : min_pulse_width"]
    list [regexp {pin \("CLK"\).*?timing \(\) \{\s*related_pin : "CLK";\s*timing_type : min_pulse_width;} $text] \
        [flop_values $pulse rise_constraint] [flop_values $pulse fall_constraint]
} -result {1 {{0.17100000 0.20000000 0.25000000 0.33500000 0.50000000}} {{0.20500000 0.30000000 0.40000000 0.49200000 0.90300000}}}

test sequential-42 {CLK to Q is a rising_edge arc, and D's energy carries when !CLK} -body {
    set text [flop_liberty]
    list [regexp {related_pin : "CLK";\s*timing_sense : non_unate;\s*timing_type : rising_edge;} $text] \
        [regexp {pin \("D"\).*?internal_power \(\) \{\s*when : "!CLK";\s*rise_power} $text]
} -result {1 1}

test sequential-43 {a library of logic cells keeps its header, and one with the flip-flop adds three templates} -body {
    set inv [nivora::char::read_reduced [file join $flop_cases char_inv_reduced.tcl]]
    set logic [nivora::char::liberty tt [list [list inv_1 [nivora::char::recipe inv_1] $inv]] tests/sequential.test]
    set both [flop_liberty]
    lmap text [list $logic $both] {regexp -all {(lu_table_template|power_lut_template) \((energy_7|constraint_5x5|pulse_5)\)} $text}
} -result {0 3}

test sequential-44 {a constraint table with a missing entry fails} -body {
    set reduced [nivora::char::read_reduced [file join $flop_cases char_dfxtp_reduced.tcl]]
    dict unset reduced constraints hold_rising fall_constraint 2 1
    list [catch {flop_liberty $reduced} message] $message
} -result {1 {nivora::char: table fall_constraint has no entry at grid point 2 1}}

test sequential-45 {specify takes the nominal delays and the first entry of each constraint} -body {
    nivora::char::specify_lines [flop_liberty] nivora__dfxtp_1
} -result {{    specify} {        (posedge CLK => (Q +: D)) = (0.322, 0.422);} {        $setuphold(posedge CLK, posedge D, 0.091, -0.029);} {        $setuphold(posedge CLK, negedge D, 0.122, -0.047);} {        $width(posedge CLK, 0.171);} {        $width(negedge CLK, 0.205);} {    endspecify}}

test sequential-46 {specify fails on a library whose hold group is missing} -body {
    set text [string map {{timing_type : hold_rising} {timing_type : setup_rising}} [flop_liberty]]
    list [catch {nivora::char::specify_lines $text nivora__dfxtp_1} message] $message
} -result {1 {nivora::char: nivora__dfxtp_1 gives D no hold_rising constraint for its rise}}

test sequential-46a {specify fails on a timing type the model can't take} -body {
    set text [string map {hold_rising hold_falling} [flop_liberty]]
    list [catch {nivora::char::specify_lines $text nivora__dfxtp_1} message] $message
} -result {1 {nivora::char: nivora__dfxtp_1 has a timing type hold_falling that the Verilog model can't take}}

test sequential-47 {specify fails on a garbled first setup entry} -body {
    set text [string map {0.09100000 0.09x00000} [flop_liberty]]
    list [catch {nivora::char::specify_lines $text nivora__dfxtp_1} message] $message
} -result {1 {nivora::char: Liberty table rise_constraint holds "0.09x00000" at 0 0}}

test sequential-48 {the Verilog model stores D in Q on the rising edge of CLK} -body {
    set lines [split [nivora::views::verilog nivora__dfxtp_1 $flop_recipe tcl/nivora/cells/dfxtp_1.tcl] \n]
    set at [lsearch $lines "    reg Q;"]
    lrange $lines $at [expr {$at + 2}]
} -result {{    reg Q;} {    always @(posedge CLK)} {        Q <= D;}}

# SEVERAL STAGES
set sync_recipe [nivora::char::recipe sync2_1]

proc sync_deck {} {
    set netlist [file join [scratch_dir] nivora__sync2_1.spice]
    nivora::char::write_file $netlist ".subckt nivora__sync2_1 CLK D Q VPWR VGND VPB VNB\n.ends\n"
    return [nivora::char::sequential_deck sync2_1 $::sync_recipe tt $netlist]
}

test sequential-50 {a flip-flop has one stage unless its entry says more} -body {
    list [dict get [nivora::char::flop_pins $flop_recipe] stages] [dict get [nivora::char::flop_pins $sync_recipe] stages] \
        [dict get [nivora::char::flop_pins $sync_recipe] observe]
} -result {1 2 q1}

test sequential-51 {stages of 0, of 1.5 or garbled are refused} -body {
    lmap stages {0 1.5 two} {
        catch {nivora::char::flop_pins [list sequential [list output Q clock CLK next_state D stages $stages observe q1]]} message
        set message
    }
} -result {{nivora::char: a sequential entry of "0" stages: give a whole number of at least 1} {nivora::char: a sequential entry of "1.5" stages: give a whole number of at least 1} {nivora::char: a sequential entry of "two" stages: give a whole number of at least 1}}

test sequential-52 {two stages with no observe net are refused} -body {
    list [catch {nivora::char::flop_pins {sequential {output Q clock CLK next_state D stages 2}}} message] $message
} -result {1 {nivora::char: a sequential entry of 2 stages names no observe net for its first stage}}

test sequential-53 {one stage keeps its single preparing pulse, and two take one each for the settling window} -body {
    set two [nivora::char::prepare_plan 2 1.5]
    list [nivora::char::prepare_plan 1 1.5] [lmap pulse [dict get $two pulses] {lmap time $pulse {rounded $time}}] \
        [rounded [dict get $two data]] [rounded [dict get $two from]]
} -result {{pulses {{0.05 0.3}} data 0.35 from 0.05} {{0.05 1.55} {3.05 4.55}} 4.6 4.55}

test sequential-54 {a second stage adds one capture pulse high and low for the settling window} -body {
    set context {vdd 1.8 settle 1.5 stages 2}
    set one [nivora::char::capture_pulses [dict replace $context stages 1] 2.0]
    set two [nivora::char::capture_pulses $context 2.0]
    list [dict get $one points] [dict get $one end] [lmap value [dict get $two points] {rounded $value}] [dict get $two end]
} -result {{} 2.0 {2 0 2.01667 1.8 3.5 1.8 3.51667 0} 5.0}

test sequential-55 {the first stage is watched at the observe net with a single pulse} -body {
    set first [nivora::char::first_stage {vdd 1.8 output q observe xdut.q1 stages 2 recover 0 settle 1.5
        prepare {pulses {{0.05 1.55} {3.05 4.55}} data 4.6 from 4.55}}]
    list [dict get $first output] [dict get $first stages] [dict get $first recover] [dict get $first prepare pulses] \
        [rounded [dict get $first prepare data]]
} -result {xdut.q1 1 1.5 {{0.05 0.55}} 0.6}

test sequential-55b {the settling windows of several stages count from the last preparing fall} -body {
    set context {stages 2 prepare {pulses {{0.05 1.55} {3.05 4.55}} data 4.6 from 4.55}}
    list [nivora::char::prepare_time $context from] [nivora::char::prepare_time $context fall] \
        [catch {nivora::char::prepare_time $context rise} message] $message
} -result {4.55 4.55 1 {nivora::char: no preparing time "rise"}}

test sequential-55a {a measured edge of the first stage waits the settling window after the clock falls} -body {
    set context {vdd 1.8 clock clk data d output q load_element cq observe xdut.q1 stages 2 recover 0 settle 1.5
        prepare {pulses {{0.05 1.55} {3.05 4.55}} data 4.6 from 4.55}}
    lmap stage [list [dict replace $context stages 1 prepare {pulses {{0.05 0.3}} data 0.35 from 0.05}] [nivora::char::first_stage $context]] {
        set run [nivora::char::clock_to_q_lines $stage 0.01 0.0005]
        set edges [dict get $run edges]
        rounded [expr {[dict get $edges fall] - [dict get $edges rise] - [dict get $run window]}] 3
    }
} -result {0.553 1.5}

test sequential-56 {setup, hold and the first stage's pulses watch q1, and clock-to-Q and the later stage's pulses Q} -body {
    set text [dict get [sync_deck] text]
    list [regexp -all {meas tran m_end find v\(xdut\.q1\)} $text] [regexp -all {meas tran m_end find v\(q\)} $text] \
        [regexp {meas tran (m\d+) trig v\(clk\) [^\n]* targ v\(q\)[^\n]*\necho "delay_rise/0/0 \$&\1"} $text] \
        [regexp {meas tran (m\d+) trig v\(clk\) [^\n]* targ v\(xdut\.q1\)[^\n]*\necho "delay_rise/reference/0 \$&\1"} $text]
} -result {360 36 1 1}

test sequential-57 {two stages add three references and the later stage's pulse searches} -body {
    set deck [sync_deck]
    list [expr {[dict get $deck transients] - [dict get $flop_tt transients]}] \
        [expr {[llength [dict get $deck searches]] - [llength [dict get $flop_tt searches]]}]
} -result {9 36}

# The high pulse width at CLK slew 1 with the first stage at first and the
# later stage at last (s), the other captures far below both
proc sync_pulse {first last} {
    set deck [sync_deck]
    set changes {}
    foreach name {pulse_high_rise/1 pulse_high_fall/1 pulse_high_rise_last/1 pulse_high_fall_last/1} \
            value [list $first 1e-11 $last 1e-11] {
        set changes [dict merge $changes [flop_bisection $name $value]]
    }
    set reduced [nivora::char::reduce_sequential $::sync_recipe tt [flop_table $deck tt $changes] [dict get $deck searches]]
    return [rounded [dict get $reduced searched pulse rise_constraint 1]]
}

test sequential-56a {the high pulse width takes the later stage when it needs the longer pulse} -body {
    sync_pulse 1.7e-10 2.3e-10
} -result 0.23

test sequential-56b {the high pulse width takes the first stage when it needs the longer pulse} -body {
    sync_pulse 2.3e-10 1.7e-10
} -result 0.23

test sequential-56c {a later stage's reference that did not settle fails} -body {
    set deck [sync_deck]
    set table [flop_table $deck tt {settled_rise/reference_last/8 1.7}]
    list [catch {nivora::char::reduce_sequential $::sync_recipe tt $table [dict get $deck searches]} message] $message
} -match glob -result {1 {nivora::char: Q did not settle after its rise at slew 1.5 ns*}}

test sequential-56d {a trial that stops short runs once more with a tenth of the step} -body {
    set lines [nivora::char::trial_lines {vdd 1.8 clock clk output q trial_step 0.01} {} 1 limit_rise_0]
    set first [lsearch $lines {if reached < t_stop*}]
    lrange $lines [expr {$first - 3}] [expr {$first + 4}]
} -result {{tran 1e-11 $&t_stop 0 1e-11} {let transients = transients + 1} {let reached = time[length(time) - 1]} {if reached < t_stop - 1e-13} {destroy all} {tran 1e-12 $&t_stop 0 1e-12} {let retries = retries + 1} end}

test sequential-57a {the later stage's pulse bisections start from their own neighbours} -body {
    lmap entry [nivora::char::bisection_plan 2] {
        expr {[dict exists $entry stage] && [string match pulse_high_rise* [dict get $entry name]]
            ? [list [dict get $entry name] [dict get $entry neighbours]] : [continue]}
    }
} -result {{pulse_high_rise_last/0 {}} {pulse_high_rise_last/1 pulse_high_rise_last/0} {pulse_high_rise_last/2 pulse_high_rise_last/1} {pulse_high_rise_last/3 pulse_high_rise_last/2} {pulse_high_rise_last/4 pulse_high_rise_last/3} {pulse_high_rise_last/5 pulse_high_rise_last/4} {pulse_high_rise_last/6 pulse_high_rise_last/5} {pulse_high_rise_last/7 pulse_high_rise_last/6} {pulse_high_rise_last/8 pulse_high_rise_last/7}}

test sequential-58 {the leakage walk of two stages clocks D low twice first and takes two edges before Q rises} -body {
    set walk [nivora::char::leakage_walk 2]
    set measured [lmap step $walk {expr {[lindex $step 1] ? [lindex $step 0] : [continue]}}]
    list [llength $walk] [lmap step [lrange $walk 0 1] {lindex $step 0}] \
        [lmap step [lrange $walk 7 10] {dict get [lindex $step 0] CLK}] [llength [lsort -unique $measured]] \
        [string equal $measured [lmap step [nivora::char::leakage_walk 1] {expr {[lindex $step 1] ? [lindex $step 0] : [continue]}}]]
} -result {13 {{CLK 1 D 0 Q -} {CLK 0 D 0 Q -}} {1 0 1 1} 8 1}

test sequential-59 {one stage walks the nine states with the fifth unmeasured} -body {
    set walk [nivora::char::leakage_walk 1]
    list [string equal [lmap step $walk {lindex $step 0}] [lrange [nivora::char::leakage_states] 0 end]] \
        [lmap step $walk {lindex $step 1}]
} -result {1 {1 1 1 1 0 1 1 1 1}}

test sequential-60 {two stages chain two ff groups, and Q is the second} -body {
    set reduced [nivora::char::read_reduced [file join $flop_cases char_dfxtp_reduced.tcl]]
    set text [nivora::char::liberty tt [list [list sync2_1 $sync_recipe $reduced]] tests/sequential.test]
    list [regexp {ff \("IQ1","IQ1_N"\) \{\s*clocked_on : "CLK";\s*next_state : "D";\s*\}\s*ff \("IQ2","IQ2_N"\) \{\s*clocked_on : "CLK";\s*next_state : "IQ1";\s*\}} $text] \
        [regexp {pin \("Q"\) \{\s*direction : output;\s*function : "IQ2";} $text] [regexp {"IQ"} $text]
} -result {1 1 0}

# JOBS
test sequential-61 {make starts the jobs with the most stages first} -body {
    nivora::char::job_order
} -result {sync2_1 dfxtp_1 inv_1}

test sequential-62 {make sim gives each job its committed seeds, and none with SEEDS empty} -body {
    set build [scratch_dir]
    file mkdir [file join $build extracted]
    foreach cell [nivora::char::job_order] {
        close [open [file join $build extracted nivora__$cell.spice] w]
    }
    set seeded [exec make -n -C $root tables CORNERS=tt BUILD=$build 2>@1]
    set cold [exec make -n -C $root tables CORNERS=tt BUILD=$build SEEDS= 2>@1]
    list [regexp -all -line {^tclsh char/char.tcl run sync2_1 tt lib/seeds/tt/sync2_1.txt$} $seeded] \
        [regexp -all -line {^tclsh char/char.tcl run sync2_1 tt *$} $cold]
} -result {1 1}

rename sync_deck {}
rename sync_pulse {}
rename flop_deck {}
rename flop_largest {}
rename flop_bisection {}
rename flop_search {}
rename flop_run_search {}
rename flop_found {}
rename flop_plane {}
rename flop_seed_file {}
rename flop_table {}
rename flop_table_file {}
rename flop_reduce {}
rename flop_constraints {}
rename flop_liberty {}
rename flop_group {}
rename flop_values {}
unset flop_cases flop_recipe flop_tt sync_recipe flop_first
