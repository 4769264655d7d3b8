# CI times

We time CI on two cores because a later machine may have no more. The run
below is `HOME=<empty folder> taskset -c 2,3 bash .ci/run` on a clean clone of
commit 4be5d42 (the constraint tables of five slew points with the
interpolation guard), with a read-only copy of the locked lists beside the
clone. It exited 0 with SIGNOFF OPEN and 98 pending rows. The machine was an
AMD EPYC, and a second CI run shared it on two other cores for the first
six minutes.

| stage | wall time (s) | share (min) |
|---|---|---|
| setup (tool and kit checks) | 0 | |
| make test (601 tests, with matplotlib put into `build/venv` from PyPI) | 60 | |
| make views (with the candidates' netlists of `make mh`) | 1 | 2 |
| signoff extract (`make extract`) | 4 | 3 |
| make sim (inv_1, dfxtp_1 and sync2_1 at tt and ss from the committed seeds, with the three cross-checks) | 331 | 20 |
| make block (platform, GDS, flow and picture) | 45 | 8 |
| signoff run (with the faults `sync2_d_clk_swapped` and `no_interpolation_guard`, and the tau, energy and constraints benches) | 318 | 25 |
| whole run | 759 | 60 |

The sync2_1 jobs ran 874 transients each in 222 s (tt) and 232 s (ss), and
the dfxtp_1 jobs 793 in 75 s and 83 s, against 190 and 163 transients with
the three-point tables. signoff's spec check took 196 s, in which the
constraints bench ran ten sessions a corner of 1 to 36 s, two at a time. The
faults check took 102 s, most of it the constraints bench again on the
Liberty without the guard.

The record before, at commit c8ac472 (the mh_dfxtp_1 candidates), took
519 s: `make test` 76 s, `make sim` 210 s, `make block` 63 s and
`signoff run` 164 s.

The record before, at commit ca520b3 (the characterisation speed-up), took
446 s: `make test` 62 s, `make sim` 191 s, `make block` 48 s and `signoff run`
142 s.

The Liberty files that the run wrote equalled the committed ones (signoff's
rebuilt check, 18 of 18), and signoff's liberty and arcs checks passed every
item of the built cells, as at 3d96028. The run at 3d96028 took 1109 s, with
`make sim` at 791 s and `signoff run` at 163 s (spec check 147 s).

In the run at 3d96028 the tau and energy benches ran inside `signoff run`,
whose spec check took 147 s (111 s at ca520b3). The energy bench's nine sessions took 1 to 6 s each, two at a time
(the second check 1 s, the flip-flops 4 to 6 s). The tau bench's sessions
took 64 s (dfxtp_1), 56 s (the kit's SPICE netlist) and 44 s (the kit cell
extracted), and its kick runs 2 s each. The energy bench therefore adds well
under a minute to the run. `make test` holds 47 more tests than at ef6c8bd,
two of which run ngspice on a synthetic cell (about 2 s each).

`make sim` took 791 s at 3d96028, with the jobs at 6 to 9 s (inv_1), 136 and
139 s (dfxtp_1) and 498 and 479 s (sync2_1), past the 12 minutes at which the
design review (DR24) asked for the characteriser to be sped up before the next
cell joins `make sim`.

The previous record, at commit ef6c8bd (the tau bench), took 1341 s on an
Intel Xeon at 2.00 GHz, with `make sim` at 968 s and `signoff run` at 191 s
(spec check 145 s, the tau sessions 60 to 86 s). The record before that, at
commit 64fe636 (sync2_1), took 922 s, with `make sim` at 750 s and `signoff
run` at 68 s. At commit d0f62a1 (before sync2_1) it took 286 s, with `make
sim` at 148 s and `signoff run` at 30 s.

## make sim side by side

Each `make sim CORNERS="tt ss"` below ran under `taskset -c 0,1` (two jobs at
a time) in a clean clone whose views and extraction were made first, one
after the other in one sitting on an AMD EPYC, with nothing else on those two
cores. Commit cb7025d is the faster characteriser with its committed Liberty
and seeds, once as CI runs it and once with `SEEDS=`, which starts every
search from its window as a first characterisation of a cell would.

| job | b8caa1d (s) | cb7025d (s) | cb7025d, `SEEDS=` (s) |
|---|---|---|---|
| sync2_1 at tt | 374.6 | 135.0 | 295.9 |
| sync2_1 at ss | 373.1 | 141.0 | 304.2 |
| dfxtp_1 at tt | 115.2 | 38.8 | 77.4 |
| dfxtp_1 at ss | 107.8 | 41.8 | 80.6 |
| inv_1 at tt | 8.9 | 6.4 | 7.5 |
| inv_1 at ss | 5.2 | 6.9 | 6.1 |
| `make sim`, whole | 621 | 207 | 414 |
| share of b8caa1d | 1 | 0.33 | 0.67 |

Both runs of cb7025d wrote Liberty files equal to the committed ones, and
every cross-check passed in all three runs. The transients a corner went from
619 to 163 (dfxtp_1) and from 758 to 190 (sync2_1) with seeds, and to 455 or
450 and 553 or 559 without. b8caa1d ran the jobs in the order inv_1, dfxtp_1,
sync2_1 a corner, so its second sync2_1 job started at 230 s and ran alone at
the end. cb7025d starts the two sync2_1 jobs first.

## Where a flip-flop job spends its time

`tclsh char/profile.tcl CELL tt` ran each deck with a line after every
transient (the profile script of commit 85025cd, copied into a checkout of
b8caa1d for the old deck). These runs shared the machine with other ngspice
jobs on other cores, so their seconds are a little longer than the jobs'
above, and the split is what they show.

dfxtp_1 at tt:

| kind | b8caa1d transients | b8caa1d (s) | points a transient | cb7025d without seeds | (s) | cb7025d from seeds | (s) | points a transient |
|---|---|---|---|---|---|---|---|---|
| clock to Q | 49 | 42.8 | 3872 | 49 | 24.0 | 49 | 22.9 | 1703 |
| reference | 3 | 3.1 | 5501 | 3 | 4.3 | 3 | 3.7 | 5501 |
| setup | 208 (36 end checks) | 26.1 | 543 | 138 | 16.3 | 36 | 4.0 | 518 |
| hold | 208 (36 end checks) | 32.6 | 555 | 141 | 17.8 | 36 | 4.5 | 537 |
| pulse | 136 (24 end checks) | 18.7 | 552 | 109 | 15.1 | 24 | 3.4 | 546 |
| clock pin | 7 | 4.6 | 3085 | 7 | 5.6 | 7 | 4.7 | 3085 |
| data pin | 7 | 2.0 | 1512 | 7 | 2.7 | 7 | 2.4 | 1512 |
| leakage | 1 | 0.1 | 479 | 1 | 0.2 | 1 | 0.1 | 479 |
| all | 619 | 130.0 | 876 | 455 | 86.0 | 163 | 45.7 | 1127 |

sync2_1 at tt:

| kind | b8caa1d transients | b8caa1d (s) | points a transient | cb7025d without seeds | (s) | cb7025d from seeds | (s) | points a transient |
|---|---|---|---|---|---|---|---|---|
| clock to Q | 49 | 182.2 | 8763 | 49 | 73.1 | 49 | 67.1 | 3298 |
| reference | 6 | 23.0 | 9472 | 6 | 23.7 | 6 | 23.7 | 9472 |
| setup | 208 (36 end checks) | 50.2 | 560 | 141 | 32.6 | 36 | 8.4 | 534 |
| hold | 208 (36 end checks) | 53.4 | 574 | 142 | 35.8 | 36 | 8.2 | 556 |
| pulse | 136 (24 end checks) | 27.7 | 578 | 100 | 25.0 | 24 | 5.3 | 572 |
| pulse (later stage) | 136 (24 end checks) | 61.0 | 1228 | 100 | 50.3 | 24 | 10.9 | 1222 |
| clock pin | 7 | 13.0 | 5147 | 7 | 12.9 | 7 | 14.1 | 5147 |
| data pin | 7 | 6.9 | 2746 | 7 | 7.1 | 7 | 7.2 | 2746 |
| leakage | 1 | 0.4 | 710 | 1 | 0.5 | 1 | 0.3 | 710 |
| all | 758 | 417.8 | 1351 | 553 | 261.0 | 190 | 145.1 | 1877 |

The clock-to-Q tables were a third of dfxtp_1's job and 44% of sync2_1's. Their
step cap of a fiftieth of 0.05 ns plus 5 ns/pF times the load is 1.05 ps at the
smallest load, so a transient took one time point every picosecond of its 13 or
22 ns. The 5 ps floor takes them to 1703 and 3298 points.

The constraint and pulse-width trials were the rest. Each simulates about 5 ns
(11 ns for a later stage's pulse width) at the 10 ps cap, so its points follow
its length: 36% to 44% fall before the clock ramp starts, about 20% in the
nanosecond after it, and the rest in the settling time at the end (73%, 9% and
18% for a later stage, whose preparing pulses come first). The change cuts
their count: 48 searches of dfxtp_1 took 552 trials at b8caa1d, 388 on the
grid without seeds, and 96 from seeds.

These ways were measured on dfxtp_1 at tt and not taken:

- A cap that holds only around the capture. ngspice has no cap that changes
  within a transient, and a grid of breakpoints every 25 ps around the
  capture (with a 100 ps cap elsewhere) starts the step again at a tenth and
  the order at one after every breakpoint. The job took 109 s against 124 s
  for the unchanged deck under a similar load, and the hold of D rising at
  CLK 0.01 ns and D 1.5 ns moved by 15 ps. Its holds lay up to 12 ps from a
  run with a 5 ps cap throughout, where the unchanged deck's lay within 6 ps.
- A state saved before the trial. `snload` loads a snapshot only into a fresh
  circuit, which reads the deck and the kit's models again in 0.4 to 0.6 s,
  against 0.12 s for a whole trial.
- Copies of the cell in one transient. One clock-to-Q transient took 1.3 s
  with one copy, 5.0 s with four and 10.1 s with eight.
- One ngspice process a table group. On two cores the four flip-flop jobs
  already keep both cores busy once the longest start first, and each group
  of sync2_1 would repeat its six reference delays (24 s).

## Projection for the first release

The jobs of cb7025d above, with the other cells of the first release scaled
from them as the previous projection did (mh_dfxtp_1 1.3 and dfrtp_1 1.5
times dfxtp_1, for its recovery and removal tables and its reset arcs, sync3_1
1.6 times sync2_1), and the logic cells as before. The two cores take the
longest jobs first, and the library, Verilog delays and cross-checks add
about 20 s.

| cell | scale | tt and ss from seeds (s) | tt and ss without seeds (s) | tt and ss at b8caa1d (s) |
|---|---|---|---|---|
| inv_1 | measured | 13 | 14 | 14 |
| buf_4 | 49 transients | 20 | 20 | 20 |
| nand2b_1 | 98 transients | 32 | 32 | 32 |
| conb_1 | leakage only | 2 | 2 | 2 |
| dfxtp_1 | measured | 81 | 158 | 223 |
| mh_dfxtp_1 | 1.3 | 105 | 205 | 290 |
| dfrtp_1 | 1.5 | 121 | 237 | 335 |
| sync2_1 | measured | 276 | 600 | 748 |
| sync3_1 | 1.6 | 442 | 960 | 1196 |
| total of jobs | | 1092 | 2228 | 2860 |
| `make sim` on two cores | | about 9.5 minutes | about 19 minutes | about 24 minutes |

CI runs from the committed seeds, so with the first release in, `make sim`
takes about 9.5 minutes on this machine and about 16 minutes on the Intel Xeon
of the ef6c8bd run, which was 1.65 times slower. A first characterisation of
a new cell runs without seeds and costs about twice its seeded job, once,
in the commit that adds the cell and its seeds.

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
