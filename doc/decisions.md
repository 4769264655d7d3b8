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

### Structural netlist

The top level (`block/nivora_block.v`) instantiates our cells by name and is
handed to the flow as its synthesised netlist (`SYNTH_NETLIST_FILES`), so
Yosys does not run. Synthesis would fold the inverter chain away, and every
instance in the block is meant to be there.

### No buffer cell yet

OpenROAD's resizer stops with RSZ-0022 and its clock tree builder with
RSZ-0110 when the library has no buffer. Until buf_4 is drawn, the flow runs
without them.

| setting | effect |
|---|---|
| `REMOVE_ABC_BUFFERS = 1` | the floorplan removes buffers instead of repairing timing |
| `GPL_TIMING_DRIVEN = 0` | global placement is not timing driven |
| `DONT_BUFFER_PORTS = 1` | no buffers on the ports |
| `PRE_RESIZE_TCL`, `PRE_CTS_TCL` | `no_buffer.tcl` replaces the slew and capacitance repair and the clock tree builder by a message |
| `SKIP_CTS_REPAIR_TIMING = 1`, `SKIP_INCREMENTAL_REPAIR = 1` | no timing repair after the clock tree or global routing |

The clock pin therefore drives the eight flip-flops over one routed net, and
the clock is not balanced. The block is small enough that this holds timing
at the 5 ns period of `block/nivora_block.sdc`. When buf_4 lands, these
settings are removed and the flow builds a clock tree.

### No tie cell yet

The netlist holds no constant, so the flow's tie fanout repair is skipped
(`SKIP_REPAIR_TIE_FANOUT = 1`). conb_1 joins the block when it is drawn.

### No antenna diode

The library has no diode cell, so antenna repair is skipped
(`SKIP_ANTENNA_REPAIR = 1`). The flow's own antenna check still runs after
detailed routing and prints its count in the route log. The `routed` check
of `signoff` does not judge antennas.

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
