# Decisions

These are choices that the plan left open, each with the reason and what
would undo it.

## Block flow

The block is routed by OpenROAD-flow-scripts on a platform that `make block`
assembles in `build/platform/nivora`. The technology LEF, the track and
global-routing scripts, the RC values and the OpenRCX rules are sky130hs's.
The cells, their LEF, the tt Liberty and the GDS are ours. Magic writes each
cell's GDS from the `.mag` that `make views` has just drawn, so the block
holds every cell as it is now drawn. The platform's own files (`config.mk`,
`pdn.tcl`, `tapcell.tcl` and `no_buffer.tcl`) are in `block/platform/`.

### KLayout technology from sky130hd

The flow streams the routed DEF out with the KLayout technology file of the
platform. sky130hs's file names its LEF/DEF reader options in an older form
(`routing-suffix`, `pins-suffix`) that KLayout 0.30.8 does not read. With it,
every routing layer came out on GDS layers 1/0 to 12/0, which neither DRC deck
knows. Both DRC checks of `signoff` then passed on the cells alone, and its
LVS of the block found 157 nets in the layout against 112 in the netlist. We
take sky130hd's technology and layer properties files instead, because they
map the same sky130 layers (met1 to 68/20, via to 68/44, and so on) with the
current option names. The fault is in the flow's sky130hs platform, which we
do not change.

Because a layer that neither deck knows passes both DRC checks unseen, `make
block` then runs a census of the routed GDS (`block/layers.py`). Every layer
and datatype in it must be one that the kit's KLayout layer properties define,
and each layer that the router and the power grid draw (mcon, met1 to met5
and via to via4) must carry shapes outside the library cells.

### Structural netlist

The top level (`block/nivora_block.v`) instantiates our cells by name and is
handed to the flow as its synthesised netlist (`SYNTH_NETLIST_FILES`), so
Yosys does not run. Synthesis would fold the inverter chain away, and every
instance in the block is meant to be there. After routing, `make block` compares the flow's final
netlist with this one (`block/instances.tcl`), and fails if an instance is
missing, added, of another cell or wired to another net. The ports are never
buffered (`DONT_BUFFER_PORTS = 1` in `block/config.mk`), because every block
pin is a test point, and a buffer in series would change what is measured
there.

### No buffer cell yet

OpenROAD's resizer stops with RSZ-0022 and its clock tree builder with
RSZ-0110 when the library has no buffer. Until buf_4 is drawn, the flow runs
without them.

| setting | effect |
|---|---|
| `REMOVE_ABC_BUFFERS = 1` | the floorplan removes buffers instead of repairing timing |
| `GPL_TIMING_DRIVEN = 0` | global placement is not timing driven |
| `PRE_RESIZE_TCL`, `PRE_CTS_TCL` | `no_buffer.tcl` replaces the slew and capacitance repair and the clock tree builder by a message |
| `SKIP_CTS_REPAIR_TIMING = 1`, `SKIP_INCREMENTAL_REPAIR = 1` | no timing repair after the clock tree or global routing |

The clock pin therefore drives every flip-flop over one routed net (eight
dfxtp_1 in the runs below, six dfxtp_1 and one sync2_1 since sync2_1 joined
the array), and the clock is not balanced. With the period of 5 ns in
`block/nivora_block.sdc` the block still met timing in those runs.

| corner | worst setup slack (ns) | worst hold slack (ns) | source |
|---|---|---|---|
| tt | 1.31 | 0.27 | the flow's final report (`6_finish.rpt`) of `make block` at commit d591b0c |
| ss | 0.97 | 0.42 | OpenSTA on the final database at commit 46c308a, below |

The ss row reads the ss Liberty with the flow's parasitics, which OpenRCX
extracts at one (typical) corner. Its hold path runs from `sync0_stage1` to
`sync0_stage2`, with both clock pins reached at 0.253 ns. The slack is
clock-to-Q (0.701 ns) minus the hold time of the Liberty (0.281 ns), which
gives the 0.420 ns reported. No pin broke the Liberty's transition,
capacitance or fanout limits at ss. The run was

    openroad -no_splash -exit ss.tcl

with `ss.tcl` reading `6_final.odb`, `nivora__ss_100C_1v60.lib`,
`6_final.sdc` and `6_final.spef`, then `set_propagated_clock [all_clocks]`,
`report_worst_slack` for both checks and `report_check_types -max_slew
-max_capacitance -max_fanout -violators`. It is not part of `make block`.

When buf_4 lands, the settings of the table above are removed and the flow
builds a clock tree. The port setting stays. The resizer may then insert or
change cells, and the instance comparison will report each change, so the
structural instances must be kept from it (`set_dont_touch`).

### No tie cell yet

The netlist holds no constant, so the flow's tie fanout repair is skipped
(`SKIP_REPAIR_TIE_FANOUT = 1`). conb_1 joins the block when it is drawn.

### No antenna diode

The library has no diode cell, and the specification lists none, so antenna
repair is skipped (`SKIP_ANTENNA_REPAIR = 1`). The flow's own antenna check
still runs after detailed routing. It found 0 net and 0 pin violations in the
route log of `make block` at commit d591b0c. The check reads the gate areas
that Magic writes into our LEF (`ANTENNAGATEAREA`, for example 0.2475 um² on
the A pin of inv_1). The `routed` check of `signoff` does not judge antennas,
and no step of `make block` fails on this count.

### Die, taps, fill and seed

| item | value | reason |
|---|---|---|
| die | 64.8 x 66.6 um | sized from utilisation (30 %) the die was 34.6 um wide, and sky130hs's met5 straps (27.2 um pitch) did not fit (PDN-0185) |
| core | 16 rows of 115 sites from (4.8, 6.66) | whole sites and rows |
| power grid | met1 rails on every row, met4 and met5 straps as sky130hs | the rails are our cells' 0.48 um met1 rails |
| taps | tap_1 every 14 um (`tapcell -distance 14`) | as sky130hs |
| fill | fill_1 | one site fills any gap, so rows have no well gap |
| seed | `OR_SEED = 7` | detailed routing is the flow's only seeded step |
| cores | `nproc` | |

## Installing the package

`make install` copies `tcl/nivora` into `PREFIX/nivora`, with `PREFIX` at
`/usr/local/share/tcltk` by default. That folder is on the `auto_path` that
Magic's Tcl starts with, so `package require nivora` works from any folder
without a `lappend`. `PREFIX` is set with `=` and not `?=`, because a `PREFIX`
exported by another toolchain would otherwise move the package off Magic's
path without notice. Install and uninstall read neither the kit nor `char/`,
so they run without `PDK_ROOT`.

`make uninstall` removes only the files that the current source would install,
and keeps a folder that still holds anything else, with a line that says so.
A recipe left in `PREFIX/nivora/cells` by an older install would load with the
package, so `make install` names every such file and leaves it in place.

## Characterisation from seeds

`make sim` starts each setup, hold and pulse-width search of a flip-flop from
its committed result in `lib/seeds/`, and checks that result in two trials:
the grid point at the seed passes and the one 2 ps below fails. CI then
characterises the flip-flops in a third of the time of the fixed-count
bisection, and the result is the one a search without seeds finds, because
the offsets lie on a fixed grid and the timing of every transient follows
from the point's neighbours, never from its seed (Characterisation note,
Search). `make lib` holds this by a run without seeds and a run from its
results, which must agree. A cell that changes without `make lib` costs its
searches more trials in CI, and the Liberty no longer equals the committed
one, which signoff's rebuilt check reports as before. Deleting `lib/seeds`,
or `make sim SEEDS=`, returns every search to its window, at two thirds of
the old time.

## mh_dfxtp_1 from its schematic

Until mh_dfxtp_1 is drawn, signoff simulates the schematic of the candidate
that `[vars]` names, with the parasitics that `studies/mh/estimate.tcl`
gives its planned layout. The tau and energy benches run it beside the
extracted dfxtp_1 and kit cell, so the candidate table and the locked rows
read the same figures. signoff then holds every row of the energy bench to
the schematic, the rows of dfxtp_1 and inv_1 included, so those two wait on
`tool:` rows that give their figures (Design review, MC1). The other way,
leaving mh_dfxtp_1 out of the energy bench, would have kept those rows
closed but run the candidates through a second configuration that CI never
sees. The estimate is calibrated on our dfxtp_1 and on the kit's, and the
choice leaves the 10% that the calibration allows (mh_dfxtp_1 note).
