# Nivora

Nivora is a Tcl package for Magic that draws the synchroniser cells and
interconnect test structures of a SKY130 shuttle test die on a 3.33 um row
template. Every transistor comes from Magic's sky130 gencell generators, and
Tcl procedures place them, paint the wiring and label the pins, so no cell is
drawn by hand. The Row template note (`doc/template.md`) gives the template's
values with the rules behind them, and the Design review table
(`doc/design_review.rst`) lists the faults found in the plan and their fixes.
The dfxtp_1 note (`doc/dfxtp_1.md`) gives the flip-flop's circuit, layout and
figures beside the kit's, the sync2_1 note (`doc/sync2_1.md`) the two-stage
synchroniser built from the same stages, and the Decisions note (`doc/decisions.md`) records
choices made where the plan left them open.

## Use

`make install` puts the package in `/usr/local/share/tcltk/nivora`, a folder
on the package path of Magic's Tcl (write access to it is needed), and `make
uninstall` takes those files away again. `PREFIX=DIR` installs into
`DIR/nivora` instead, and that `DIR` must then be on `TCLLIBPATH`. After that
the package loads in stock Magic from any folder:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    % package require nivora
    % nivora::cell inv_1
    % nivora::viachain mcon -links 200
    % nivora::viachain via -links 400
    % nivora::ringosc inv_1 -stages 31 -enable nand2b_1
    % nivora::metachain mh_dfxtp_1

Without an install, `lappend auto_path tcl` from the repository root does the
same before `package require nivora`. The make targets start Magic through the
Makefile's `MAGIC` command, and their scripts put `tcl/` on the package path
themselves.

| call | builds | state |
|---|---|---|
| `nivora::cell NAME ?-out DIR?` | one cell and its views, in `build/` by default | built for tap_1, fill_1, inv_1, dfxtp_1 and sync2_1 |
| `make sim CORNERS="tt ss"` | Liberty at each corner from our own ngspice runs | built for inv_1, dfxtp_1 and sync2_1 (tap_1 and fill_1 get area and supplies) |
| `make block` | a block of every row cell, placed and routed by OpenROAD | built with tap_1, fill_1, inv_1, dfxtp_1 and sync2_1 |
| `make tau-report` | the tau bench alone, and its report in `reports/tau.md` and `reports/tau.png` | built on dfxtp_1 and the kit's dfxtp_1; the report does not show mh_dfxtp_1 yet |
| `make energy-report` | the energy bench alone, and its report in `reports/energy.md` and `reports/energy.png` | built on dfxtp_1 and the kit's dfxtp_1; the report does not show mh_dfxtp_1 yet |
| `make mh` | the mh_dfxtp_1 candidates' netlists in `build/mh/`, plain and with the estimated parasitics of their planned layouts (part of `make views`) | built; mh_dfxtp_1 is chosen but not drawn |
| `make mh-table` | every candidate and both calibration cells through the tau and energy benches, capture at tt and ss, and `reports/mh_candidates.md` | built; takes about half an hour |
| `nivora::viachain mcon\|via -links N` | a via chain with its marker, in its own child cell | not built yet |
| `nivora::ringosc inv_1 -stages 31 -enable nand2b_1` | a ring oscillator of library cells | not built yet |
| `nivora::metachain CUT` | a launch skew ladder feeding the cell under test | not built yet |

The three calls not built yet, the other cells of the first release and the
specification's `make all-corners` target each have their rows in
`signoff/pending`.

## Set-up

Tools needed (the programs on PATH):

| tool | used for |
|---|---|
| Magic 8.3 | drawing, extraction and DRC |
| netgen | LVS |
| ngspice | characterisation and benches |
| KLayout | the via-chain deck and the kit's DRC deck |
| sky130A kit at `$PDK_ROOT` | technology files, models and kit cells |
| OpenROAD-flow-scripts at `$FLOW_HOME`, with OpenROAD and Yosys | the routed block |
| `signoff` | sign-off (see `signoff help`) |
| Python 3 with `venv` | the studies' plots: `make test` puts matplotlib from PyPI into `build/venv` the first time |

On a fresh machine, with `PDK_ROOT` and `FLOW_HOME` set, two commands do the
whole set-up:

    make all
    make test

`make all` (also the default goal) runs `make views`, `make extract`, `make
sim` and `make block` in that order, and ends with the routed block and its
picture. `make test` runs the tcltest suite and ends with a plain `N passed, N
failed` line. In the CI run of commit 4be5d42 on two cores of a clean
clone (CI times report, `reports/ci-times.md`), the steps of `make all` took
381 s together and `make test` 60 s, with the first install of
matplotlib into `build/venv`.

The single targets stay for working on one step. `make views` draws every
built cell and writes its views into `build/`. `make extract` runs `signoff
extract` on the built cells, and `make sim` characterises each cell with logic
on that netlist at the corners of `CORNERS` (default `tt ss`), one ngspice job
a cell and corner, `JOBS` at a time (default `nproc`), the flip-flops first.
It then writes the Liberty files and puts the Verilog delays from the tt
Liberty into the models. Each setup, hold and pulse-width search of a
flip-flop starts from its committed result in `lib/seeds/`, and `make sim
SEEDS=` starts every search afresh. The Characterisation note
(`doc/characterisation.md`) gives the method.

`make block` needs the views and the tt Liberty of the steps before it. It
assembles an OpenROAD platform in `build/platform/nivora` from the sky130hs
technology files, sky130hd's KLayout files and our own LEF, Liberty and GDS
(Magic writes the GDS from each `.mag`), then runs OpenROAD-flow-scripts on the top netlist in `block/`
(a synchroniser array of one sync2_1 and three pairs of dfxtp_1 behind an
asynchronous input, and a chain of
sixteen inv_1, with tap_1 taps and fill_1 fill). The flow works in
`build/block-flow`, and the final database, GDS and netlist are copied to
`build/block/`. Two checks of our own follow. The final netlist must hold
every instance of `block/nivora_block.v` as written (`block/instances.tcl`),
and every layer of the GDS must be one of the kit's, with routing on each
layer the router draws (`block/layers.py`). A picture of the routed block is left in
`build/block/nivora_block.png` (drawn by `klayout -zz` with
`block/picture.py`). To look at the block itself, open it in KLayout with

    klayout build/block/6_final.gds

Routed results are never committed.

## Studies

Each study is a command bench of `signoff/nivora.toml` that prints its
figures as `name = number`, and `signoff run` holds them to the
specification's rows. The tau bench (`studies/tau/`) fits the resolution
constant of dfxtp_1 and of the kit's sky130_fd_sc_hd__dfxtp_1, from the
kit's SPICE netlist and from its extraction, with a kick check on each master
latch. `signoff sim signoff/nivora.toml tau --corner tt` prints its figures,
and `make tau-report` rewrites the tau report (`reports/tau.md`, with
`reports/tau.png`) from a run of its own. The tau note (`doc/tau.md`) gives
the method and the results. The energy bench (`studies/energy/`) measures
the energy per clock cycle of the same flip-flops at activity 0 and 1, with
the charge that their CLK and D pins draw, and checks its sum with inv_1 on
a 100 fF capacitor against C V². `make energy-report` rewrites the energy
report (`reports/energy.md`, with `reports/energy.png`), and the energy note
(`doc/energy.md`) gives the method and the results. Both benches run
nivora__mh_dfxtp_1 too. It has no layout yet, so signoff simulates the
schematic that `[vars]` picks in `signoff/nivora.toml` (`candidate` and
`parasitics`, for example `signoff sim signoff/nivora.toml tau -D
candidate=nfet_write -D parasitics=plain`). The candidates are in
`studies/mh/candidates.tcl`, and the mh_dfxtp_1 note (`doc/mh_dfxtp_1.md`)
gives the estimate, the choice and its circuit. The constraints
bench (`studies/constraints/`) gives the extracted dfxtp_1 and sync2_1 the
setup, hold and pulse widths that a timing tool interpolates from the
Liberty file between its index points, at tt and ss, and counts the cases
in which the flip-flop takes the wrong value (Characterisation note,
section Constraints between index points). The chains,
ring-oscillator and metachain benches, and the rows that need mh_dfxtp_1
drawn, are on `signoff/pending`.

## Views

| file | view |
|---|---|
| `build/nivora__NAME.mag` | layout |
| `build/nivora__NAME.cdl` | schematic, written from the cell's device list and never from extraction |
| `build/nivora__NAME.lef` | abstract |
| `build/nivora__NAME.v` | Verilog model, with `specify` delays after `make sim` |
| `build/liberty/nivora__tt_025C_1v80.lib` | Liberty at tt (and `ss_100C_1v60` at ss) |
| `build/nivora_site.lef` | the `nivora_site` SITE |

Copies of the LEF, CDL, Verilog and Liberty views are committed in `lib/lef/`,
`lib/cdl/`, `lib/verilog/` and `lib/liberty/`, with the flip-flops' search
results in `lib/seeds/`. `make lib` refreshes them from a fresh build,
extraction and characterisation, and sign-off checks that they equal the
views CI has just rebuilt.

## Sign-off

The machine's `signoff` command judges the library, and the project only
configures it, in `signoff/nivora.toml`. The specification's limits are in
`signoff/nivora.limits.toml`, which is locked. CI runs
`signoff run signoff/nivora.toml` whole on what it has just built. Only
SIGNOFF PASS on the last line is signed off. SIGNOFF OPEN means that
everything failing is on `signoff/pending`, which lists every cell, study and
fault not built yet.

## CI

    bash .ci/run

The script fails with a clear line when a tool or the kit is missing. It then
runs `make test`, `make views`, `make extract`, `make sim CORNERS="tt ss"`,
`make block` and `signoff run`, printing each stage's wall time, prints `signoff/pending`, and
fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN. The CI times report
(`reports/ci-times.md`) records a run on two cores.
