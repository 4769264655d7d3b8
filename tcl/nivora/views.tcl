namespace eval nivora::views {}

proc nivora::views::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc nivora::views::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc nivora::views::write {full short recipe out} {
    set written {}
    set recipe_path tcl/nivora/cells/$short.tcl

    # LAYOUT AND LEF
    # Magic renames a cell saved under a path, so both are written from the
    # output folder.
    set here [pwd]
    cd $out
    try {
        save $full
        lef write $full
    } finally {
        cd $here
    }
    set lef [file join $out $full.lef]
    write_text $lef "# $full: written by nivora::cell (Magic lef write) from $recipe_path\n[read_text $lef]"
    lappend written [file join $out $full.mag] $lef

    lappend written [write_text [file join $out $full.cdl] [cdl $full $recipe $recipe_path]]
    lappend written [write_text [file join $out $full.v] [verilog $full $recipe $recipe_path]]
    return $written
}

proc nivora::views::port_names {recipe} {
    return [dict keys [dict get $recipe ports]]
}

# CDL
proc nivora::views::format_um {value} {
    set text [format %.3f $value]
    regsub {0+$} $text {} text
    regsub {\.$} $text {} text
    return $text
}

proc nivora::views::cdl {full recipe recipe_path} {
    set lines [list "* $full: written by nivora::cell from $recipe_path"]
    lappend lines ".subckt $full [join [port_names $recipe] { }]"
    foreach device [dict get $recipe devices] {
        lassign $device name kind width length fingers nets
        set model [nivora::device::model $kind $width]
        set total [expr {$width * $fingers}]
        lappend lines "X$name [join $nets { }] $model w=[format_um $total] l=[format_um $length]"
    }
    lappend lines ".ends $full"
    return "[join $lines \n]\n"
}

# VERILOG
proc nivora::views::expression {function} {
    return [string map {! ~ * & + |} $function]
}

proc nivora::views::verilog {full recipe recipe_path} {
    set signals {}
    set supplies {}
    set declarations {}
    dict for {port spec} [dict get $recipe ports] {
        lassign $spec direction use
        if {$use in {power ground}} {
            lappend supplies $port
        } else {
            lappend signals $port
            lappend declarations "    $direction $port;"
        }
    }
    set lines [list "// $full: written by nivora::cell from $recipe_path" \
        "`timescale 1ns / 1ps" "`celldefine" "module $full ("]
    lappend lines "    [join $signals {, }]"
    if {$supplies ne {}} {
        set separator [expr {$signals eq {} ? "    " : "    , "}]
        lappend lines "`ifdef USE_POWER_PINS" "$separator[join $supplies {, }]" "`endif"
    }
    lappend lines ");"
    lappend lines {*}$declarations
    if {$supplies ne {}} {
        lappend lines "`ifdef USE_POWER_PINS"
        foreach port $supplies {
            lappend lines "    inout $port;"
        }
        lappend lines "`else"
        foreach port $supplies {
            set kind [expr {[lindex [dict get $recipe ports $port] 1] eq "power" ? "supply1" : "supply0"}]
            lappend lines "    $kind $port;"
        }
        lappend lines "`endif"
    }
    foreach {output function} [dict get $recipe function] {
        lappend lines "    assign $output = [expression $function];"
    }
    if {[dict exists $recipe sequential] && [dict size [dict get $recipe sequential]] > 0} {
        set roles [dict get $recipe sequential]
        set output [dict get $roles output]
        set clock [dict get $roles clock]
        set stages [expr {[dict exists $roles stages] ? [dict get $roles stages] : 1}]
        if {$stages == 1} {
            lappend lines "    reg $output;" "    always @(posedge $clock)" \
                "        $output <= [dict get $roles next_state];"
        } else {
            set registers {}
            for {set k 1} {$k < $stages} {incr k} {
                lappend registers stage$k
            }
            lappend lines "    reg [join [concat $registers $output] {, }];" "    always @(posedge $clock) begin"
            set next [dict get $roles next_state]
            foreach register [concat $registers $output] {
                lappend lines "        $register <= $next;"
                set next $register
            }
            lappend lines "    end"
        }
    }
    lappend lines "endmodule" "`endcelldefine"
    return "[join $lines \n]\n"
}

# SITE
proc nivora::views::site_lef {path} {
    set name [nivora::template::get site_name]
    set lines [list "# $name: written by nivora::views::site_lef from tcl/nivora/template.tcl" \
        "VERSION 5.7 ;" "BUSBITCHARS \"\[\]\" ;" "DIVIDERCHAR \"/\" ;" "" "SITE $name" \
        "  CLASS [nivora::template::get site_class] ;" \
        "  SYMMETRY [nivora::template::get site_symmetry] ;" \
        "  SIZE [nivora::template::get site_width] BY [nivora::template::get height] ;" \
        "END $name" "" "END LIBRARY"]
    return [write_text $path "[join $lines \n]\n"]
}
