namespace eval nivora {
    variable root [file dirname [file normalize [info script]]]
    variable recipes [dict create]
    variable prefix nivora__
    namespace export cell cells
}

source [file join $nivora::root template.tcl]
source [file join $nivora::root devices.tcl]
source [file join $nivora::root draw.tcl]
source [file join $nivora::root layout.tcl]
source [file join $nivora::root flipflop.tcl]
source [file join $nivora::root views.tcl]

proc nivora::recipe {name body} {
    variable recipes
    dict set recipes $name [dict merge {class CORE implants {} pwell {} columns {} rows {} devices {} erase {} wiring {}} $body]
}

foreach recipe_file [lsort [glob -directory [file join $nivora::root cells] *.tcl]] {
    source $recipe_file
}
unset recipe_file

proc nivora::cells {} {
    variable recipes
    return [lsort [dict keys $recipes]]
}

proc nivora::short_name {name} {
    variable prefix
    if {[string first $prefix $name] == 0} {
        return [string range $name [string length $prefix] end]
    }
    return $name
}

# ARGUMENTS
proc nivora::parse_options {command arguments allowed} {
    set options [dict create]
    if {[llength $arguments] % 2 != 0} {
        error "$command: option \"[lindex $arguments end]\" needs a value"
    }
    foreach {option value} $arguments {
        if {$option ni $allowed} {
            error "$command: unknown option \"$option\": use [join $allowed {, }]"
        }
        if {$value eq ""} {
            error "$command: option \"$option\" needs a value"
        }
        dict set options $option $value
    }
    return $options
}

proc nivora::check_cell_name {name} {
    variable recipes
    set allowed [join [cells] {, }]
    if {$name eq ""} {
        error "nivora::cell: empty cell name: use one of $allowed"
    }
    if {[regexp {[/\\]} $name] || $name in {. ..}} {
        error "nivora::cell: cell name \"$name\" holds a path: give a bare name, one of $allowed"
    }
    set short [short_name $name]
    if {![dict exists $recipes $short]} {
        error "nivora::cell: unknown cell \"$name\": use one of $allowed"
    }
    return $short
}

# CELL
proc nivora::cell {name args} {
    variable recipes
    variable prefix
    set short [check_cell_name $name]
    set options [parse_options nivora::cell $args {-out}]
    set out build
    if {[dict exists $options -out]} {
        set out [dict get $options -out]
    }
    if {[file exists $out] && ![file isdirectory $out]} {
        error "nivora::cell: output folder \"$out\" is a file"
    }
    set recipe [dict get $recipes $short]
    foreach device [dict get $recipe devices] {
        lassign $device name kind width length fingers nets place
        nivora::device::check $kind $width $length
        device_point $recipe $name $width $place
    }

    set full $prefix$short
    draw_cell $full $recipe
    file mkdir $out
    return [nivora::views::write $full $short $recipe $out]
}

proc nivora::forget {cellname} {
    if {[cellname list exists $cellname] ne "0"} {
        cellname delete $cellname
    }
}

# A device sits at {x y} um, or at {column row}: the column's x and the
# row's diffusion bottom, so devices of one row share their lower edge.
proc nivora::device_point {recipe name width place} {
    if {[llength $place] != 2} {
        error "nivora: device $name has the place \"$place\": give {x y} or {column row}"
    }
    lassign $place column row
    if {[string is double -strict $column] && [string is double -strict $row]} {
        return $place
    }
    if {![dict exists $recipe columns $column]} {
        error "nivora: device $name names the column \"$column\": use one of [join [dict keys [dict get $recipe columns]] {, }]"
    }
    if {![dict exists $recipe rows $row]} {
        error "nivora: device $name names the row \"$row\": use one of [join [dict keys [dict get $recipe rows]] {, }]"
    }
    return [list [dict get $recipe columns $column] [expr {[dict get $recipe rows $row] + $width / 2.0}]]
}

proc nivora::draw_cell {full recipe} {
    set width [expr {[dict get $recipe sites] * [nivora::template::get site_width]}]
    set height [nivora::template::get height]

    forget $full
    cellname create $full
    load $full
    box values 0 0 0 0

    # DEVICES
    foreach device [dict get $recipe devices] {
        lassign $device name kind device_width length fingers nets place
        set point [device_point $recipe $name $device_width $place]
        set instance [nivora::device::place $kind $device_width $length $fingers {*}$point]
        select cell $instance
        flatten -doinplace
    }
    select clear

    # Device cells come with their own contacts and li, which a dense cell
    # replaces by its own wiring.
    foreach {layers x1 y1 x2 y2} [dict get $recipe erase] {
        nivora::draw::box $x1 $y1 $x2 $y2
        foreach layer $layers {
            magic::erase $layer
        }
    }

    # TEMPLATE
    nivora::draw::rails $width
    nivora::draw::wells $width [dict get $recipe pwell]

    # WIRING
    foreach {layer x1 y1 x2 y2} [dict get $recipe wiring] {
        nivora::draw::paint $layer $x1 $y1 $x2 $y2
    }

    # IMPLANTS
    set hvt [expr {[lsearch -index 1 [dict get $recipe devices] pfet_hvt] >= 0}]
    nivora::draw::implant_hints $width $hvt [dict get $recipe implants]

    # PINS
    set index 1
    dict for {port spec} [dict get $recipe ports] {
        lassign $spec direction use
        set rect [lassign [dict get $recipe pins $port] layer]
        if {$rect eq "rail"} {
            set half [expr {[nivora::template::get rail_width] / 2.0}]
            set y [expr {$port eq "VPWR" ? $height : 0.0}]
            set rect [list 0 [expr {$y - $half}] $width [expr {$y + $half}]]
        }
        nivora::draw::pin $port $layer $rect $index $direction $use
        incr index
    }

    # PROPERTIES
    property FIXED_BBOX {*}[nivora::draw::rects_property [list [list 0 0 $width $height]]]
    property LEFclass [dict get $recipe class]
    property LEFsite [nivora::template::get site_name]
    property LEFsymmetry "X Y"
    select clear
}
