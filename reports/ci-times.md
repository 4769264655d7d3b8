# CI times

We time CI on two cores because a later machine may have no more. The run
below is `HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a clean clone of
commit 3d96028 (the energy bench), with a read-only copy of the locked lists
beside the clone. It exited 0 with SIGNOFF OPEN and 95 pending rows. The
machine was an AMD EPYC. The commits after 3d96028 move shared code of the two
benches into `studies/session.tcl` and `studies/figures.py`, and change the
documents.

| stage | wall time (s) | share (min) |
|---|---|---|
| setup (tool and kit checks) | 0 | |
| make test (423 tests, with matplotlib put into `build/venv` from PyPI) | 80 | |
| make views | 1 | 2 |
| signoff extract (`make extract`) | 4 | 3 |
| make sim (inv_1, dfxtp_1 and sync2_1 at tt and ss, with the three cross-checks) | 791 | 20 |
| make block (platform, GDS, flow and picture) | 70 | 8 |
| signoff run (with the fault `sync2_d_clk_swapped` and the tau and energy benches) | 163 | 25 |
| whole run | 1109 | 60 |

The tau and energy benches ran inside `signoff run`, whose spec check took
147 s. The energy bench's nine sessions took 1 to 6 s each, two at a time
(the second check 1 s, the flip-flops 4 to 6 s). The tau bench's sessions
took 64 s (dfxtp_1), 56 s (the kit's SPICE netlist) and 44 s (the kit cell
extracted), and its kick runs 2 s each. The energy bench therefore adds well
under a minute to the run. `make test` holds 47 more tests than at ef6c8bd,
two of which run ngspice on a synthetic cell (about 2 s each).

The Liberty files that the run wrote equalled the committed ones (signoff's
rebuilt check, 18 of 18). `make sim` took 791 s here, with the jobs at 6 to
9 s (inv_1), 136 and 139 s (dfxtp_1) and 498 and 479 s (sync2_1). It is still
past the 12 minutes at which the design review (DR24) asks for the
characteriser to be sped up before the next cell joins `make sim`.

The previous record, at commit ef6c8bd (the tau bench), took 1341 s on an
Intel Xeon at 2.00 GHz, with `make sim` at 968 s and `signoff run` at 191 s
(spec check 145 s, the tau sessions 60 to 86 s). The record before that, at
commit 64fe636 (sync2_1), took 922 s, with `make sim` at 750 s and `signoff
run` at 68 s. At commit d0f62a1 (before sync2_1) it took 286 s, with `make
sim` at 148 s and `signoff run` at 30 s.

## Set-up in two commands

The README's two set-up commands were timed on a second clean clone of af5df1a
at the same time, on the other two cores (`taskset -c 0,1`, empty HOME).

| command | exit | wall time (s) |
|---|---|---|
| make all | 0 | 203 |
| make test | 0 | 44 (241 passed, 0 failed) |

## Earlier runs

At commit d591b0c (the block's first run) CI took 250 s, with `make sim` at
156 s and `make block` at 54 s. In that block stage the step logs of the flow
add up to 9 s (detailed routing 3 s, the GDS merge 3 s). The block holds 24
logic cells among 1,688 instances, most of them fill_1. Each step's database
hash in that run equalled the one of a `make block` in the working tree, so
the routed result repeats with the fixed seed.

The run at commit 9b3de5e (item 3, before the block) took 157 s, with `make
sim` at 128 s and `signoff run` at 23 s. The earlier runs, with inv_1 alone,
took 28 s (commit 33034de) and 34 s (commit 37051ea), with `make sim` at 9 s
and 13 s.

## Cost of one cell at one corner

| job | ngspice processes | transients | wall time (s) |
|---|---|---|---|
| inv_1 at tt | 1 | 49 | 8.0 |
| inv_1 at ss | 1 | 49 | 6.9 |
| dfxtp_1 at tt | 1 | 619 | 106.6 |
| dfxtp_1 at ss | 1 | 619 | 104.6 |
| sync2_1 at tt | 1 | 758 | 427.6 |
| sync2_1 at ss | 1 | 758 | 471.9 |

The inv_1 jobs were timed at commit 33034de and the dfxtp_1 jobs in `make sim
CORNERS="tt ss" JOBS=4` at commit 9b3de5e, and the sync2_1 jobs in the CI run
of commit 64fe636 above. Each pair ran at once, one job a core. Loading the kit's combined models
took about 0.4 s a process here (an operating point alone, with the kit's
start-up file), not the 7 s that the architecture gives, so the transients set
the cost. The models under `libs.tech/ngspice` took 32 s to load, which is why
the characteriser never uses them.

## Projection for the eleven cells

dfxtp_1 is now measured: 619 transients and about 105 s a corner, 211 s for
both. The earlier probe on the kit's hd dfxtp_1 had projected 215 s. The
other flip-flops are scaled by their size against dfxtp_1.

| cell | scale | tt and ss (s) |
|---|---|---|
| inv_1 | measured | 15 |
| buf_4 | 49 transients | 20 |
| nand2b_1 | 98 transients (one side state each) | 32 |
| conb_1 | leakage only | 2 |
| tap_1, fill_1 | no simulation | 0 |
| dfxtp_1 | measured | 211 |
| mh_dfxtp_1 | 1.3 | 274 |
| dfrtp_1 | 1.5 (recovery and removal too) | 317 |
| sync2_1 | measured | 900 |
| sync3_1 | 1.6 of sync2_1 | 1440 |
| total | | 3230 |

sync2_1 took 2.4 times its projection. Its two stages have twice the
devices, and every waveform carries one preparing pulse per stage and one
capture pulse per later stage, each held for the settling window of about
1.5 ns. On two cores the total is about 27 minutes, past the 20 minute
share of `make sim`, so the stage must be split or sped up before sync3_1
is added (shorter capture pulses, or the constraint bisections of a later
stage in a job of their own). The setup sweep of the
cross-check adds 23 short transients a corner for each flip-flop.
