source [file join [file dirname [info script]] helpers.tcl]
source [file join $root char char.tcl]

set char_cases [file join [file dirname [info script]] cases]

# RECIPES AND TABLES
# A logic recipe with the ports in inv_1's order: Y, the inputs, supplies
proc logic_recipe {function args} {
    set ports [dict create Y {output signal}]
    foreach input $args {
        dict set ports $input {input signal}
    }
    dict set ports VPWR {inout power}
    dict set ports VGND {inout ground}
    dict set ports VPB {inout power}
    dict set ports VNB {inout ground}
    return [dict create sites 1 ports $ports function [list Y $function]]
}

proc char_deck {cell recipe corner_name} {
    set netlist [file join [scratch_dir] nivora__$cell.spice]
    nivora::char::write_file $netlist ".subckt nivora__$cell [join [dict keys [dict get $recipe ports]]]\n.ends\n"
    return [nivora::char::deck $cell $recipe $corner_name $netlist]
}

# Every key the deck plans, at a plain figure, with each output settled on
# its rail. Changes must name planned keys, so a renamed key can't slip by.
proc char_table {cell recipe corner_name {changes {}}} {
    set deck [char_deck $cell $recipe $corner_name]
    set vdd [dict get [nivora::char::corner $corner_name] vdd]
    set senses [dict create]
    foreach arc [nivora::char::arcs $recipe] {
        dict set senses [dict get $arc output]/[dict get $arc input] [dict get $arc sense]
    }
    set table [dict create]
    foreach key [dict get $deck keys] {
        lassign [split $key /] kind output input
        switch -glob -- $kind {
            delay_* { set value 5e-11 }
            slew_* { set value 6e-11 }
            supply_* { set value -2e-15 }
            pin_inrise { set value -9e-15 }
            pin_infall { set value 9e-15 }
            settled_* {
                set rises [expr {($kind eq "settled_inrise") == ([dict get $senses $output/$input] eq "positive_unate")}]
                set value [expr {$rises ? $vdd : 0.0}]
            }
            leakage { set value 1e-9 }
            transients { set value [dict get $deck transients] }
            default { error "char_table: no figure for $key" }
        }
        dict set table $key $value
    }
    dict for {key value} $changes {
        if {![dict exists $table $key]} {
            error "char_table: the deck plans no $key"
        }
        dict set table $key $value
    }
    return $table
}

proc write_lines {path lines} {
    nivora::char::write_file $path "[join $lines \n]\n"
    return $path
}

proc rounded {value {digits 6}} {
    return [format %.${digits}g $value]
}

proc fixture_reduced {} {
    return [nivora::char::read_reduced [file join $::char_cases char_inv_reduced.tcl]]
}

proc fixture_liberty {{reduced {}}} {
    if {$reduced eq {}} {
        set reduced [fixture_reduced]
    }
    set cells [list [list inv_1 [nivora::char::recipe inv_1] $reduced] \
        [list tap_1 [nivora::char::recipe tap_1] {arcs {} capacitance {} leakage {}}]]
    return [nivora::char::liberty tt $cells tests/char.test]
}

# LIBERTY AND VERILOG TEXT
# The rows of the first table called name, each a list of numbers
proc lib_rows {text name} {
    set pattern [string map [list NAME $name] {\n\s*NAME \("[a-z0-9_]+"\) \{[^\}]*\n\s*values\(([^;]*)\);}]
    if {![regexp $pattern $text -> values]} {
        error "no $name table"
    }
    return [lmap row [regexp -all -inline {"[^"]*"} $values] {regexp -all -inline {[^", ]+} $row}]
}

# The text of one cell group, up to the next cell or the end
proc lib_cell {text cell} {
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "no cell $cell"
    }
    set end [string first "\n    cell (" $text [expr {$start + 1}]]
    return [string range $text $start [expr {$end < 0 ? "end" : $end}]]
}

proc lib_attribute {text name} {
    if {![regexp -line "^\\s*$name : (\[^;\]*);\$" $text -> value]} {
        error "no attribute $name"
    }
    return $value
}

set fixture_specify {
    "    specify"
    "        (A => Y) = (0.122, 0.322);"
    "    endspecify"
}

proc verilog_model {specify} {
    set lines {
        "module nivora__inv_1 (Y, A);"
        "    output Y;"
        "    input A;"
        "    assign Y = ~A;"
    }
    lappend lines {*}$specify endmodule
    return "[join $lines \n]\n"
}

# TABLE FILE
set table_keys {delay_inrise/Y/A/0/0/0 slew_inrise/Y/A/0/0/0 transients}

test char-1 {a missing table file fails} -body {
    set path [file join [scratch_dir] table.txt]
    list [catch {nivora::char::read_table $path $table_keys} message] $message
} -match glob -result {1 {nivora::char: no table file */table.txt}}

test char-2 {a table lacking a planned key fails} -body {
    set path [write_lines [file join [scratch_dir] table.txt] {
        "delay_inrise/Y/A/0/0/0 1.5e-11"
        "transients 98"
    }]
    list [catch {nivora::char::read_table $path $table_keys} message] $message
} -match glob -result {1 {nivora::char: */table.txt lacks 1 measurement(s), the first slew_inrise/Y/A/0/0/0}}

test char-3 {a line with an empty value fails} -body {
    set path [write_lines [file join [scratch_dir] table.txt] {
        "delay_inrise/Y/A/0/0/0 1.5e-11"
        "slew_inrise/Y/A/0/0/0 "
        "transients 98"
    }]
    list [catch {nivora::char::read_table $path $table_keys} message] $message
} -match glob -result {1 {nivora::char: */table.txt line 2 is not "key value": slew_inrise/Y/A/0/0/0 }}

test char-4 {a line whose value is not a number fails} -body {
    set path [write_lines [file join [scratch_dir] table.txt] {
        "delay_inrise/Y/A/0/0/0 failed"
        "slew_inrise/Y/A/0/0/0 2.5e-11"
        "transients 98"
    }]
    list [catch {nivora::char::read_table $path $table_keys} message] $message
} -match glob -result {1 {nivora::char: */table.txt line 1 is not "key value": delay_inrise/Y/A/0/0/0 failed}}

test char-5 {a line whose value is nan fails} -body {
    set path [write_lines [file join [scratch_dir] table.txt] {
        "delay_inrise/Y/A/0/0/0 nan"
        "slew_inrise/Y/A/0/0/0 2.5e-11"
        "transients 98"
    }]
    catch {nivora::char::read_table $path $table_keys}
} -result 1

test char-6 {a line whose value is inf fails} -body {
    set path [write_lines [file join [scratch_dir] table.txt] {
        "delay_inrise/Y/A/0/0/0 1.5e-11"
        "slew_inrise/Y/A/0/0/0 inf"
        "transients 98"
    }]
    catch {nivora::char::read_table $path $table_keys}
} -result 1

test char-7 {a repeated key fails} -body {
    set path [write_lines [file join [scratch_dir] table.txt] {
        "delay_inrise/Y/A/0/0/0 1.5e-11"
        "slew_inrise/Y/A/0/0/0 2.5e-11"
        "delay_inrise/Y/A/0/0/0 1.6e-11"
        "transients 98"
    }]
    list [catch {nivora::char::read_table $path $table_keys} message] $message
} -match glob -result {1 {nivora::char: */table.txt line 3 repeats delay_inrise/Y/A/0/0/0}}

test char-8 {a key the deck did not plan fails} -body {
    set path [write_lines [file join [scratch_dir] table.txt] {
        "delay_inrise/Y/A/0/0/0 1.5e-11"
        "slew_inrise/Y/A/0/0/0 2.5e-11"
        "delay_inrise/Y/A/0/0/1 1.6e-11"
        "transients 98"
    }]
    list [catch {nivora::char::read_table $path $table_keys} message] $message
} -match glob -result {1 {nivora::char: */table.txt holds delay_inrise/Y/A/0/0/1, which the deck did not plan}}

test char-9 {a whole inv_1 table reads back as written} -body {
    set recipe [nivora::char::recipe inv_1]
    set deck [char_deck inv_1 $recipe tt]
    set table [char_table inv_1 $recipe tt]
    set lines {}
    dict for {key value} $table {
        lappend lines "$key $value"
    }
    set path [write_lines [file join [scratch_dir] table.txt] $lines]
    list [dict size $table] [expr {[nivora::char::read_table $path [dict get $deck keys]] eq $table}]
} -result {493 1}

# REDUCTION
test char-10 {a delay of 1e-11 s becomes 0.01 ns} -body {
    set table [char_table inv_1 [nivora::char::recipe inv_1] tt {delay_inrise/Y/A/0/3/4 1e-11}]
    set reduced [nivora::char::reduce [nivora::char::recipe inv_1] tt $table]
    set tables [dict get [lindex [dict get $reduced arcs] 0] tables]
    list [rounded [dict get $tables cell_fall 3 4]] [rounded [dict get $tables cell_fall 4 3]]
} -result {0.01 0.05}

test char-11 {pin charges at the nominal point become rise and fall capacitance in pF} -body {
    set table [char_table inv_1 [nivora::char::recipe inv_1] tt {
        pin_inrise/Y/A/0/2/2 -4.5e-15
        pin_infall/Y/A/0/2/2 5.4e-15
    }]
    set reduced [nivora::char::reduce [nivora::char::recipe inv_1] tt $table]
    set capacitance [dict get $reduced capacitance A]
    list [rounded [dict get $capacitance rise]] [rounded [dict get $capacitance fall]]
} -result {0.0025 0.003}

test char-12 {leakage states become nW and the cell leakage is their mean} -body {
    set table [char_table inv_1 [nivora::char::recipe inv_1] tt {
        leakage/A=0 1e-9
        leakage/A=1 3e-9
    }]
    set reduced [nivora::char::reduce [nivora::char::recipe inv_1] tt $table]
    list [dict map {state value} [dict get $reduced leakage] {rounded $value}] [rounded [dict get $reduced cell_leakage]]
} -result {{A=0 1.8 A=1 5.4} 3.6}

# At slew 1.5 ns and load 0.0005 pF the window is 2.5 + 0.5 + 0.03 = 3.03 ns.
# Output rise: 7.2e-15 - 1.8e-9 * 3.03e-9 - 5e-16 * 1.8^2 = 5.574546e-15 J
test char-13 {rise_power is supply energy less leakage and C V^2} -body {
    set table [char_table inv_1 [nivora::char::recipe inv_1] tt {
        supply_infall/Y/A/0/6/0 -4e-15
        leakage/A=0 1e-9
        leakage/A=1 3e-9
    }]
    set reduced [nivora::char::reduce [nivora::char::recipe inv_1] tt $table]
    rounded [dict get [lindex [dict get $reduced arcs] 0] tables rise_power 6 0] 7
} -result 0.005574546

# Output fall: 1.8e-15 - 5.4e-9 * 3.03e-9 = 1.783638e-15 J
test char-14 {fall_power is supply energy less leakage, with no C V^2 term} -body {
    set table [char_table inv_1 [nivora::char::recipe inv_1] tt {
        supply_inrise/Y/A/0/6/0 -1e-15
        leakage/A=0 1e-9
        leakage/A=1 3e-9
    }]
    set reduced [nivora::char::reduce [nivora::char::recipe inv_1] tt $table]
    rounded [dict get [lindex [dict get $reduced arcs] 0] tables fall_power 6 0] 7
} -result 0.001783638

test char-15 {an output 10% of vdd above ground after A rises fails, naming the edge} -body {
    set table [char_table inv_1 [nivora::char::recipe inv_1] tt {settled_inrise/Y/A/0/0/0 0.18}]
    list [catch {nivora::char::reduce [nivora::char::recipe inv_1] tt $table} message] $message
} -match glob -result {1 {nivora::char: Y did not settle after A rises at slew 0.01 ns, load 0.0005 pF (0.18 V against 0* V)}}

test char-16 {an output 10% of vdd below vdd after A falls fails, naming the edge} -body {
    set table [char_table inv_1 [nivora::char::recipe inv_1] tt {settled_infall/Y/A/0/6/6 1.62}]
    list [catch {nivora::char::reduce [nivora::char::recipe inv_1] tt $table} message] $message
} -match glob -result {1 {nivora::char: Y did not settle after A falls at slew 1.5 ns, load 0.181284 pF (1.62 V against 1.8* V)}}

test char-17 {an output 0.037 V off its rail at 1.8 V fails} -body {
    set table [char_table inv_1 [nivora::char::recipe inv_1] tt {settled_inrise/Y/A/0/0/0 0.037}]
    catch {nivora::char::reduce [nivora::char::recipe inv_1] tt $table}
} -result 1

test char-18 {an output 0.035 V off its rail at 1.8 V is taken} -body {
    set table [char_table inv_1 [nivora::char::recipe inv_1] tt {settled_inrise/Y/A/0/0/0 0.035}]
    catch {nivora::char::reduce [nivora::char::recipe inv_1] tt $table}
} -result 0

# A of a majority gate moves Y in two side states, B=0 C=1 and B=1 C=0
set majority [logic_recipe {A*B+A*C+B*C} A B C]

proc majority_figures {first second} {
    set changes {}
    foreach edge {rise fall} {
        dict set changes delay_in$edge/Y/A/0/3/4 $first
        dict set changes delay_in$edge/Y/A/1/3/4 $second
        dict set changes slew_in$edge/Y/A/0/3/4 [expr {2 * $first}]
        dict set changes slew_in$edge/Y/A/1/3/4 [expr {2 * $second}]
    }
    set reduced [nivora::char::reduce $::majority tt [char_table maj3_1 $::majority tt $changes]]
    foreach arc [dict get $reduced arcs] {
        if {[dict get $arc input] eq "A"} {
            set tables [dict get $arc tables]
            return [lmap name {cell_rise cell_fall rise_transition fall_transition} {
                rounded [dict get $tables $name 3 4]
            }]
        }
    }
}

test char-19 {the slower delay and transition of two side states are kept when the slower comes first} -body {
    majority_figures 8e-11 7e-11
} -result {0.08 0.08 0.16 0.16}

test char-20 {the slower delay and transition of two side states are kept when the slower comes second} -body {
    majority_figures 7e-11 8e-11
} -result {0.08 0.08 0.16 0.16}

# ARCS
test char-21 {inv_1 has one negative_unate arc from A to Y} -body {
    nivora::char::arcs [nivora::char::recipe inv_1]
} -result {{output Y input A sense negative_unate sides {{}}}}

test char-22 {each NAND input is negative_unate with the other input high} -body {
    nivora::char::arcs [logic_recipe {!(A*B)} A B]
} -result {{output Y input A sense negative_unate sides {{B 1}}} {output Y input B sense negative_unate sides {{A 1}}}}

test char-23 {each AND input is positive_unate with the other input high} -body {
    nivora::char::arcs [logic_recipe {A*B} A B]
} -result {{output Y input A sense positive_unate sides {{B 1}}} {output Y input B sense positive_unate sides {{A 1}}}}

test char-24 {the majority gate gives A two side states} -body {
    dict get [lindex [nivora::char::arcs $majority] 0] sides
} -result {{B 0 C 1} {B 1 C 0}}

test char-25 {XOR is refused as not unate} -body {
    list [catch {nivora::char::arcs [logic_recipe {A*!B+!A*B} A B]} message] $message
} -result {1 {nivora::char: Y is not unate in A}}

test char-26 {a function holding ^ is refused} -body {
    list [catch {nivora::char::arcs [logic_recipe {A^B} A B]} message] $message
} -result {1 {nivora::char: function "A^B" holds a character other than names, ! * + and parentheses}}

test char-27 {a function holding a command substitution is refused} -body {
    list [catch {nivora::char::evaluate {[set A]} {A 1}} message] $message
} -result {1 {nivora::char: function "[set A]" holds a character other than names, ! * + and parentheses}}

test char-28 {a function reading a name without a value is refused} -body {
    list [catch {nivora::char::arcs [logic_recipe {A*C} A B]} message] $message
} -result {1 {nivora::char: function "A*C" reads "C", which has no value}}

test char-29 {evaluate gives the NAND truth table} -body {
    lmap {a b} {0 0 0 1 1 0 1 1} {nivora::char::evaluate {!(A*B)} [dict create A $a B $b]}
} -result {1 1 1 0}

# DECK
test char-30 {the deck's title line names the cell, the corner and char/char.tcl} -body {
    lindex [split [dict get [char_deck inv_1 [nivora::char::recipe inv_1] tt] text] \n] 0
} -result {* nivora__inv_1 at tt_025C_1v80: written by char/char.tcl}

test char-31 {a netlist whose ports are in another order is refused} -body {
    set netlist [write_lines [file join [scratch_dir] nivora__inv_1.spice] {
        ".subckt nivora__inv_1 A Y VPWR VGND VPB VNB"
        ".ends"
    }]
    list [catch {nivora::char::deck inv_1 [nivora::char::recipe inv_1] tt $netlist} message] $message
} -match glob -result {1 {nivora::char: * gives nivora__inv_1 the ports "A Y VPWR VGND VPB VNB", not "Y A VPWR VGND VPB VNB"}}

# CORNERS
test char-32 {corner labels follow the kit's Liberty names} -body {
    lmap corner {tt ss ff} {nivora::char::corner_label $corner}
} -result {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95}

test char-33 {an unknown corner is refused} -body {
    list [catch {nivora::char::corner_label nokit} message] $message
} -result {1 {nivora::char: unknown corner "nokit": use one of tt, ss, ff}}

test char-34 {an unknown corner gets no model lines} -body {
    catch {nivora::char::model_lines nokit}
} -result 1

test char-35 {ss takes the kit's high resistor and capacitor files and keeps no typical one} -body {
    set lines [nivora::char::model_lines ss]
    set named [lmap name {parameters_res_high.spice parameters_cap_high.spice res_high__cap_high.spice} {
        expr {[lsearch -glob $lines "*/$name"] >= 0}
    }]
    list $named [lsearch -all -inline -regexp $lines {res_nom|cap_nom|res_typical|cap_typical}]
} -result {{1 1 1} {}}

test char-36 {every file the ss and ff model lines include is in the kit} -body {
    set missing {}
    foreach line [concat [nivora::char::model_lines ss] [nivora::char::model_lines ff]] {
        if {[string match ".include *" $line] && ![file exists [lindex $line 1]]} {
            lappend missing [lindex $line 1]
        }
    }
    set missing
} -result {}

test char-37 {tt keeps the kit's typical resistor and capacitor files} -body {
    set lines [nivora::char::model_lines tt]
    list [expr {[lsearch -glob $lines */parameters_res_nom.spice] >= 0}] \
        [expr {[lsearch -glob $lines */res_typical__cap_typical.spice] >= 0}]
} -result {1 1}

test char-38 {a model library without the section fails} -body {
    set path [write_lines [file join [scratch_dir] fake.lib.spice] {
        ".lib tt_mm"
        ".include corners/tt.spice"
        ".endl tt_mm"
    }]
    list [catch {nivora::char::section_lines $path tt} message] $message
} -match glob -result {1 {nivora::char: */fake.lib.spice has no whole section "tt"}}

test char-39 {a section without its .endl fails} -body {
    set path [write_lines [file join [scratch_dir] fake.lib.spice] {
        ".lib tt"
        ".include corners/tt.spice"
    }]
    list [catch {nivora::char::section_lines $path tt} message] $message
} -match glob -result {1 {nivora::char: */fake.lib.spice has no whole section "tt"}}

test char-40 {model lines fail without PDK_ROOT} -setup {
    set saved_root $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    list [catch {nivora::char::model_lines tt} message] $message
} -cleanup {
    set ::env(PDK_ROOT) $saved_root
} -result {1 {nivora::char: PDK_ROOT is not set}}

# A kit of one file, where neither section names a passive corner
proc fake_kit {} {
    set kit [scratch_dir]
    set folder [file join $kit sky130A libs.tech combined]
    file mkdir $folder
    write_lines [file join $folder sky130.lib.spice] {
        ".lib tt"
        ".include corners/tt.spice"
        ".endl tt"
        ".lib ss"
        ".include corners/ss.spice"
        ".endl ss"
    }
    return $kit
}

test char-41 {ss fails on a section with no passive corner to swap} -setup {
    set saved_root $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [fake_kit]
} -body {
    list [catch {nivora::char::model_lines ss} message] $message
} -cleanup {
    set ::env(PDK_ROOT) $saved_root
} -match glob -result {1 {nivora::char: section ss of */sky130.lib.spice names no passive corner to swap}}

test char-42 {tt takes a section with no passive corner as it is} -setup {
    set saved_root $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [fake_kit]
} -body {
    nivora::char::model_lines tt
} -cleanup {
    set ::env(PDK_ROOT) $saved_root
} -match glob -result {{.include */sky130A/libs.tech/combined/corners/tt.spice}}

# LIBERTY WRITING
test char-43 {the library is named for tt at 1.80 V and 25 C} -body {
    set text [fixture_liberty]
    list [regexp -line {^library \("nivora__tt_025C_1v80"\) \{$} $text] \
        [regexp {operating_conditions \("tt_025C_1v80"\) \{\s*process : 1;\s*voltage : 1.80;\s*temperature : 25;} $text] \
        [lib_attribute $text default_operating_conditions]
} -result {1 1 {"tt_025C_1v80"}}

test char-44 {thresholds are 50% for delay and 20-80% for slew on both edges} -body {
    set text [fixture_liberty]
    lmap name {input_threshold_pct_rise output_threshold_pct_rise slew_lower_threshold_pct_rise
        slew_upper_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_fall
        slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall} {rounded [lib_attribute $text $name]}
} -result {50 50 20 80 50 50 20 80}

test char-45 {a values row is the slew index and a column the load index} -body {
    set rows [lib_rows [fixture_liberty] cell_rise]
    list [llength $rows] [llength [lindex $rows 0]] [lindex $rows 1 5] [lindex $rows 5 1] [lindex $rows 6 0]
} -result {7 7 0.11500000 0.15100000 0.16000000}

test char-46 {each table lands under its own name} -body {
    set text [fixture_liberty]
    lmap name {cell_rise rise_transition cell_fall fall_transition rise_power fall_power} {
        lindex [lib_rows $text $name] 2 3
    }
} -result {0.12300000 0.22300000 0.32300000 0.42300000 0.52300000 0.62300000}

test char-47 {pin capacitance is the mean of rise and fall} -body {
    set text [fixture_liberty]
    list [lib_attribute $text capacitance] [lib_attribute $text rise_capacitance] [lib_attribute $text fall_capacitance]
} -result {0.00250000 0.00200000 0.00300000}

test char-48 {leakage states carry when !A and A, and cell leakage is their mean} -body {
    set text [fixture_liberty]
    set states [regexp -all -inline {value : (\S+);\s*when : "([^"]*)";} $text]
    set values [lmap {all value when} $states {set value}]
    list [lmap {all value when} $states {set when}] \
        [expr {[lib_attribute $text cell_leakage_power] == ([lindex $values 0] + [lindex $values 1]) / 2.0}]
} -result {{!A A} 1}

test char-49 {inv_1 and tap_1 areas are their sites times 0.48 x 3.33} -body {
    set text [fixture_liberty]
    regexp {cell \("nivora__inv_1"\) \{\s*area : (\S+);} $text -> inv_area
    regexp {cell \("nivora__tap_1"\) \{\s*area : (\S+);} $text -> tap_area
    list $inv_area $tap_area
} -result {4.7952 1.5984}

test char-50 {a table with a missing grid entry fails} -body {
    set reduced [fixture_reduced]
    set arc [lindex [dict get $reduced arcs] 0]
    dict unset arc tables cell_fall 3 4
    dict set reduced arcs [list $arc]
    list [catch {fixture_liberty $reduced} message] $message
} -result {1 {nivora::char: table cell_fall has no entry at grid point 3 4}}

# LIBERTY READING AND SPECIFY
test char-51 {the fixture Liberty parses to one library holding inv_1 and tap_1} -body {
    set library [lindex [nivora::char::liberty_groups [nivora::char::liberty_parse [fixture_liberty]] library] 0]
    list [lindex $library 2] [lmap cell [nivora::char::liberty_groups [lindex $library 3] cell] {lindex $cell 2 0}]
} -result {nivora__tt_025C_1v80 {nivora__inv_1 nivora__tap_1}}

test char-52 {specify takes the nominal entry of cell_rise and cell_fall} -body {
    nivora::char::specify_lines [fixture_liberty] nivora__inv_1
} -result {{    specify} {        (A => Y) = (0.122, 0.322);} {    endspecify}}

test char-53 {a Liberty text without the cell fails} -body {
    set text "library (\"nivora__tt_025C_1v80\") \{\n    cell (\"nivora__tap_1\") \{\n        area : 1.5984;\n    \}\n\}\n"
    list [catch {nivora::char::specify_lines $text nivora__inv_1} message] $message
} -result {1 {nivora::char: the Liberty file holds no cell nivora__inv_1}}

test char-54 {a garbled value at the nominal entry fails} -body {
    set text [string map {0.12200000 0.12x00000} [fixture_liberty]]
    list [catch {nivora::char::specify_lines $text nivora__inv_1} message] $message
} -result {1 {nivora::char: Liberty table cell_rise holds "0.12x00000" at 2 2}}

test char-55 {an unclosed library group fails} -body {
    set text "library (\"nivora__tt_025C_1v80\") \{\n    cell (\"nivora__tap_1\") \{\n        area : 1.5984;\n    \}\n"
    list [catch {nivora::char::liberty_parse $text} message] $message
} -result {1 {nivora::char: Liberty group library is not closed}}

test char-56 {write_specify replaces the specify block already in the model} -setup {
    set folder [scratch_dir]
    set liberty [nivora::char::write_file [file join $folder nivora__tt_025C_1v80.lib] [fixture_liberty]]
    set verilog [nivora::char::write_file [file join $folder nivora__inv_1.v] [verilog_model {
        "    specify"
        "        (A => Y) = (9.999, 9.999);"
        "    endspecify"
    }]]
} -body {
    nivora::char::write_specify $verilog nivora__inv_1 $liberty
    expr {[nivora::char::read_file $verilog] eq [verilog_model $fixture_specify]}
} -result 1

test char-57 {write_specify puts one specify block before endmodule in a model without one} -setup {
    set folder [scratch_dir]
    set liberty [nivora::char::write_file [file join $folder nivora__tt_025C_1v80.lib] [fixture_liberty]]
    set verilog [nivora::char::write_file [file join $folder nivora__inv_1.v] [verilog_model {}]]
} -body {
    nivora::char::write_specify $verilog nivora__inv_1 $liberty
    expr {[nivora::char::read_file $verilog] eq [verilog_model $fixture_specify]}
} -result 1

test char-58 {write_specify fails on a model without endmodule and leaves it alone} -setup {
    set folder [scratch_dir]
    set liberty [nivora::char::write_file [file join $folder nivora__tt_025C_1v80.lib] [fixture_liberty]]
    set model [string map {endmodule {}} [verilog_model {}]]
    set verilog [nivora::char::write_file [file join $folder nivora__inv_1.v] $model]
} -body {
    list [catch {nivora::char::write_specify $verilog nivora__inv_1 $liberty} message] $message \
        [expr {[nivora::char::read_file $verilog] eq $model}]
} -match glob -result {1 {nivora::char: */nivora__inv_1.v has no endmodule line} 1}

test char-59 {write_specify fails on a missing model} -setup {
    set folder [scratch_dir]
    set liberty [nivora::char::write_file [file join $folder nivora__tt_025C_1v80.lib] [fixture_liberty]]
} -body {
    list [catch {nivora::char::write_specify [file join $folder nivora__inv_1.v] nivora__inv_1 $liberty} message] $message
} -match glob -result {1 {nivora::char: no Verilog model */nivora__inv_1.v: run make views}}

# LIBRARY
test char-60 {read_reduced fails on a missing file} -body {
    set path [file join [scratch_dir] reduced.tcl]
    list [catch {nivora::char::read_reduced $path} message] $message
} -match glob -result {1 {nivora::char: no characterisation */reduced.tcl: run make sim}}

test char-61 {read_reduced fails on a file that is not a dict} -body {
    set path [nivora::char::write_file [file join [scratch_dir] reduced.tcl] "transients 98 of\n"]
    list [catch {nivora::char::read_reduced $path} message] $message
} -match glob -result {1 {nivora::char: */reduced.tcl is not a characterisation}}

test char-62 {read_reduced fails on a dict without arcs} -body {
    set path [nivora::char::write_file [file join [scratch_dir] reduced.tcl] "leakage {A=0 0.5}\n"]
    list [catch {nivora::char::read_reduced $path} message] $message
} -match glob -result {1 {nivora::char: */reduced.tcl is not a characterisation}}

test char-63 {recipe refuses an unknown cell} -body {
    list [catch {nivora::char::recipe nand9_1} message] $message
} -match glob -result {1 {nivora::char: unknown cell "nand9_1": use one of *inv_1*}}

test char-64 {inv_1 is a logic cell and tap_1 is not} -body {
    set logic [nivora::char::logic_cells]
    list [expr {"inv_1" in $logic}] [expr {"tap_1" in $logic}]
} -result {1 0}

test char-65 {library stops on a missing logic cell characterisation and writes nothing} -setup {
    set folder [scratch_dir]
    set out [file join $folder liberty]
    file mkdir [file join $folder char tt dfxtp_1]
    file copy [file join $char_cases char_dfxtp_reduced.tcl] [file join $folder char tt dfxtp_1 reduced.tcl]
} -body {
    list [catch {nivora::char::library tt [file join $folder char] $out} message] $message [file exists $out]
} -match glob -result {1 {nivora::char: no characterisation */char/tt/inv_1/reduced.tcl: run make sim} 0}

test char-66 {library writes every cell from the characterisations in the folder} -setup {
    set folder [scratch_dir]
    foreach {cell fixture} {inv_1 char_inv_reduced.tcl dfxtp_1 char_dfxtp_reduced.tcl sync2_1 char_dfxtp_reduced.tcl} {
        file mkdir [file join $folder char tt $cell]
        file copy [file join $char_cases $fixture] [file join $folder char tt $cell reduced.tcl]
    }
} -body {
    set path [nivora::char::library tt [file join $folder char] [file join $folder liberty]]
    set text [nivora::char::read_file $path]
    list [file tail $path] [regexp -all -inline {cell \("[^"]*"\)} $text] \
        [lindex [lib_rows [lib_cell $text nivora__inv_1] cell_fall] 4 2] \
        [lindex [lib_rows [lib_cell $text nivora__dfxtp_1] cell_fall] 4 2]
} -result {nivora__tt_025C_1v80.lib {{cell ("nivora__dfxtp_1")} {cell ("nivora__fill_1")} {cell ("nivora__inv_1")} {cell ("nivora__sync2_1")} {cell ("nivora__tap_1")}} 0.34200000 0.44200000}

# SUPPLY PINS
# Each pg_pin of the cell with its attributes, through the project's Liberty reader
proc lib_pg_pins {text cell} {
    set library [lindex [nivora::char::liberty_groups [nivora::char::liberty_parse $text] library] 0]
    set group [lindex [nivora::char::liberty_groups [lindex $library 3] cell $cell] 0]
    set pins {}
    foreach pin [nivora::char::liberty_groups [lindex $group 3] pg_pin] {
        lappend pins [lindex $pin 2 0] [concat {*}[lmap item [lindex $pin 3] {lrange $item 1 2}]]
    }
    return $pins
}

test char-67 {VPB and VNB are typed as nwell and pwell on the device layer} -body {
    set pins [lib_pg_pins [fixture_liberty] nivora__inv_1]
    list [dict get $pins VPB] [dict get $pins VNB]
} -result {{pg_type nwell physical_connection device_layer voltage_name VPB} {pg_type pwell physical_connection device_layer voltage_name VNB}}

test char-68 {VPWR and VGND stay primary supplies, each tied to its own well's bias pin} -body {
    set pins [lib_pg_pins [fixture_liberty] nivora__inv_1]
    list [dict get $pins VPWR] [dict get $pins VGND]
} -result {{pg_type primary_power related_bias_pin VPB voltage_name VPWR} {pg_type primary_ground related_bias_pin VNB voltage_name VGND}}

test char-69 {tap_1 has no bias pin, so its rails name none} -body {
    lib_pg_pins [fixture_liberty] nivora__tap_1
} -result {VPWR {pg_type primary_power voltage_name VPWR} VGND {pg_type primary_ground voltage_name VGND}}

test char-70 {a cell with VNB alone ties only VGND to a bias pin} -body {
    list [nivora::char::bias_pin {VPWR power VGND ground VNB ground} power] \
        [nivora::char::bias_pin {VPWR power VGND ground VNB ground} ground]
} -result {{} VNB}
