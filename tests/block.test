source [file join [file dirname [info script]] helpers.tcl]

# A flow folder with stand-ins for the sky130hs and sky130hd files
proc fake_flow {} {
    set flow [scratch_dir]
    foreach path {
        platforms/sky130hs/lef/sky130_fd_sc_hs.tlef
        platforms/sky130hs/make_tracks.tcl
        platforms/sky130hs/fastroute.tcl
        platforms/sky130hs/setRC.tcl
        platforms/sky130hs/rcx_patterns.rules
        platforms/sky130hd/sky130hd.lyt
        platforms/sky130hd/sky130hd.lyp
    } {
        file mkdir [file dirname [file join $flow $path]]
        nivora::views::write_text [file join $flow $path] "stand-in\n"
    }
    return $flow
}

# A build folder with the site, the given cells and the tt Liberty
proc fake_build {cells} {
    set build [scratch_dir]
    nivora::views::site_lef [file join $build nivora_site.lef]
    foreach cell $cells {
        nivora::cell $cell -out $build
    }
    file mkdir [file join $build liberty]
    nivora::views::write_text [file join $build liberty nivora__tt_025C_1v80.lib] "library (nivora) {}\n"
    return $build
}

proc run_platform {flow build} {
    set saved [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : ""}]
    set ::env(FLOW_HOME) $flow
    set status [catch {exec tclsh block/platform.tcl $build 2>@1} output]
    if {$saved eq ""} {
        unset ::env(FLOW_HOME)
    } else {
        set ::env(FLOW_HOME) $saved
    }
    return [list $status $output]
}

# PLATFORM
test block-1 {the merged LEF holds the site and every cell once, with one END LIBRARY} -body {
    set build [fake_build {inv_1 fill_1}]
    lassign [run_platform [fake_flow] $build] status output
    set merged [read_text [file join $build platform nivora lef nivora_merged.lef]]
    list $status [regexp -all {\nSITE nivora_site} $merged] \
        [regexp -all -line {^MACRO nivora__inv_1$} $merged] \
        [regexp -all -line {^MACRO nivora__fill_1$} $merged] \
        [regexp -all {END LIBRARY} $merged] \
        [expr {[string first "SITE nivora_site" $merged] < [string first "MACRO " $merged]}]
} -result {0 1 1 1 1 1}

test block-2 {the platform takes the KLayout files under the names the flow reads} -body {
    set build [fake_build {inv_1}]
    lassign [run_platform [fake_flow] $build] status output
    set platform [file join $build platform nivora]
    list $status [file isfile [file join $platform nivora.lyt]] [file isfile [file join $platform sky130hd.lyp]] \
        [file isfile [file join $platform config.mk]] [file isfile [file join $platform no_buffer.tcl]]
} -result {0 1 1 1 1}

test block-3 {a build without the tt Liberty fails and names make sim} -body {
    set build [fake_build {inv_1}]
    file delete [file join $build liberty nivora__tt_025C_1v80.lib]
    run_platform [fake_flow] $build
} -match glob -result {1 *run make sim first*}

test block-4 {a build without cell LEFs fails} -body {
    set build [scratch_dir]
    nivora::views::site_lef [file join $build nivora_site.lef]
    run_platform [fake_flow] $build
} -match glob -result {1 *no cell LEF*}

test block-5 {a cell LEF without a MACRO fails} -body {
    set build [fake_build {inv_1}]
    nivora::views::write_text [file join $build nivora__broken.lef] "VERSION 5.7 ;\nEND LIBRARY\n"
    run_platform [fake_flow] $build
} -match glob -result {1 *nivora__broken.lef holds no MACRO*}

test block-6 {a flow folder without sky130hs fails} -body {
    run_platform [scratch_dir] [fake_build {inv_1}]
} -match glob -result {1 *sky130_fd_sc_hs.tlef is missing*}

test block-7 {an empty stand-in file counts as missing} -body {
    set flow [fake_flow]
    nivora::views::write_text [file join $flow platforms sky130hd sky130hd.lyt] ""
    run_platform $flow [fake_build {inv_1}]
} -match glob -result {1 *sky130hd.lyt is missing or empty*}

# TOP NETLIST
test block-8 {every drawn cell but the tap and the filler has an instance in the top netlist} -body {
    set netlist [read_text block/nivora_block.v]
    set absent {}
    foreach cell [nivora::cells] {
        if {$cell in {tap_1 fill_1}} {
            continue
        }
        if {![regexp "\\mnivora__$cell\\s+\\w+\\s*\\(" $netlist]} {
            lappend absent $cell
        }
    }
    set absent
} -result {}

test block-9 {the inverter chain has an even number of stages, so chain_out follows chain_in} -body {
    expr {[regexp -all {\mnivora__inv_1\s+chain\d+\s*\(} [read_text block/nivora_block.v]] % 2}
} -result 0
