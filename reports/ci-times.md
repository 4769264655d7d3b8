# CI times

We time CI on two cores because a later machine may have no more. The run
below is `HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a clean clone of
commit 33034de, with a read-only copy of the locked lists beside the clone. It
exited 0 with SIGNOFF OPEN and 120 pending rows. The machine was an Intel Xeon
at 2.00 GHz.

| stage | wall time (s) | share (min) |
|---|---|---|
| setup (tool and kit checks) | 0 | |
| make test (130 tests) | 2 | |
| make views | 1 | 2 |
| signoff extract (`make extract`) | 3 | 3 |
| make sim (tt and ss, with the hand RC cross-check) | 9 | 20 |
| make block | not in CI yet | 8 |
| signoff run | 13 | 25 |
| whole run | 28 | 60 |

A second run of the same kind on commit 37051ea, which only moves the ngspice
call into one procedure, took 34 s in all, with `make sim` at 13 s and
`signoff run` at 16 s.

## Cost of one cell at one corner

| job | ngspice processes | transients | wall time (s) |
|---|---|---|---|
| inv_1 at tt | 1 | 49 | 8.0 |
| inv_1 at ss | 1 | 49 | 6.9 |

Both jobs ran at once, one on each core. Loading the kit's combined models
took about 0.4 s a process here (an operating point alone, with the kit's
start-up file), not the 7 s that the architecture gives, so the transients set
the cost. The models under `libs.tech/ngspice` took 32 s to load, which is why
the characteriser never uses them.

## Projection for the eleven cells

The flip-flops are not drawn yet, so their cost is estimated from a probe on
the kit's sky130_fd_sc_hd__dfxtp_1 as `signoff extract` writes it (24 devices,
80 capacitors). One thread ran 20 transients of 9 ns at a 2 ps maximum step
in 14.4 s (0.72 s each) and 20 transients of 3 ns at a 5 ps step in 2.9 s
(0.14 s each). We assume for each flip-flop at one corner:

- 49 CLK to Q transients of the long kind, about 35 s
- setup and hold for both D edges on the kit's 3 x 3 constraint grid with 10
  bisection steps, 360 short transients, about 50 s
- minimum pulse width high and low, 20 short transients, about 3 s

That is about 90 s at tt. We allow 1.4 times that at ss, so about 215 s for
both corners. The other flip-flops are scaled by their size against dfxtp_1.

| cell | scale | tt and ss (s) |
|---|---|---|
| inv_1 | measured | 15 |
| buf_4 | 49 transients | 20 |
| nand2b_1 | 98 transients (one side state each) | 32 |
| conb_1 | leakage only | 2 |
| tap_1, fill_1 | no simulation | 0 |
| dfxtp_1 | 1.0 | 215 |
| mh_dfxtp_1 | 1.3 | 280 |
| dfrtp_1 | 1.5 (recovery and removal too) | 320 |
| sync2_1 | 1.8 | 390 |
| sync3_1 | 2.6 | 560 |
| total | | 1834 |

On two cores that is about 15 minutes, inside the 20 minute share of `make
sim`. The longest single job (sync3_1 at ss, about 330 s) is shorter than the
rest put together, so the two cores stay busy. The projection is redone with
measured figures when dfxtp_1 is characterised.
