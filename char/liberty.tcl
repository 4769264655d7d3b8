proc nivora::char::lib_number {value} {
    return [format %.8f $value]
}

proc nivora::char::lib_list {values} {
    return "\"[join [lmap value $values {lib_number $value}] {, }]\""
}

proc nivora::char::lib_function {function} {
    return "([string map {* & + |} $function])"
}

proc nivora::char::table_lines {indent name template table} {
    variable slews
    variable loads
    return [grid_lines $indent $name $template $table $slews $loads]
}

# A table with one index holds one row of values
proc nivora::char::grid_lines {indent name template table first {second {}}} {
    set pad [string repeat " " $indent]
    set rows {}
    for {set i 0} {$i < [llength $first]} {incr i} {
        if {$second eq {}} {
            if {![dict exists $table $i]} {
                error "nivora::char: table $name has no entry at grid point $i"
            }
            lappend rows [dict get $table $i]
            continue
        }
        set row {}
        for {set j 0} {$j < [llength $second]} {incr j} {
            if {![dict exists $table $i $j]} {
                error "nivora::char: table $name has no entry at grid point $i $j"
            }
            lappend row [dict get $table $i $j]
        }
        lappend rows [lib_list $row]
    }
    set lines [list "$pad$name (\"$template\") \{" "$pad    index_1([lib_list $first]);"]
    if {$second eq {}} {
        lappend lines "$pad    values([lib_list $rows]);"
    } else {
        lappend lines "$pad    index_2([lib_list $second]);" \
            "$pad    values([join $rows ", \\\n$pad        "]);"
    }
    lappend lines "$pad\}"
    return $lines
}

# The constraint templates are named by their count of index points
proc nivora::char::constraint_template {} {
    variable constraint_slews
    set count [llength $constraint_slews]
    return constraint_${count}x$count
}

proc nivora::char::pulse_template {} {
    variable constraint_slews
    return pulse_[llength $constraint_slews]
}

# HEADER
# The constraint and pin energy templates go in only with a sequential cell,
# so a library of logic cells stays as it was.
proc nivora::char::liberty_header {corner_name {sequential 0}} {
    variable slews
    variable loads
    variable thresholds
    variable constraint_slews
    set corner [corner $corner_name]
    set vdd [format %.2f [dict get $corner vdd]]
    set label [corner_label $corner_name]
    set lines [list "library (\"[liberty_name $corner_name]\") \{" \
        "    technology (cmos);" \
        "    delay_model : table_lookup;" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1mA\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    capacitive_load_unit (1, pf);" \
        "    default_cell_leakage_power : 0;" \
        "    default_fanout_load : 1;" \
        "    default_inout_pin_cap : 0;" \
        "    default_input_pin_cap : 0;" \
        "    default_output_pin_cap : 0;" \
        "    default_max_transition : [lib_number [lindex $slews end]];" \
        "    default_operating_conditions : \"$label\";" \
        "    nom_process : 1;" \
        "    nom_voltage : $vdd;" \
        "    nom_temperature : [dict get $corner temp];" \
        "    operating_conditions (\"$label\") \{" \
        "        process : 1;" \
        "        voltage : $vdd;" \
        "        temperature : [dict get $corner temp];" \
        "        tree_type : balanced_tree;" \
        "    \}" \
        "    voltage_map (VPWR, $vdd);" \
        "    voltage_map (VPB, $vdd);" \
        "    voltage_map (VGND, 0);" \
        "    voltage_map (VNB, 0);"]
    foreach edge {rise fall} {
        lappend lines "    input_threshold_pct_$edge : [expr {100 * [dict get $thresholds input]}];" \
            "    output_threshold_pct_$edge : [expr {100 * [dict get $thresholds output]}];" \
            "    slew_lower_threshold_pct_$edge : [expr {100 * [dict get $thresholds slew_lower]}];" \
            "    slew_upper_threshold_pct_$edge : [expr {100 * [dict get $thresholds slew_upper]}];"
    }
    lappend lines "    slew_derate_from_library : 1;" \
        "    lu_table_template (delay_7x7) \{" \
        "        variable_1 : input_net_transition;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1([lib_list $slews]);" \
        "        index_2([lib_list $loads]);" \
        "    \}" \
        "    power_lut_template (energy_7x7) \{" \
        "        variable_1 : input_transition_time;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1([lib_list $slews]);" \
        "        index_2([lib_list $loads]);" \
        "    \}"
    if {$sequential} {
        lappend lines "    power_lut_template (energy_7) \{" \
            "        variable_1 : input_transition_time;" \
            "        index_1([lib_list $slews]);" \
            "    \}" \
            "    lu_table_template ([constraint_template]) \{" \
            "        variable_1 : related_pin_transition;" \
            "        variable_2 : constrained_pin_transition;" \
            "        index_1([lib_list $constraint_slews]);" \
            "        index_2([lib_list $constraint_slews]);" \
            "    \}" \
            "    lu_table_template ([pulse_template]) \{" \
            "        variable_1 : related_pin_transition;" \
            "        index_1([lib_list $constraint_slews]);" \
            "    \}"
    }
    return $lines
}

# CELL
proc nivora::char::supply_pins {recipe} {
    set pins {}
    dict for {port spec} [dict get $recipe ports] {
        lassign $spec direction use
        if {$use in {power ground}} {
            dict set pins $port $use
        }
    }
    return $pins
}

# The body pin of the well that a rail of this use ties, if the cell has one
proc nivora::char::bias_pin {supplies use} {
    set well [dict get {power nwell ground pwell} $use]
    dict for {port type} [nivora::template::get body_pins] {
        if {$type eq $well && [dict exists $supplies $port]} {
            return $port
        }
    }
    return ""
}

proc nivora::char::liberty_cell {cell recipe reduced} {
    variable slews
    variable loads
    variable constraint_slews
    set full nivora__$cell
    set area [expr {[dict get $recipe sites] * [nivora::template::get site_width] * [nivora::template::get height]}]
    set lines [list "    cell (\"$full\") \{" "        area : [format %.4f $area];"]
    if {[dict exists $recipe class] && [lindex [dict get $recipe class] 1] eq "WELLTAP"} {
        lappend lines "        is_physical_only : true;" "        dont_use : true;"
    }

    # LEAKAGE
    if {[dict size [dict get $reduced leakage]] > 0} {
        lappend lines "        cell_leakage_power : [lib_number [dict get $reduced cell_leakage]];"
        dict for {state value} [dict get $reduced leakage] {
            set when [join [lmap term [split $state ,] {
                lassign [split $term =] name level
                expr {$level ? $name : "!$name"}
            }] &]
            lappend lines "        leakage_power () \{" "            value : [lib_number $value];" \
                "            when : \"$when\";" "        \}"
        }
    }

    # SUPPLIES
    # VPB and VNB are the bodies, typed as wells the way the kit types them
    set bodies [nivora::template::get body_pins]
    set supplies [supply_pins $recipe]
    dict for {port use} $supplies {
        lappend lines "        pg_pin (\"$port\") \{"
        if {[dict exists $bodies $port]} {
            lappend lines "            pg_type : [dict get $bodies $port];" \
                "            physical_connection : device_layer;"
        } else {
            lappend lines "            pg_type : primary_$use;"
            set bias [bias_pin $supplies $use]
            if {$bias ne ""} {
                lappend lines "            related_bias_pin : \"$bias\";"
            }
        }
        lappend lines "            voltage_name : \"$port\";" "        \}"
    }
    set related [list "related_power_pin : \"VPWR\";" "related_ground_pin : \"VGND\";"]

    # STATE
    set outputs [dict map {output function} [dict get $recipe function] {lib_function $function}]
    set clock {}
    set data {}
    if {[is_sequential $recipe]} {
        set pins [flop_pins $recipe]
        set clock [dict get $pins clock]
        set data [dict get $pins data]
        set state IQ
        set next $data
        for {set k 1} {$k <= [dict get $pins stages]} {incr k} {
            if {[dict get $pins stages] > 1} {
                set state IQ$k
            }
            lappend lines "        ff (\"$state\",\"${state}_N\") \{" \
                "            clocked_on : \"$clock\";" \
                "            next_state : \"$next\";" "        \}"
            set next $state
        }
        dict set outputs [dict get $pins output] $state
    }

    # INPUTS
    dict for {input capacitance} [dict get $reduced capacitance] {
        set rise [dict get $capacitance rise]
        set fall [dict get $capacitance fall]
        lappend lines "        pin (\"$input\") \{" "            direction : input;"
        if {$input eq $clock} {
            lappend lines "            clock : true;"
        }
        lappend lines "            capacitance : [lib_number [expr {($rise + $fall) / 2.0}]];" \
            "            rise_capacitance : [lib_number $rise];" \
            "            fall_capacitance : [lib_number $fall];" \
            "            max_transition : [lib_number [lindex $slews end]];"
        foreach line $related {
            lappend lines "            $line"
        }
        if {[dict exists $reduced pin_power $input]} {
            lappend lines "            internal_power () \{"
            if {[dict exists $reduced pin_power $input when]} {
                lappend lines "                when : \"[dict get $reduced pin_power $input when]\";"
            }
            foreach name {rise_power fall_power} {
                lappend lines {*}[grid_lines 16 $name energy_7 [dict get $reduced pin_power $input $name] $slews]
            }
            lappend lines "            \}"
        }
        if {$input eq $clock} {
            lappend lines "            timing () \{" "                related_pin : \"$clock\";" \
                "                timing_type : min_pulse_width;"
            foreach name {rise_constraint fall_constraint} {
                lappend lines {*}[grid_lines 16 $name [pulse_template] [dict get $reduced pulse $name] $constraint_slews]
            }
            lappend lines "            \}"
        }
        if {$input eq $data} {
            foreach type {setup_rising hold_rising} {
                lappend lines "            timing () \{" "                related_pin : \"$clock\";" \
                    "                timing_type : $type;"
                foreach name {rise_constraint fall_constraint} {
                    lappend lines {*}[grid_lines 16 $name [constraint_template] \
                        [dict get $reduced constraints $type $name] $constraint_slews $constraint_slews]
                }
                lappend lines "            \}"
            }
        }
        lappend lines "        \}"
    }

    # OUTPUTS
    dict for {output function} $outputs {
        lappend lines "        pin (\"$output\") \{" "            direction : output;" \
            "            function : \"$function\";" \
            "            max_capacitance : [lib_number [lindex $loads end]];" \
            "            power_down_function : \"(!VPWR + VGND)\";"
        foreach line $related {
            lappend lines "            $line"
        }
        foreach arc [dict get $reduced arcs] {
            if {[dict get $arc output] ne $output} {
                continue
            }
            set tables [dict get $arc tables]
            lappend lines "            timing () \{" \
                "                related_pin : \"[dict get $arc input]\";" \
                "                timing_sense : [dict get $arc sense];" \
                "                timing_type : [expr {[dict exists $arc type] ? [dict get $arc type] : "combinational"}];"
            foreach name {cell_rise rise_transition cell_fall fall_transition} {
                lappend lines {*}[table_lines 16 $name delay_7x7 [dict get $tables $name]]
            }
            lappend lines "            \}" "            internal_power () \{" \
                "                related_pin : \"[dict get $arc input]\";"
            foreach name {rise_power fall_power} {
                lappend lines {*}[table_lines 16 $name energy_7x7 [dict get $tables $name]]
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return $lines
}

# The cells go in the order given; each entry is {cell recipe reduced}.
proc nivora::char::liberty {corner_name cells generator} {
    set lines [list "/* [liberty_name $corner_name]: written by $generator from ngspice runs on the netlists of signoff extract */"]
    set sequential 0
    foreach entry $cells {
        if {[is_sequential [lindex $entry 1]]} {
            set sequential 1
        }
    }
    lappend lines {*}[liberty_header $corner_name $sequential]
    foreach entry $cells {
        lassign $entry cell recipe reduced
        lappend lines "" {*}[liberty_cell $cell $recipe $reduced]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}
