source [file join [file dirname [info script]] helpers.tcl]
set block_cases [file join [file dirname [info script]] cases]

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

proc verilog_constants {text} {
    regexp -all -inline {\d*'[bBhHdD][0-9a-fA-FxXzZ_]+} $text
}

testConstraint no_tie_cell [expr {"conb_1" ni [nivora::cells]}]
test block-10 {the top netlist holds no constant while the library has no tie cell} -constraints no_tie_cell -body {
    verilog_constants [read_text block/nivora_block.v]
} -result {}

test block-10a {the constant search finds a tied input} -body {
    verilog_constants "nivora__inv_1 tied (.A(1'b0), .Y(low)); nivora__x wide (.A(4'hF));"
} -result {1'b0 4'hF}

# ROUTED NETLIST AGAINST SOURCE
set block_source [file join $block_cases block_source.v]
set block_routed [read_text [file join $block_cases block_routed.v]]

proc compare_instances {source routed_text} {
    set path [file join [scratch_dir] routed.v]
    nivora::views::write_text $path $routed_text
    set status [catch {exec tclsh block/instances.tcl $source $path 2>@1} output]
    return [list $status $output]
}

test block-11 {a routed netlist with every instance as written passes, pins in any order} -body {
    compare_instances $block_source $block_routed
} -match glob -result {0 *all 3 instances*}

test block-12 {a missing instance fails} -body {
    compare_instances $block_source [regsub {nivora__inv_1 invert1 \(.*?\);} $block_routed {}]
} -match glob -result {1 *invert1 (nivora__inv_1) is missing*}

test block-13 {an instance of another master fails} -body {
    compare_instances $block_source [string map {{nivora__inv_1 invert0} {nivora__buf_4 invert0}} $block_routed]
} -match glob -result {1 *invert0 is a nivora__buf_4, not a nivora__inv_1*}

test block-14 {a pin moved to another net fails} -body {
    compare_instances $block_source [string map {{.D(data_in)} {.D(clk)}} $block_routed]
} -match glob -result {1 *capture is wired*}

test block-15 {an added buffer fails} -body {
    compare_instances $block_source [string map {endmodule "nivora__buf_4 port_buffer (.A(clk), .X(clk_buffered));\nendmodule"} $block_routed]
} -match glob -result {1 *port_buffer (nivora__buf_4) was added*}

test block-16 {a statement that is neither a declaration nor an instance fails} -body {
    compare_instances $block_source [string map {endmodule "assign data_out = stage\[1\];\nendmodule"} $block_routed]
} -match glob -result {1 *cannot read "assign data_out = stage\[1\]"*}

test block-17 {a missing routed netlist fails} -body {
    list [catch {exec tclsh block/instances.tcl $block_source [file join [scratch_dir] none.v] 2>@1} output] $output
} -match glob -result {1 *none.v does not exist*}

test block-18 {a netlist without a module fails} -body {
    compare_instances $block_source "nivora__inv_1 invert0 (.A(a), .Y(b));\n"
} -match glob -result {1 *holds no module*}

test block-19 {an instance named twice fails} -body {
    compare_instances $block_source [string map {{nivora__inv_1 invert1} {nivora__inv_1 invert0}} $block_routed]
} -match glob -result {1 *names the instance invert0 twice*}

# GDS LAYERS
set kit_layers [file join $::env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp]
set routed_pairs {67/44 68/20 68/44 69/20 69/44 70/20 70/44 71/20 71/44 72/20}

proc layer_census {top_layers cell_layers} {
    set gds [file join [scratch_dir] block.gds]
    exec klayout -zz -rd out=$gds -rd top_layers=$top_layers -rd cell_layers=$cell_layers \
        -r [file join $::block_cases block_gds.py]
    set status [catch {exec klayout -zz -rd gds=$gds -rd lyp=$::kit_layers -r block/layers.py 2>@1} output]
    return [list $status $output]
}

test block-20 {routing on every routed layer, all of them the kit's, passes} -body {
    layer_census $routed_pairs 66/20
} -match glob -result {0 *routing on 10*}

test block-21 {a layer the kit does not define fails, as sky130hs's KLayout file gave} -body {
    layer_census [concat $routed_pairs 7/0 11/2] {}
} -match glob -result {1 *does not define: 11/2, 7/0*}

test block-22 {a routed layer with no shape fails} -body {
    layer_census [lsearch -all -inline -not $routed_pairs 71/44] {}
} -match glob -result {1 *no routing on via4*}

test block-23 {shapes inside a library cell do not count as routing} -body {
    layer_census [lsearch -all -inline -not $routed_pairs 72/20] 72/20
} -match glob -result {1 *no routing on met5*}

test block-24 {a missing GDS fails} -body {
    list [catch {exec klayout -zz -rd gds=[file join [scratch_dir] none.gds] -rd lyp=$kit_layers -r block/layers.py 2>@1} output] $output
} -match glob -result {1 *cannot read*none.gds*}

test block-25 {a missing layer list fails} -body {
    set gds [file join [scratch_dir] block.gds]
    exec klayout -zz -rd out=$gds -rd top_layers=$routed_pairs -rd cell_layers= -r [file join $block_cases block_gds.py]
    list [catch {exec klayout -zz -rd gds=$gds -rd lyp=[file join [scratch_dir] none.lyp] -r block/layers.py 2>@1} output] $output
} -match glob -result {1 *none.lyp*}
