# CI times

We time CI on two cores because a later machine may have no more. The run
below is `HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a clean clone of
commit 64fe636 (sync2_1), with a read-only copy of the locked lists beside the
clone. It exited 0 with SIGNOFF OPEN and 94 pending rows. The machine was an
Intel Xeon at 2.00 GHz. The commit after 64fe636 changes only this report and
fills that commit into two notes.

| stage | wall time (s) | share (min) |
|---|---|---|
| setup (tool and kit checks) | 0 | |
| make test (309 tests) | 35 | |
| make views | 1 | 2 |
| signoff extract (`make extract`) | 5 | 3 |
| make sim (inv_1, dfxtp_1 and sync2_1 at tt and ss, with the three cross-checks) | 750 | 20 |
| make block (platform, GDS, flow and picture) | 63 | 8 |
| signoff run (with the fault `sync2_d_clk_swapped`) | 68 | 25 |
| whole run | 922 | 60 |

In `make sim` the two sync2_1 jobs took 428 s (tt) and 472 s (ss) and ran
side by side after the dfxtp_1 jobs, so they set the stage's time. The
Liberty files that the run wrote were equal, byte for byte, to the ones
committed in `lib/liberty/`.

The previous record, at commit d0f62a1 (before sync2_1), took 286 s, with
`make sim` at 148 s and `signoff run` at 30 s.

`make test` grew from 2 s at commit d591b0c to about 40 s, because the block
tests start tclsh and KLayout and the install tests start Magic twice.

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
