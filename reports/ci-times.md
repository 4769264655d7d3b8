# CI times

We time CI on two cores because a later machine may have no more. The run
below is `HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a clean clone of
commit d0f62a1, with a read-only copy of the locked lists beside the clone. It
exited 0 with SIGNOFF OPEN and 105 pending rows. The machine was an Intel Xeon
at 2.00 GHz. The commit after d0f62a1 changes only this report.

| stage | wall time (s) | share (min) |
|---|---|---|
| setup (tool and kit checks) | 0 | |
| make test (241 tests) | 41 | |
| make views | 1 | 2 |
| signoff extract (`make extract`) | 4 | 3 |
| make sim (inv_1 and dfxtp_1 at tt and ss, with both cross-checks) | 148 | 20 |
| make block (platform, GDS, flow and picture) | 62 | 8 |
| signoff run | 30 | 25 |
| whole run | 286 | 60 |

The same script on a clean clone of af5df1a, which differs from d0f62a1 only
in one test helper and one Makefile condition, took 269 s under `taskset -c
2,3`.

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

The inv_1 jobs were timed at commit 33034de and the dfxtp_1 jobs in `make sim
CORNERS="tt ss" JOBS=4` at commit 9b3de5e. Each pair ran at once, one job a
core. Loading the kit's combined models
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
| sync2_1 | 1.8 | 380 |
| sync3_1 | 2.6 | 549 |
| total | | 1800 |

On two cores that is about 15 minutes, inside the 20 minute share of `make
sim`. The longest single job (sync3_1 at ss, about 275 s) is shorter than
the rest put together, so the two cores stay busy. The setup sweep of the
cross-check adds 23 short transients a corner for each flip-flop.
