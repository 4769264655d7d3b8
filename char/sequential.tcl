namespace eval nivora::char {
    # The index of the setup, hold and pulse-width tables, for CLK (related
    # pin) and D (constrained pin). The searches also run midway between
    # neighbours, and a table is raised where it would interpolate short of
    # a midpoint's result.
    variable constraint_slews {0.01 0.1 0.3 0.7 1.5}    ;# ns
    variable pushout 1.05                       ;# clock-to-Q allowed at a constraint, against long setup and hold
    variable resolution 0.002                   ;# ns, bisection target
    variable trial_bound 30                     ;# trials a grid point may take
    variable plane_margin 0.2                   ;# ns, half-width of a window predicted from three neighbours
    variable trial_step 0.01                    ;# ns, largest time step of a bisection transient
    variable table_step 0.005                   ;# ns, least cap on the time step of a clock-to-Q table transient

    # Edges that are not measured take slew 0.01 ns. Such a D edge ends
    # 0.5 ns before the clock edge starts, twice the longest setup for a fast
    # D edge of the kit's hd dfxtp_1 at ss.
    variable lead 0.5                           ;# ns
    variable prepare {rise 0.05 fall 0.3 data 0.35}   ;# ns, the clock pulse that sets Q first
    variable first_high 0.5                     ;# ns, the preparing pulse of a first stage bisected alone
    variable leakage_hold 2e6                   ;# ns, each leakage state
    variable flop_delay 0.8                     ;# ns, added to the inverter's window for clock-to-Q
}

# Clock-to-Q runs through two stages before the output inverter, about
# 0.55 ns at ss, so every window of the flip-flop is the inverter's plus
# flop_delay.
proc nivora::char::flop_window {slew load} {
    variable flop_delay
    return [expr {[window $slew $load] + $flop_delay}]
}

# SEQUENTIAL RECIPE
proc nivora::char::is_sequential {recipe} {
    return [expr {[dict exists $recipe sequential] && [dict size [dict get $recipe sequential]] > 0}]
}

proc nivora::char::flop_pins {recipe} {
    set roles [dict get $recipe sequential]
    foreach role {output clock next_state} {
        if {![dict exists $roles $role]} {
            error "nivora::char: the sequential entry names no $role"
        }
    }
    set stages 1
    if {[dict exists $roles stages]} {
        set stages [dict get $roles stages]
    }
    if {![string is integer -strict $stages] || $stages < 1} {
        error "nivora::char: a sequential entry of \"$stages\" stages: give a whole number of at least 1"
    }
    set observe {}
    if {$stages > 1} {
        if {![dict exists $roles observe] || [dict get $roles observe] eq ""} {
            error "nivora::char: a sequential entry of $stages stages names no observe net for its first stage"
        }
        set observe [dict get $roles observe]
    }
    return [dict create output [dict get $roles output] clock [dict get $roles clock] \
        data [dict get $roles next_state] stages $stages observe $observe]
}

# PREPARING PULSES
# Each stage needs its own rising edge before Q follows D. A cell of several
# stages takes pulses high and low for the settling window, because a later
# master charges its node from the stage before through a minimum gate,
# which takes up to half a nanosecond at tt.
proc nivora::char::prepare_plan {stages {settle 0}} {
    variable prepare
    set first [dict get $prepare rise]
    if {$stages == 1} {
        return [dict create pulses [list [list $first [dict get $prepare fall]]] data [dict get $prepare data] from $first]
    }
    set pulses {}
    for {set k 0} {$k < $stages} {incr k} {
        set rise [expr {$first + 2.0 * $k * $settle}]
        lappend pulses [list $rise [expr {$rise + $settle}]]
    }
    set gap [expr {[dict get $prepare data] - [dict get $prepare fall]}]
    set last [lindex $pulses end 1]
    return [dict create pulses $pulses data [expr {$last + $gap}] from $last]
}

# Fall of the last preparing pulse, the time D may change, or the time the
# settling windows count from: the last rise of a single stage, whose pulse
# falls within its window, and the last fall of several.
proc nivora::char::prepare_time {context which} {
    set plan [dict get $context prepare]
    switch -- $which {
        fall { return [lindex [dict get $plan pulses] end 1] }
        data - from { return [dict get $plan $which] }
    }
    error "nivora::char: no preparing time \"$which\""
}

# The preparing pulses as times (ns) and levels; with stay_high the clock
# stays up after the last rise.
proc nivora::char::prepare_wave {context {stay_high 0}} {
    set vdd [dict get $context vdd]
    set fast [ramp 0.01]
    set points {0 0}
    set pulses [dict get $context prepare pulses]
    foreach pulse $pulses {
        lassign $pulse rise fall
        lappend points $rise 0 [expr {$rise + $fast}] $vdd
        if {!$stay_high || $pulse ne [lindex $pulses end]} {
            lappend points $fall $vdd [expr {$fall + $fast}] 0
        }
    }
    return $points
}

# One pulse for each stage after the first, from start on, so that a value
# taken by the first stage reaches the last before the next edge. Each is
# high and low for the settling window. With stay_high the last one does
# not fall, and the end comes after its high window.
proc nivora::char::capture_pulses {context start {stay_high 0}} {
    set vdd [dict get $context vdd]
    set fast [ramp 0.01]
    set settle [dict get $context settle]
    set points {}
    set time $start
    set count [expr {[dict get $context stages] - 1}]
    for {set k 1} {$k <= $count} {incr k} {
        lappend points $time 0 [expr {$time + $fast}] $vdd
        if {$stay_high && $k == $count} {
            return [dict create points $points end [expr {$time + $settle}]]
        }
        lappend points [expr {$time + $settle}] $vdd [expr {$time + $settle + $fast}] 0
        set time [expr {$time + 2.0 * $settle}]
    }
    return [dict create points $points end $time]
}

# A cell of several stages is bisected on its first stage alone, watched at
# the observe net, because a later stage re-times whatever the first one
# took and would hide the first stage's push-out until it neared a period.
# The observe net sags while the next master charges from it after the
# clock falls, so a measured edge waits the settling window after a fall.
proc nivora::char::first_stage {context} {
    if {[dict get $context stages] == 1} {
        return $context
    }
    variable prepare
    variable first_high
    set rise [dict get $prepare rise]
    set fall [expr {$rise + $first_high}]
    return [dict merge $context [dict create stages 1 output [dict get $context observe] \
        recover [dict get $context settle] \
        prepare [dict create pulses [list [list $rise $fall]] \
            data [expr {$fall + [dict get $prepare data] - [dict get $prepare fall]}] from $rise]]]
}

# SEARCH GRID
# The slews searched: the index, with the midpoint between each pair of
# neighbours. Search i sits at index point i / 2 when i is even.
proc nivora::char::search_slews {} {
    variable constraint_slews
    set slews [list [lindex $constraint_slews 0]]
    foreach low [lrange $constraint_slews 0 end-1] high [lrange $constraint_slews 1 end] {
        lappend slews [expr {($low + $high) / 2.0}] $high
    }
    return $slews
}

# BISECTION PLAN
# Each table starts at its first grid point with a wide window. A point
# with one earlier neighbour is bracketed around that neighbour's result,
# with a half-width that grows with the change of ramp, because setup, hold
# and pulse width all move with the ramps. A point with three earlier
# neighbours is bracketed around the plane through them, r(i-1,j) +
# r(i,j-1) - r(i-1,j-1), which came within 0.17 ns of the result on
# dfxtp_1 and sync2_1 at tt and ss. The deck keeps the results in vectors,
# so the windows are known to ngspice only.
proc nivora::char::neighbour_margin {ramp_change} {
    return [expr {0.1 + 0.4 * $ramp_change}]
}

proc nivora::char::constraint_names {} {
    return {setup_rise setup_fall hold_rise hold_fall}
}

# Each pulse width is measured capturing a rise and a fall of Q, and the
# Liberty entry is the greater of the two.
proc nivora::char::pulse_names {} {
    return {pulse_high_rise pulse_high_fall pulse_low_rise pulse_low_fall}
}

# One entry a grid point, in the order the deck runs them. A first point
# carries low and high, the ends of its window in ns; any other point its
# neighbours, whose results give the centre as first + second - third,
# and its margin, the half-width of its window.
proc nivora::char::bisection_plan {{stages 1}} {
    variable plane_margin
    set searched [search_slews]
    set count [llength $searched]
    set ramps [lmap slew $searched {ramp $slew}]
    set plan {}
    foreach name [constraint_names] {
        lassign [split $name _] kind edge
        for {set i 0} {$i < $count} {incr i} {
            for {set j 0} {$j < $count} {incr j} {
                set entry [dict create name $name/$i/$j kind $kind edge $edge clock $i data $j]
                if {$i == 0 && $j == 0} {
                    dict set entry neighbours {}
                    dict set entry low [expr {-[lindex $ramps 0] - 0.6}]
                    dict set entry high [expr {[lindex $ramps 0] + 0.8}]
                } elseif {$i > 0 && $j > 0} {
                    dict set entry neighbours [list $name/[expr {$i - 1}]/$j $name/$i/[expr {$j - 1}] \
                        $name/[expr {$i - 1}]/[expr {$j - 1}]]
                    dict set entry margin $plane_margin
                } elseif {$j > 0} {
                    dict set entry neighbours [list $name/$i/[expr {$j - 1}]]
                    dict set entry margin [neighbour_margin [expr {[lindex $ramps $j] - [lindex $ramps $j-1]}]]
                } else {
                    dict set entry neighbours [list $name/[expr {$i - 1}]/$j]
                    dict set entry margin [neighbour_margin [expr {[lindex $ramps $i] - [lindex $ramps $i-1]}]]
                }
                lappend plan $entry
            }
        }
    }
    foreach name [pulse_names] {
        lassign [split $name _] kind edge capture
        for {set i 0} {$i < $count} {incr i} {
            set entry [dict create name $name/$i kind pulse edge $edge capture $capture clock $i data {}]
            if {$i == 0} {
                dict set entry neighbours {}
                dict set entry low 0.005
                dict set entry high [expr {[lindex $ramps 0] + 1.0}]
            } else {
                dict set entry neighbours [list $name/[expr {$i - 1}]]
                dict set entry margin [neighbour_margin [expr {[lindex $ramps $i] - [lindex $ramps $i-1]}]]
            }
            lappend plan $entry
        }
    }

    # A later stage drives more than the first, so its pulse widths are
    # bisected too, watched at the output.
    if {$stages > 1} {
        foreach entry $plan {
            if {[dict get $entry kind] ne "pulse"} {
                continue
            }
            set rename {{name} {
                lassign [split $name /] base index
                return ${base}_last/$index
            }}
            dict set entry name [apply $rename [dict get $entry name]]
            dict set entry neighbours [lmap neighbour [dict get $entry neighbours] {apply $rename $neighbour}]
            lappend plan [dict set entry stage last]
        }
    }
    return $plan
}

# SEEDS
# A seed file holds one line a search, its name and the result of the run
# that wrote it in ns. A search it does not name starts from its window.
proc nivora::char::read_seeds {path} {
    if {$path eq "" || ![file exists $path]} {
        return [dict create]
    }
    return [parse_table $path]
}

proc nivora::char::seeded_plan {plan seeds} {
    set names [lmap entry $plan {dict get $entry name}]
    dict for {name value} $seeds {
        if {$name ni $names} {
            error "nivora::char: a seed for $name, which is no search of the deck"
        }
    }
    return [lmap entry $plan {
        set name [dict get $entry name]
        if {[dict exists $seeds $name]} {
            dict set entry seed [dict get $seeds $name]
        }
        set entry
    }]
}

proc nivora::char::seed_text {table searches} {
    return [join [lmap name $searches {format "%s %.6f" $name [bisection_result $table $name]}] \n]\n
}

# DECK TEXT
# Times go into the deck in seconds, so that ngspice vectors and written
# numbers mix in one waveform. Twelve digits keep a 17 ps edge whole at the
# leakage run's 18 ms.
proc nivora::char::seconds {ns} {
    return [format %.12g [expr {$ns * 1e-9}]]
}

proc nivora::char::pwl {points} {
    set words {}
    foreach {time value} $points {
        lappend words $time $value
    }
    return "\[ [join $words { }] \]"
}

proc nivora::char::vector_name {key} {
    return [string map {/ _} $key]
}

# ngspice has no max(); the vector takes the largest of the expressions
proc nivora::char::largest_lines {vector expressions} {
    set lines [list "let $vector = [lindex $expressions 0]"]
    foreach expression [lrange $expressions 1 end] {
        lappend lines "if $expression > $vector" "let $vector = $expression" "end"
    }
    return $lines
}

# One transient of a bisection. It reads the vector x and the waveforms
# given, and sets verdict to 1 when Q is still near its old rail at t_start,
# near the new one at t_end, and its last crossing of the midpoint comes
# within the limit vector of the clock edge after t_start. The delay goes
# into delay, or -1 when Q does not reach the new rail. A transient that
# stops short is run once more with a tenth of the step, because one trial
# of sync2_1 at ss stopped on "timestep too small" at the D source.
proc nivora::char::trial_lines {context sources rises limit} {
    set vdd [dict get $context vdd]
    set clock [dict get $context clock]
    set output [dict get $context output]
    set middle [format_number [expr {$vdd / 2.0}]]
    set near_low [format_number [expr {0.1 * $vdd}]]
    set near_high [format_number [expr {0.9 * $vdd}]]
    set lines {}
    foreach {source text} $sources {
        lappend lines "alter @v$source\[pwl\] = $text"
    }
    set step [seconds [dict get $context trial_step]]
    set fine [seconds [expr {[dict get $context trial_step] / 10.0}]]
    lappend lines "tran $step \$&t_stop 0 $step" "let transients = transients + 1" \
        "let reached = time\[length(time) - 1\]" "if reached < t_stop - 1e-13" "destroy all" \
        "tran $fine \$&t_stop 0 $fine" "let retries = retries + 1" "end" \
        "meas tran m_start find v($output) at=\$&t_start" \
        "meas tran m_end find v($output) at=\$&t_end" \
        "let verdict = 0" "let delay = -1"
    if {$rises} {
        lappend lines "if m_start < $near_low and m_end > $near_high"
        set edge rise
    } else {
        lappend lines "if m_start > $near_high and m_end < $near_low"
        set edge fall
    }
    lappend lines "meas tran m_delay trig v($clock) val=$middle td=\$&t_start rise=1 targ v($output) val=$middle $edge=last" \
        "let delay = m_delay" "if m_delay <= $limit" "let verdict = 1" "end" "end" "destroy all"
    return $lines
}

# SEARCH
# Offsets are tried on a fixed grid of the resolution, so a result does not
# depend on the window it was found from. A search starts from the result
# of the last run when one is given (a seed), and tries the grid point at
# the seed and the one below it; otherwise its first trial takes the centre
# of its window. The window's ends are tried only when every trial so far
# fell on one side, and an end that gives the verdict of the inside moves
# the window out by a span that doubles each time. Once a pass and a fail
# are known with their delays, the next offset is interpolated where the
# delay meets the limit, with the Illinois weight on an end kept twice, and
# taken on the grid point on the side of the farther end. An interpolation
# that did not halve the bracket is followed by a halving. The search stops
# when the tried pass and fail are neighbours on the grid, and the result
# is the pass.
proc nivora::char::bisection_lines {entry setup trial limit} {
    variable resolution
    variable trial_bound
    set name [dict get $entry name]
    set result res_[vector_name $name]
    set grid [seconds $resolution]
    set neighbours [dict get $entry neighbours]
    if {$neighbours eq {}} {
        set lines [list "let reach_low = [expr {int(floor([dict get $entry low] / $resolution))}] * $grid" \
            "let reach_high = [expr {int(ceil([dict get $entry high] / $resolution))}] * $grid"]
    } else {
        set centre res_[vector_name [lindex $neighbours 0]]
        if {[llength $neighbours] == 3} {
            lassign [lmap neighbour $neighbours {string cat res_ [vector_name $neighbour]}] first second third
            set centre "($first + $second - $third)"
        }
        set margin [seconds [dict get $entry margin]]
        set lines [list "let reach_low = floor(($centre - $margin) / $grid) * $grid" \
            "let reach_high = ceil(($centre + $margin) / $grid) * $grid"]
    }
    set floor {}
    if {[dict get $entry kind] eq "pulse"} {
        set floor "[expr {int(ceil(0.005 / $resolution))}] * $grid"
        lappend lines "if reach_low < $floor" "let reach_low = $floor" "end" \
            "if reach_high < reach_low + $grid" "let reach_high = reach_low + $grid" "end"
    }
    if {[dict exists $entry seed]} {
        set index [expr {round([dict get $entry seed] / $resolution)}]
        lappend lines "let high = $index * $grid" "let low = [expr {$index - 1}] * $grid"
        if {$floor ne {}} {
            lappend lines "if low < $floor" "let low = $floor" "let high = low + $grid" "end"
        }
    } else {
        lappend lines "let low = reach_low" "let high = reach_high"
    }
    # A search from a seed widens from two grid steps, since a stale seed is
    # most often a few picoseconds off
    lappend lines [expr {[dict exists $entry seed] ? "let span = 2 * $grid" : "let span = reach_high - reach_low"}] \
        "let x = floor((floor(low / $grid + 0.5) + floor(high / $grid + 0.5)) / 2) * $grid" "if high - low < 1.5 * $grid" "let x = high" "end" \
        "let tried = 0" "let busy = 1" "let fresh = 1" "let low_tried = 0" "let high_tried = 0" \
        "let low_delay = -1" "let high_delay = -1" "let low_weight = 1" "let high_weight = 1" "let kept = 0" \
        "let halve = 1" "let before = high - low"

    # REACH
    # An offset outside the reach doubles it toward that side, and the
    # transient's timing is set again
    set reach [list "while x < reach_low - 1e-16" "let reach_low = 2 * reach_low - reach_high" "let fresh = 1" "end" \
        "while x > reach_high + 1e-16" "let reach_high = 2 * reach_high - reach_low" "let fresh = 1" "end"]
    if {$floor ne {}} {
        lappend reach "if reach_low < $floor" "let reach_low = $floor" "end"
    }
    lappend lines "while busy > 0.5" {*}$reach "if fresh > 0.5" {*}$setup "let fresh = 0" "end" {*}$trial \
        "let tried = tried + 1" \
        "echo \"$name/offset/\$&tried \$&x\" >> table.txt" \
        "echo \"$name/verdict/\$&tried \$&verdict\" >> table.txt" \
        "echo \"$name/delay/\$&tried \$&delay\" >> table.txt"

    # BRACKET
    # kept counts how often the same end stayed, positive for low
    lappend lines "if verdict > 0.5" "let high = x" "let high_tried = 1" "let high_delay = delay" "let high_weight = 1" \
        "if kept > 0.5" "let low_weight = low_weight / 2" "end" "let kept = kept + 1" "if kept < 0.5" "let kept = 1" "end" \
        "else" "let low = x" "let low_tried = 1" "let low_delay = delay" "let low_weight = 1" \
        "if kept < -0.5" "let high_weight = high_weight / 2" "end" "let kept = kept - 1" "if kept > -0.5" "let kept = -1" "end" \
        "end"

    # WIDENING
    # The new end is tried next, so a far boundary costs one trial a doubling
    lappend lines "let outward = 0" "if high_tried < 0.5 and high - low < 0.5 * $grid" \
        "let high = low + span" "let span = 2 * span" "let kept = 0" "let outward = 1" "end" \
        "if low_tried < 0.5 and high - low < 0.5 * $grid" \
        "let low = high - span" "let span = 2 * span" "let kept = 0" "let outward = -1"
    if {$floor ne {}} {
        lappend lines "if low < $floor" "let low = $floor" "end" \
            "if high - low < 0.5 * $grid" "echo \"$name/floor 1\" >> table.txt" "let busy = 0" "end"
    }
    lappend lines "end"

    # NEXT OFFSET
    lappend lines "if low_tried > 0.5 and high_tried > 0.5 and high - low < 1.5 * $grid" "let busy = 0" "end" \
        "if tried > [expr {$trial_bound - 0.5}]" "echo \"$name/unfinished 1\" >> table.txt" "let busy = 0" "end" \
        "let x = floor((floor(low / $grid + 0.5) + floor(high / $grid + 0.5)) / 2) * $grid" \
        "if high_tried < 0.5 and high - low < 1.5 * $grid" "let x = high" "end" \
        "if low_tried < 0.5 and high - low < 1.5 * $grid" "let x = low" "end" \
        "if halve < 0.5 and high - low > 0.5 * before" "let halve = 1" "else" "let halve = 0" "end" \
        "if low_tried > 0.5 and high_tried > 0.5 and low_delay > 0 and high_delay > 0 and halve < 0.5" \
        "let low_gap = (low_delay - $limit) * low_weight" "let high_gap = (high_delay - $limit) * high_weight" \
        "if low_gap > 0" \
        "let aim = low + (high - low) * low_gap / (low_gap - high_gap)" \
        "if aim - low > high - aim" "let x = floor(aim / $grid) * $grid" "else" "let x = ceil(aim / $grid) * $grid" "end" \
        "if x < low + 0.5 * $grid" "let x = low + $grid" "end" \
        "if x > high - 0.5 * $grid" "let x = high - $grid" "end" \
        "end" "end" \
        "if outward > 0.5" "let x = high" "end" "if outward < -0.5" "let x = low" "end" \
        "let before = high - low" "end" "let $result = high" \
        "echo \"$name/trials \$&tried\" >> table.txt"
    return $lines
}

# Keys of one search: its count of trials, then offset, verdict and delay
# of each
proc nivora::char::search_keys {name count} {
    set keys [list $name/trials]
    foreach label [range 1 $count] {
        lappend keys $name/offset/$label $name/verdict/$label $name/delay/$label
    }
    return $keys
}

proc nivora::char::range {first last} {
    set values {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend values $k
    }
    return $values
}

# CONSTRAINT TRANSIENTS
# Each point fixes its clock edge (50% at t_edge) from its reach, the window
# of offsets the transient must hold, so that every trial of the point fits. The offset x is D before CLK for setup, D
# after CLK for hold, and the pulse width for pulses, so each bisection looks
# for the least passing x.
proc nivora::char::constraint_setup {context entry} {
    variable lead
    set vdd [dict get $context vdd]
    set fast [ramp 0.01]
    set searched [search_slews]
    set clock_ramp [ramp [lindex $searched [dict get $entry clock]]]
    set settle [dict get $context settle]
    set ready [expr {[prepare_time $context from] + $settle}]
    set clear [expr {[prepare_time $context fall] + $fast + 0.05}]
    set changed [expr {[prepare_time $context data] + $fast}]
    set half_clock [seconds [expr {$clock_ramp / 2.0}]]

    if {[dict get $entry kind] eq "pulse"} {
        set high_edge [expr {[dict get $entry edge] eq "high"}]
        set taken [dict get [capture_pulses $context [expr {$changed + $lead}] [expr {!$high_edge}]] end]
        if {$high_edge} {
            set earliest [list [seconds [expr {$ready + $clock_ramp / 2.0}]] \
                [seconds [expr {$taken + $clock_ramp / 2.0}]]]
            set last "t_edge + reach_high + $half_clock + [seconds $settle]"
        } else {
            set earliest [list [seconds [expr {$ready + $clock_ramp / 2.0}]] \
                "reach_high + [seconds [expr {$taken + $clock_ramp}]]"]
            set last "t_edge + $half_clock + [seconds $settle]"
        }
        set lines [largest_lines t_edge $earliest]
        lappend lines "let t_start = t_edge - $half_clock" "let t_stop = $last" "let t_end = t_stop - 1e-12"
        return $lines
    }

    set data_ramp [ramp [lindex $searched [dict get $entry data]]]
    set half_data [seconds [expr {$data_ramp / 2.0}]]
    if {[dict get $entry kind] eq "setup"} {
        set earliest [list [seconds [expr {$ready + $clock_ramp / 2.0}]] \
            "reach_high + [seconds [expr {$clear + $data_ramp / 2.0}]]"]
        set stops [list "t_edge + $half_clock" "t_edge - reach_low + $half_data"]
    } else {
        set earliest [list [seconds [expr {$ready + $clock_ramp / 2.0}]] \
            [seconds [expr {$changed + $lead + $clock_ramp / 2.0}]] \
            "[seconds [expr {$changed + 0.05 + $data_ramp / 2.0}]] - reach_low"]
        set stops [list "t_edge + $half_clock" "t_edge + reach_high + $half_data"]
    }
    set lines [largest_lines t_edge $earliest]
    lappend lines {*}[largest_lines t_stop $stops]
    lappend lines "let t_stop = t_stop + [seconds $settle]" "let t_start = t_edge - $half_clock" \
        "let t_end = t_stop - 1e-12"
    return $lines
}

# Limits of the first stage, or last_ for a pulse watched at the output
proc nivora::char::limit_stage {entry} {
    return [expr {[dict exists $entry stage] && [dict get $entry stage] eq "last" ? "last_" : ""}]
}

# Q rises for setup_rise, hold_fall and the pulses that capture a rise
proc nivora::char::output_rises {entry} {
    set kind [dict get $entry kind]
    set edge [dict get $entry edge]
    if {$kind eq "pulse"} {
        return [expr {[dict get $entry capture] eq "rise"}]
    }
    return [expr {($kind eq "setup") == ($edge eq "rise")}]
}

proc nivora::char::constraint_trial {context entry} {
    variable lead
    set vdd [dict get $context vdd]
    set fast [seconds [ramp 0.01]]
    set clock [dict get $context clock]
    set data [dict get $context data]
    set rises [output_rises $entry]
    set limit limit_[limit_stage $entry][expr {$rises ? "rise" : "fall"}]_[dict get $entry clock]
    set searched [search_slews]
    set clock_ramp [ramp [lindex $searched [dict get $entry clock]]]
    set half_clock [seconds [expr {$clock_ramp / 2.0}]]
    set change [seconds [prepare_time $context data]]
    set change_end [seconds [expr {[prepare_time $context data] + [ramp 0.01]}]]
    set kind [dict get $entry kind]

    if {$kind eq "pulse"} {
        # A pulse shorter than the full ramp is a triangle, whose 50% points
        # still lie x apart.
        set before [expr {$rises ? 0 : $vdd}]
        set data_wave [pwl [list 0 $before $change $before $change_end [expr {$vdd - $before}]]]
        set start [expr {[prepare_time $context data] + [ramp 0.01] + $lead}]
        if {[dict get $entry edge] eq "high"} {
            set prefix [nanoseconds [concat [prepare_wave $context] [dict get [capture_pulses $context $start] points]]]
            set lines [list "let t_a = t_edge - $half_clock" "if x < [seconds $clock_ramp]" \
                "let t_b = t_edge + x / 2" "let t_c = t_edge + x + $half_clock" \
                "let peak = $vdd * (0.5 + x / [seconds [expr {2.0 * $clock_ramp}]])" \
                "alter @v$clock\[pwl\] = [pwl [list {*}$prefix {$&t_a} 0 {$&t_b} {$&peak} {$&t_c} 0]]" \
                "else" \
                "let t_b = t_edge + $half_clock" "let t_c = t_edge + x - $half_clock" \
                "let t_d = t_edge + x + $half_clock" \
                "alter @v$clock\[pwl\] = [pwl [list {*}$prefix {$&t_a} 0 {$&t_b} $vdd {$&t_c} $vdd {$&t_d} 0]]" \
                "end"]
        } else {
            set later [dict get [capture_pulses $context $start 1] points]
            set prefix [nanoseconds [concat [prepare_wave $context [expr {$later eq {}}]] $later]]
            set lines [list "let t_a = t_edge - x - $half_clock" "if x < [seconds $clock_ramp]" \
                "let t_b = t_edge - x / 2" "let t_c = t_edge + $half_clock" \
                "let peak = $vdd * (0.5 - x / [seconds [expr {2.0 * $clock_ramp}]])" \
                "alter @v$clock\[pwl\] = [pwl [list {*}$prefix {$&t_a} $vdd {$&t_b} {$&peak} {$&t_c} $vdd]]" \
                "else" \
                "let t_b = t_edge - x + $half_clock" "let t_c = t_edge - $half_clock" \
                "let t_d = t_edge + $half_clock" \
                "alter @v$clock\[pwl\] = [pwl [list {*}$prefix {$&t_a} $vdd {$&t_b} 0 {$&t_c} 0 {$&t_d} $vdd]]" \
                "end"]
        }
        lappend lines {*}[trial_lines $context [list $data $data_wave] $rises $limit]
        return [dict create setup {} trial $lines limit $limit]
    }

    # Q starts at the opposite of the level that the edge captures
    set data_ramp [ramp [lindex $searched [dict get $entry data]]]
    set half_data [seconds [expr {$data_ramp / 2.0}]]
    set captured [expr {$rises ? $vdd : 0}]
    set before [expr {$rises ? 0 : $vdd}]
    set clock_wave [pwl [list {*}[nanoseconds [prepare_wave $context]] {$&t_a} 0 {$&t_b} $vdd]]
    set setup [list "let t_a = t_edge - $half_clock" "let t_b = t_edge + $half_clock" \
        "alter @v$clock\[pwl\] = $clock_wave"]
    if {$kind eq "setup"} {
        set lines [list "let t_c = t_edge - x - $half_data" "let t_d = t_edge - x + $half_data"]
        set data_wave [pwl [list 0 $before {$&t_c} $before {$&t_d} $captured]]
    } else {
        set lines [list "let t_c = t_edge + x - $half_data" "let t_d = t_edge + x + $half_data"]
        set data_wave [pwl [list 0 $before $change $before $change_end $captured \
            {$&t_c} $captured {$&t_d} $before]]
    }
    lappend lines {*}[trial_lines $context [list $data $data_wave] $rises $limit]
    return [dict create setup $setup trial $lines limit $limit]
}

# CLOCK TO Q TRANSIENT
# The first clock pulse sets Q low with D low. D then rises, the measured
# edge at t1 gives Q rising, D falls and the edge at t2 gives Q falling.
# The time step is capped at a fiftieth of the output's scale and at least
# at floor, which the tables take and the reference delays do not.
proc nivora::char::clock_to_q_lines {context slew load {floor 0}} {
    variable lead
    set vdd [dict get $context vdd]
    set clock [dict get $context clock]
    set data [dict get $context data]
    set fast [ramp 0.01]
    set clock_ramp [ramp $slew]
    set window [flop_window $slew $load]
    set change [prepare_time $context data]
    set taken [capture_pulses $context [expr {$change + $fast + $lead}]]
    set first [expr {max([prepare_time $context from] + [flop_window 0.01 $load], [dict get $taken end])}]
    set clock_down [expr {$first + $window}]
    set data_down [expr {$clock_down + $fast + 0.02}]
    set released [capture_pulses $context [expr {max($data_down + $fast + $lead, $clock_down + [dict get $context recover])}]]
    set second [dict get $released end]
    set stop [expr {$second + $window}]
    set clock_wave [list {*}[prepare_wave $context] {*}[dict get $taken points] \
        $first 0 [expr {$first + $clock_ramp}] $vdd $clock_down $vdd [expr {$clock_down + $fast}] 0 \
        {*}[dict get $released points] $second 0 [expr {$second + $clock_ramp}] $vdd]
    set data_wave [list 0 0 $change 0 [expr {$change + $fast}] $vdd \
        $data_down $vdd [expr {$data_down + $fast}] 0]
    set step [expr {max((0.05 + 5.0 * $load) / 50.0, $floor)}]
    set lines [list "alter @v$clock\[pwl\] = [pwl [nanoseconds $clock_wave]]" \
        "alter @v$data\[pwl\] = [pwl [nanoseconds $data_wave]]" \
        "alter [dict get $context load_element] [format_number $load]p" \
        "tran [seconds $step] [seconds $stop] 0 [seconds $step]" "let transients = transients + 1"]
    return [dict create lines $lines edges [dict create rise $first fall $second] window $window]
}

# A list of alternating times (ns) and levels, with the times in seconds
proc nivora::char::nanoseconds {points} {
    set converted {}
    foreach {time value} $points {
        lappend converted [seconds $time] $value
    }
    return $converted
}

proc nivora::char::clock_to_q_measures {context key edges window} {
    set vdd [dict get $context vdd]
    set clock [dict get $context clock]
    set output [dict get $context output]
    set middle [format_number [expr {$vdd / 2.0}]]
    set lower [format_number [expr {0.2 * $vdd}]]
    set upper [format_number [expr {0.8 * $vdd}]]
    set lines {}
    dict for {edge start} $edges {
        set from [seconds $start]
        set to [seconds [expr {$start + $window}]]
        lappend lines {*}[measure_lines delay_$edge/$key trig v($clock) val=$middle td=$from rise=1 \
            targ v($output) val=$middle td=$from $edge=1]
        if {$edge eq "rise"} {
            lappend lines {*}[measure_lines slew_$edge/$key trig v($output) val=$lower td=$from rise=1 \
                targ v($output) val=$upper td=$from rise=1]
        } else {
            lappend lines {*}[measure_lines slew_$edge/$key trig v($output) val=$upper td=$from fall=1 \
                targ v($output) val=$lower td=$from fall=1]
        }
        lappend lines {*}[measure_lines start_$edge/$key find v($output) at=$from]
        lappend lines {*}[measure_lines settled_$edge/$key find v($output) at=[seconds [expr {$start + $window - 0.001}]]]
        lappend lines {*}[measure_lines supply_$edge/$key integ i(vvpwr) from=$from to=$to]
    }
    return $lines
}

# INPUT PIN TRANSIENTS
# The clock toggles with Q held, once with D and Q low and once with both
# high; the deck takes both. D toggles with CLK low, so the master follows.
proc nivora::char::clock_pin_lines {context slew load key} {
    set vdd [dict get $context vdd]
    set clock [dict get $context clock]
    set data [dict get $context data]
    set fast [ramp 0.01]
    set clock_ramp [ramp $slew]
    set window [flop_window $slew $load]
    set settle [flop_window 0.01 $load]
    set rise_low [expr {[prepare_time $context from] + $settle}]
    set fall_low [expr {$rise_low + $window}]
    set data_up [expr {$fall_low + $window}]
    set taken [capture_pulses $context [expr {$data_up + $fast + 0.3}]]
    set capture [dict get $taken end]
    set fall_high [expr {$capture + $settle}]
    set rise_high [expr {$fall_high + $window}]
    set stop [expr {$rise_high + $window}]
    set clock_wave [list {*}[prepare_wave $context] \
        $rise_low 0 [expr {$rise_low + $clock_ramp}] $vdd $fall_low $vdd [expr {$fall_low + $clock_ramp}] 0 \
        {*}[dict get $taken points] $capture 0 [expr {$capture + $fast}] $vdd \
        $fall_high $vdd [expr {$fall_high + $clock_ramp}] 0 $rise_high 0 [expr {$rise_high + $clock_ramp}] $vdd]
    set data_wave [list 0 0 $data_up 0 [expr {$data_up + $fast}] $vdd]
    set step [expr {min($clock_ramp / 10.0, 0.005)}]
    set lines [list "alter @v$clock\[pwl\] = [pwl [nanoseconds $clock_wave]]" \
        "alter @v$data\[pwl\] = [pwl [nanoseconds $data_wave]]" \
        "alter [dict get $context load_element] [format_number $load]p" \
        "tran [seconds $step] [seconds $stop] 0 [seconds $step]" "let transients = transients + 1"]
    foreach {edge state start} [list rise 0 $rise_low fall 0 $fall_low fall 1 $fall_high rise 1 $rise_high] {
        set from [seconds $start]
        set to [seconds [expr {$start + $window}]]
        lappend lines {*}[measure_lines clock_supply_$edge/$state/$key integ i(vvpwr) from=$from to=$to]
        lappend lines {*}[measure_lines clock_pin_$edge/$state/$key integ i(v$clock) from=$from to=$to]
        lappend lines {*}[measure_lines clock_held_$edge/$state/$key find v([dict get $context output]) \
            at=[seconds [expr {$start + $window - 0.001}]]]
    }
    lappend lines "destroy all"
    return $lines
}

proc nivora::char::data_pin_lines {context slew load key} {
    set vdd [dict get $context vdd]
    set clock [dict get $context clock]
    set data [dict get $context data]
    set fast [ramp 0.01]
    set data_ramp [ramp $slew]
    set window [flop_window $slew $load]
    set rise [expr {[prepare_time $context from] + [flop_window 0.01 $load]}]
    set fall [expr {$rise + $window}]
    set stop [expr {$fall + $window}]
    set clock_wave [prepare_wave $context]
    set data_wave [list 0 0 $rise 0 [expr {$rise + $data_ramp}] $vdd $fall $vdd [expr {$fall + $data_ramp}] 0]
    set step [expr {min($data_ramp / 10.0, 0.005)}]
    set lines [list "alter @v$clock\[pwl\] = [pwl [nanoseconds $clock_wave]]" \
        "alter @v$data\[pwl\] = [pwl [nanoseconds $data_wave]]" \
        "tran [seconds $step] [seconds $stop] 0 [seconds $step]" "let transients = transients + 1"]
    foreach {edge start} [list rise $rise fall $fall] {
        set from [seconds $start]
        set to [seconds [expr {$start + $window}]]
        lappend lines {*}[measure_lines data_supply_$edge/$key integ i(vvpwr) from=$from to=$to]
        lappend lines {*}[measure_lines data_pin_$edge/$key integ i(v$data) from=$from to=$to]
        lappend lines {*}[measure_lines data_held_$edge/$key find v([dict get $context output]) \
            at=[seconds [expr {$start + $window - 0.001}]]]
    }
    lappend lines "destroy all"
    return $lines
}

# LEAKAGE
# An operating point can't hold a latch state, so one transient walks
# through the eight states of CLK, D and Q (the fifth entry only sets up
# the sixth) and holds each for a long time.
proc nivora::char::leakage_states {} {
    return {
        {CLK 1 D 0 Q 0} {CLK 1 D 1 Q 0} {CLK 0 D 1 Q 0} {CLK 0 D 0 Q 0}
        {CLK 0 D 1 Q 0} {CLK 1 D 1 Q 1} {CLK 1 D 0 Q 1} {CLK 0 D 0 Q 1} {CLK 0 D 1 Q 1}
    }
}

# The walk through the states, each with a flag for whether it is measured.
# A cell of several stages first clocks D low through every stage, and
# takes one more pulse for each later stage before Q rises.
proc nivora::char::leakage_walk {stages} {
    set walk {}
    for {set k 1} {$k < $stages} {incr k} {
        lappend walk {{CLK 1 D 0 Q -} 0} {{CLK 0 D 0 Q -} 0}
    }
    set index 0
    foreach state [leakage_states] {
        if {$index == 5} {
            for {set k 1} {$k < $stages} {incr k} {
                lappend walk {{CLK 1 D 1 Q 0} 0} {{CLK 0 D 1 Q 0} 0}
            }
        }
        lappend walk [list $state [expr {$index != 4}]]
        incr index
    }
    return $walk
}

proc nivora::char::leakage_key {pins state} {
    return [join [list "[dict get $pins clock]=[dict get $state CLK]" \
        "[dict get $pins data]=[dict get $state D]" "[dict get $pins output]=[dict get $state Q]"] ,]
}

# A node charged by subthreshold current settles roughly as 1/t, and after
# 20 ns it still reads as about 1 nA against a few pA at rest. Each state is
# therefore held for the hold time (ns), with Gear integration because the
# trapezoidal rule still rings 40 ns after a 17 ps edge once the steps grow.
# The current is averaged over the last quarter of each hold.
proc nivora::char::leakage_lines {context pins hold} {
    set stages [dict get $context stages]
    set vdd [dict get $context vdd]
    set clock [dict get $context clock]
    set data [dict get $context data]
    set fast [ramp 0.01]
    set waves [dict create CLK {} D {}]
    set previous {CLK 0 D 0}
    set time 0.05
    set measures {}
    foreach step [leakage_walk $stages] {
        lassign $step state measured
        foreach pin {CLK D} {
            set level [dict get $previous $pin]
            set next [dict get $state $pin]
            if {[dict get $waves $pin] eq {}} {
                dict lappend waves $pin 0 [expr {$level ? $vdd : 0}]
            }
            if {$next != $level} {
                dict lappend waves $pin $time [expr {$level ? $vdd : 0}] [expr {$time + $fast}] [expr {$next ? $vdd : 0}]
            }
        }
        set previous $state
        set end [expr {$time + $hold}]
        if {$measured} {
            lappend measures [list leakage/[leakage_key $pins $state] [expr {$end - $hold / 4.0}] $end]
        }
        set time $end
    }

    set lines [list "option method=gear" \
        "alter @v$clock\[pwl\] = [pwl [nanoseconds [dict get $waves CLK]]]" \
        "alter @v$data\[pwl\] = [pwl [nanoseconds [dict get $waves D]]]" \
        "tran [seconds 0.01] [seconds $time] 0 [seconds [expr {$hold / 10.0}]]" "let transients = transients + 1"]
    foreach measure $measures {
        lassign $measure key from to
        lappend lines {*}[measure_lines $key avg i(vvpwr) from=[seconds $from] to=[seconds $to]]
        lappend lines {*}[measure_lines held_$key find v([dict get $context output]) at=[seconds [expr {$to - 0.001}]]]
    }
    lappend lines "destroy all"
    return $lines
}

# DECK
proc nivora::char::sequential_deck {cell recipe corner_name netlist {seeds {}}} {
    variable slews
    variable loads
    variable nominal
    variable pushout
    variable trial_step
    variable table_step
    variable leakage_hold
    set corner [corner $corner_name]
    set vdd [dict get $corner vdd]
    set full nivora__$cell
    set ports [recipe_ports $netlist $full $recipe]
    set pins [flop_pins $recipe]
    set load [lindex $loads [dict get $nominal load]]
    set output [string tolower [dict get $pins output]]
    set stages [dict get $pins stages]
    set context [dict create vdd $vdd clock [string tolower [dict get $pins clock]] \
        data [string tolower [dict get $pins data]] output $output load_element c$output \
        observe xdut.[string tolower [dict get $pins observe]] stages $stages recover 0 \
        prepare [prepare_plan $stages [flop_window 0.01 $load]] settle [flop_window 0.01 $load] \
        trial_step $trial_step]
    set first [first_stage $context]

    set lines [list "* $full at [corner_label $corner_name]: written by char/char.tcl"]
    lappend lines {*}[model_lines $corner_name]
    lappend lines ".temp [dict get $corner temp]" ".param vdd=$vdd" ".include $netlist"

    # FIXTURE
    set nodes {}
    foreach port $ports {
        switch -- [lindex [dict get $recipe ports $port] 1] {
            power { lappend nodes vpwr }
            ground { lappend nodes vgnd }
            default { lappend nodes [string tolower $port] }
        }
    }
    lappend lines "Xdut [join $nodes { }] $full" "Vvpwr vpwr 0 $vdd" "Vvgnd vgnd 0 0"
    foreach pin {clock data} {
        set node [dict get $context $pin]
        lappend lines "V$node $node 0 pwl(0 0 1n 0)"
    }
    lappend lines "C[dict get $context output] [dict get $context output] 0 [format_number $load]p"

    # VECTORS
    # Vectors made before the first analysis live in the const plot, so
    # they outlast the "destroy all" after each transient.
    set plan [seeded_plan [bisection_plan $stages] $seeds]
    set persistent {transients retries reached x low high verdict delay t_edge t_start t_stop t_end t_a t_b t_c t_d peak
        span tried busy fresh low_tried high_tried low_delay high_delay low_weight high_weight kept halve before
        low_gap high_gap aim reach_low reach_high outward}
    set watched [list {} reference $first]
    if {$stages > 1} {
        lappend watched last_ reference_last $context
    }
    set searched [search_slews]
    for {set i 0} {$i < [llength $searched]} {incr i} {
        foreach {stage - -} $watched {
            lappend persistent limit_${stage}rise_$i limit_${stage}fall_$i
        }
    }
    foreach entry $plan {
        lappend persistent res_[vector_name [dict get $entry name]]
    }
    lappend lines ".control" "set noaskquit" "option reltol=1e-4 method=gear" "shell rm -f table.txt"
    foreach vector $persistent {
        lappend lines "let $vector = 0"
    }

    variable measure_count 0
    variable planned {}
    variable measured {}

    # CLOCK TO Q
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set run [clock_to_q_lines $context [lindex $slews $i] [lindex $loads $j] $table_step]
            lappend lines {*}[dict get $run lines]
            lappend lines {*}[clock_to_q_measures $context $i/$j [dict get $run edges] [dict get $run window]]
            lappend lines "destroy all"
        }
    }

    # REFERENCE DELAYS
    # Clock-to-Q with long setup and hold at each constraint slew and the
    # nominal load; the limits are the push-out over them.
    foreach {stage reference watch} $watched {
        for {set i 0} {$i < [llength $searched]} {incr i} {
            set run [clock_to_q_lines $watch [lindex $searched $i] $load]
            lappend lines {*}[dict get $run lines]
            lappend lines {*}[clock_to_q_measures $watch $reference/$i [dict get $run edges] [dict get $run window]]
            foreach edge {rise fall} {
                lappend lines "let limit_$stage${edge}_$i = $pushout * [dict get $measured delay_$edge/$reference/$i]"
            }
            lappend lines "destroy all"
        }
    }

    # BISECTIONS
    set searches {}
    foreach entry $plan {
        set watch [expr {[limit_stage $entry] eq "" ? $first : $context}]
        set parts [constraint_trial $watch $entry]
        lappend lines {*}[bisection_lines $entry [concat [constraint_setup $watch $entry] [dict get $parts setup]] \
            [dict get $parts trial] [dict get $parts limit]]
        lappend searches [dict get $entry name]
    }

    # INPUT PINS
    for {set i 0} {$i < [llength $slews]} {incr i} {
        lappend lines {*}[clock_pin_lines $context [lindex $slews $i] $load $i]
        lappend lines {*}[data_pin_lines $context [lindex $slews $i] $load $i]
    }

    # LEAKAGE
    # gmin comes down from 1e-12 S, which would read as more leakage than
    # the devices' own, and abstol with it, so a few pA resolve.
    lappend lines "option gmin=1e-15 abstol=1e-16"
    lappend lines {*}[leakage_lines $context $pins $leakage_hold]

    lappend lines "echo \"transients \$&transients\" >> table.txt" "echo \"retries \$&retries\" >> table.txt" \
        "quit" ".endc" ".end"
    lappend planned transients retries
    set transients [expr {[llength $slews] * [llength $loads] + [llength $watched] / 3 * [llength $searched] \
        + 2 * [llength $slews] + 1}]
    return [dict create text "[join $lines \n]\n" keys $planned transients $transients searches $searches]
}

# TABLE CHECKS
# Each search writes its count of trials, and the keys are matched against
# that count, so a search that stopped short or ran long is named as such.
# A search that met its bound of trials, or whose pulse passed at the
# least width, fails the job.
proc nivora::char::read_sequential_table {path deck} {
    variable trial_bound
    set table [parse_table $path]
    set keys [dict get $deck keys]
    foreach name [dict get $deck searches] {
        foreach flag {unfinished floor} reason [list "met the bound of $trial_bound trials" \
                "passed at the least pulse width of 6 ps"] {
            if {[dict exists $table $name/$flag]} {
                error "nivora::char: $path: the search $name $reason"
            }
        }
        if {![dict exists $table $name/trials]} {
            error "nivora::char: $path lacks $name/trials"
        }
        set count [dict get $table $name/trials]
        if {![string is integer -strict $count] || $count < 1 || $count > $trial_bound} {
            error "nivora::char: $path gives $name $count trials, outside 1 to $trial_bound"
        }
        lappend keys {*}[search_keys $name $count]
    }
    return [check_keys $path $table $keys]
}

# Transients of the job: the fixed ones and every trial of every search
proc nivora::char::planned_transients {deck table} {
    set count [dict get $deck transients]
    foreach name [dict get $deck searches] {
        incr count [dict get $table $name/trials]
    }
    return $count
}

# The least passing offset of one search, in ns. There must be a pass and a
# fail, every passing offset must lie above every failing one, and the least
# pass must lie within the resolution of the greatest fail.
proc nivora::char::bisection_result {table name} {
    variable resolution
    set passing {}
    set failing {}
    if {![dict exists $table $name/trials]} {
        error "nivora::char: the table lacks $name/trials"
    }
    foreach label [range 1 [dict get $table $name/trials]] {
        foreach part {offset verdict} {
            if {![dict exists $table $name/$part/$label]} {
                error "nivora::char: the table lacks $name/$part/$label"
            }
        }
        set offset [dict get $table $name/offset/$label]
        set verdict [dict get $table $name/verdict/$label]
        if {$verdict != 0 && $verdict != 1} {
            error "nivora::char: $name/verdict/$label is $verdict, neither 0 nor 1"
        }
        if {$verdict} {
            lappend passing $offset
        } else {
            lappend failing $offset
        }
    }
    foreach {list word} [list $passing pass $failing fail] {
        if {$list eq {}} {
            error "nivora::char: $name has no $word among its trials"
        }
    }
    set least [tcl::mathfunc::min {*}$passing]
    set greatest [tcl::mathfunc::max {*}$failing]
    set window [format "%.4g ns and %.4g ns" [expr {$greatest / 1e-9}] [expr {$least / 1e-9}]]
    if {$greatest >= $least} {
        error "nivora::char: $name fails at [format %.4g [expr {$greatest / 1e-9}]] ns above a pass at [format %.4g [expr {$least / 1e-9}]] ns"
    }
    if {($least - $greatest) / 1e-9 > $resolution + 1e-6} {
        error "nivora::char: $name ends between $window, wider than the resolution of [expr {$resolution * 1000}] ps"
    }
    return [expr {$least / 1e-9}]
}

# REDUCTION
proc nivora::char::check_level {what measured expected vdd} {
    if {abs($measured - $expected) > 0.02 * $vdd} {
        error "nivora::char: $what ($measured V against $expected V)"
    }
}

proc nivora::char::reduce_sequential {recipe corner_name table searches} {
    variable slews
    variable loads
    variable nominal
    set searched [search_slews]
    set vdd [dict get [corner $corner_name] vdd]
    set pins [flop_pins $recipe]
    set clock [dict get $pins clock]
    set data [dict get $pins data]
    set output [dict get $pins output]
    set load [lindex $loads [dict get $nominal load]]
    set result [dict create arcs {} capacitance {} leakage {}]

    # LEAKAGE
    set total 0.0
    foreach state [leakage_states] {
        set key [leakage_key $pins $state]
        if {[dict exists $result leakage $key]} {
            continue
        }
        check_level "$output did not hold its state for leakage $key" [dict get $table held_leakage/$key] \
            [expr {[dict get $state Q] ? $vdd : 0.0}] $vdd
        set watts [expr {-[dict get $table leakage/$key] * $vdd}]
        if {$watts <= 0} {
            error "nivora::char: leakage $key is $watts W, not positive"
        }
        dict set result leakage $key [expr {$watts / 1e-9}]
        set total [expr {$total + $watts / 1e-9}]
    }
    dict set result cell_leakage [expr {$total / [dict size [dict get $result leakage]]}]

    # INPUT PINS
    # The clock figures are the mean of its two held states. A rising pin
    # draws charge from its driver, so its charge is negative.
    set pin_power [dict create]
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set window [expr {[flop_window [lindex $slews $i] $load] * 1e-9}]
        foreach edge {rise fall} {
            set after [expr {$edge eq "rise" ? 1 : 0}]
            set energies {}
            set charges {}
            foreach state {0 1} {
                set level [expr {$state ? $vdd : 0.0}]
                check_level "$output moved while $clock ${edge}s with $data=$state at slew [lindex $slews $i] ns" \
                    [dict get $table clock_held_$edge/$state/$i] $level $vdd
                set leakage [leakage_watts $result "$clock=$after,$data=$state,$output=$state"]
                lappend energies [expr {-$vdd * [dict get $table clock_supply_$edge/$state/$i] - $leakage * $window}]
                lappend charges [dict get $table clock_pin_$edge/$state/$i]
            }
            dict set pin_power $clock ${edge}_power $i [expr {([lindex $energies 0] + [lindex $energies 1]) / 2.0 / 1e-12}]
            if {$i == [dict get $nominal slew]} {
                set charge [expr {([lindex $charges 0] + [lindex $charges 1]) / 2.0}]
                dict set result capacitance $clock $edge [expr {($edge eq "rise" ? -$charge : $charge) / $vdd / 1e-12}]
            }

            check_level "$output moved while $data ${edge}s at slew [lindex $slews $i] ns" \
                [dict get $table data_held_$edge/$i] 0.0 $vdd
            set leakage [leakage_watts $result "$clock=0,$data=$after,$output=0"]
            set energy [expr {-$vdd * [dict get $table data_supply_$edge/$i] - $leakage * $window}]
            dict set pin_power $data ${edge}_power $i [expr {$energy / 1e-12}]
            if {$i == [dict get $nominal slew]} {
                set charge [dict get $table data_pin_$edge/$i]
                dict set result capacitance $data $edge [expr {($edge eq "rise" ? -$charge : $charge) / $vdd / 1e-12}]
            }
        }
    }
    dict set pin_power $data when "!$clock"
    dict set result pin_power $pin_power

    # CLOCK TO Q
    # A tool adds the clock pin's own rise energy to every edge, so the arc
    # keeps only what the edge costs beyond it when Q switches.
    set tables [dict create]
    set points {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            lappend points $i/$j [lindex $slews $i] [lindex $loads $j]
        }
    }
    set references [expr {[dict get $pins stages] > 1 ? {reference reference_last} : {reference}}]
    foreach reference $references {
        for {set i 0} {$i < [llength $searched]} {incr i} {
            lappend points $reference/$i [lindex $searched $i] $load
        }
    }
    foreach {point slew point_load} $points {
        foreach edge {rise fall} {
            set high [expr {$edge eq "rise" ? $vdd : 0.0}]
            set low [expr {$vdd - $high}]
            set where "at slew $slew ns, load $point_load pF"
            check_level "$output was not settled before the clock edge for its $edge $where" \
                [dict get $table start_$edge/$point] $low $vdd
            check_level "$output did not settle after its $edge $where" \
                [dict get $table settled_$edge/$point] $high $vdd
        }
        if {[string match reference* $point]} {
            continue
        }
        lassign [split $point /] i j
        set window [expr {[flop_window $slew $point_load] * 1e-9}]
        set clock_energy [expr {[dict get $pin_power $clock rise_power $i] * 1e-12}]
        foreach edge {rise fall} state {1 0} {
            set leakage [leakage_watts $result "$clock=1,$data=$state,$output=$state"]
            set energy [expr {-$vdd * [dict get $table supply_$edge/$point] - $leakage * $window - $clock_energy}]
            if {$edge eq "rise"} {
                set energy [expr {$energy - $point_load * 1e-12 * $vdd * $vdd}]
            }
            dict set tables cell_$edge $i $j [expr {[dict get $table delay_$edge/$point] / 1e-9}]
            dict set tables ${edge}_transition $i $j [expr {[dict get $table slew_$edge/$point] / 1e-9}]
            dict set tables ${edge}_power $i $j [expr {$energy / 1e-12}]
        }
    }
    dict lappend result arcs [dict create output $output input $clock sense non_unate type rising_edge \
        sides {{}} tables $tables]

    # SETUP, HOLD AND PULSE WIDTH
    set constraints [dict create]
    set pulse [dict create]
    set widths [dict create]
    foreach name $searches {
        set value [bisection_result $table $name]
        set parts [split $name /]
        switch -- [lindex $parts 0] {
            setup_rise { dict set constraints setup_rising rise_constraint [lindex $parts 1] [lindex $parts 2] $value }
            setup_fall { dict set constraints setup_rising fall_constraint [lindex $parts 1] [lindex $parts 2] $value }
            hold_rise { dict set constraints hold_rising rise_constraint [lindex $parts 1] [lindex $parts 2] $value }
            hold_fall { dict set constraints hold_rising fall_constraint [lindex $parts 1] [lindex $parts 2] $value }
            pulse_high_rise - pulse_high_fall - pulse_high_rise_last - pulse_high_fall_last {
                dict lappend widths rise_constraint/[lindex $parts 1] $value
            }
            pulse_low_rise - pulse_low_fall - pulse_low_rise_last - pulse_low_fall_last {
                dict lappend widths fall_constraint/[lindex $parts 1] $value
            }
            default { error "nivora::char: no table takes the bisection $name" }
        }
    }
    dict for {key values} $widths {
        lassign [split $key /] edge index
        dict set pulse $edge $index [tcl::mathfunc::max {*}$values]
    }

    # Each table is raised where it would interpolate short of a midpoint.
    # The results on the search grid are kept beside the tables.
    dict set result searched [dict create constraints $constraints pulse $pulse]
    set raised [dict create]
    dict for {type groups} $constraints {
        dict for {group values} $groups {
            lassign [guard_grid $values] published raise
            dict set constraints $type $group $published
            dict set raised $type $group $raise
        }
    }
    dict for {group values} $pulse {
        lassign [guard_line $values] published raise
        dict set pulse $group $published
        dict set raised min_pulse_width $group $raise
    }
    dict set result constraints $constraints
    dict set result pulse $pulse
    dict set result raised $raised
    return $result
}

# INTERPOLATION GUARD
# A tool reads a constraint between index points by linear interpolation,
# and where the cell's need bends away from the straight line the value
# read there is short. Every point midway between index neighbours is
# searched as well, and each index point is raised by the greatest
# shortfall at a midpoint of the squares (or intervals) it bounds. Every
# corner of a square then rises by at least that square's shortfall, so the
# value interpolated at each searched midpoint is no less than its result.
# Results come on the search grid, point i of which is index point i / 2
# when i is even; the tables and the raises come back on the index.
proc nivora::char::guard_line {values} {
    set count [dict size $values]
    if {$count < 3 || $count % 2 == 0} {
        error "nivora::char: a pulse table of $count searches is not an index with its midpoints"
    }
    set points [expr {($count + 1) / 2}]
    set short [lrepeat $points 0.0]
    for {set k 0} {$k < $points - 1} {incr k} {
        set low [dict get $values [expr {2 * $k}]]
        set high [dict get $values [expr {2 * $k + 2}]]
        set gap [expr {[dict get $values [expr {2 * $k + 1}]] - ($low + $high) / 2.0}]
        foreach end [list $k [expr {$k + 1}]] {
            lset short $end [expr {max([lindex $short $end], $gap)}]
        }
    }
    set published [dict create]
    set raise [dict create]
    for {set k 0} {$k < $points} {incr k} {
        dict set published $k [expr {[dict get $values [expr {2 * $k}]] + [lindex $short $k]}]
        dict set raise $k [lindex $short $k]
    }
    return [list $published $raise]
}

proc nivora::char::guard_grid {values} {
    set count [dict size $values]
    if {$count < 3 || $count % 2 == 0 || [llength [lsort -unique [lmap row [dict values $values] {dict size $row}]]] != 1
            || [dict size [lindex [dict values $values] 0]] != $count} {
        error "nivora::char: a constraint table of $count rows is not an index with its midpoints on both axes"
    }
    set points [expr {($count + 1) / 2}]
    set short [lrepeat $points [lrepeat $points 0.0]]
    for {set i 0} {$i < $points - 1} {incr i} {
        for {set j 0} {$j < $points - 1} {incr j} {
            # Corners of the square, and its four edge midpoints and centre
            set corners [lmap {a b} [list $i $j [expr {$i + 1}] $j $i [expr {$j + 1}] [expr {$i + 1}] [expr {$j + 1}]] {
                dict get $values [expr {2 * $a}] [expr {2 * $b}]
            }]
            lassign $corners c00 c10 c01 c11
            set gap 0.0
            foreach {a b interpolated} [list \
                    [expr {2 * $i + 1}] [expr {2 * $j}] [expr {($c00 + $c10) / 2.0}] \
                    [expr {2 * $i + 1}] [expr {2 * $j + 2}] [expr {($c01 + $c11) / 2.0}] \
                    [expr {2 * $i}] [expr {2 * $j + 1}] [expr {($c00 + $c01) / 2.0}] \
                    [expr {2 * $i + 2}] [expr {2 * $j + 1}] [expr {($c10 + $c11) / 2.0}] \
                    [expr {2 * $i + 1}] [expr {2 * $j + 1}] [expr {($c00 + $c10 + $c01 + $c11) / 4.0}]] {
                set gap [expr {max($gap, [dict get $values $a $b] - $interpolated)}]
            }
            foreach {a b} [list $i $j [expr {$i + 1}] $j $i [expr {$j + 1}] [expr {$i + 1}] [expr {$j + 1}]] {
                lset short $a $b [expr {max([lindex $short $a $b], $gap)}]
            }
        }
    }
    set published [dict create]
    set raise [dict create]
    for {set i 0} {$i < $points} {incr i} {
        for {set j 0} {$j < $points} {incr j} {
            dict set published $i $j [expr {[dict get $values [expr {2 * $i}] [expr {2 * $j}]] + [lindex $short $i $j]}]
            dict set raise $i $j [lindex $short $i $j]
        }
    }
    return [list $published $raise]
}

proc nivora::char::leakage_watts {reduced key} {
    return [expr {[dict get $reduced leakage $key] * 1e-9}]
}
