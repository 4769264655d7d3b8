# tau bench

Written by `studies/tau/report.tcl` from the run of `signoff sim signoff/nivora.toml tau --corner tt` at commit d8bb2f9,
with `reports/tau.png` drawn from the same run by `studies/tau/plot.py`,
both at tt (1.80 V, 25 C). Each netlist ran in one ngspice session with
`reltol=1e-6 vntol=1e-9 abstol=1e-15`, a transient step of at most 1 ps,
the bench's two-device driver on CLK and D, and 5 fF on Q. The tipping
offset t0 was bisected in 24 steps from a 600 ps window, and ts (CLK 50% to Q 50%)
was taken at nine offsets, quarter decades from 1e-14 s to 1e-12 s past t0 on the
capturing side (D rising). tau is minus the slope of ts on ln(offset). A fit
passes with r² at least 0.995 and both drop-one changes under 5.0%.

| netlist | tau (ps) | r² | drop smallest | drop largest | fit | tau, 1e-14 to 1e-13 s | tau, 1e-13 to 1e-12 s |
|---|---|---|---|---|---|---|---|
| nivora__dfxtp_1, extracted by signoff | 59.5 | 0.9977 | -1.94% | +2.23% | passes | 64.3 | 54.3 |
| sky130_fd_sc_hd__dfxtp_1, the kit's SPICE netlist | 44.3 | 0.9999 | -0.36% | -0.05% | passes | 44.2 | 44.5 |
| sky130_fd_sc_hd__dfxtp_1, extracted by signoff | 68.1 | 0.9997 | -0.60% | +1.08% | passes | 69.4 | 66.4 |

nivora__dfxtp_1 over the kit's SPICE netlist: 1.343. The kit cell extracted over its SPICE netlist: 1.539.

## Kick check

The master latch is held with CLK high and D low at the point where the source holding its first
node carries no current. That node alone is moved by 1e-06 V, and the latch is let go. The growth
from 10 uV to 10 mV is fitted against time. The locked row holds mh_dfxtp_1's kick to 20% of its fit.

| latch | kick tau (ps) | r² | drop smallest | drop largest | against the fit |
|---|---|---|---|---|---|
| nivora__dfxtp_1 (extracted), master latch m and mb | 84.9 | 1.0000 | +0.01% | -0.04% | +42.7% |
| sky130_fd_sc_hd__dfxtp_1 (SPICE netlist), master latch a_466_413# and a_634_159# | 46.3 | 1.0000 | +0.03% | -0.09% | +4.5% |

## Settling times

ts in ps at each offset past t0.

| offset (s) | dfxtp | kit | kit_extracted |
|---|---|---|---|
| 1e-14 | 734.3 | 470.3 | 758.7 |
| 1.78e-14 | 695.8 | 442.6 | 717.4 |
| 3.16e-14 | 658.2 | 418.4 | 677.7 |
| 5.62e-14 | 621.6 | 393.3 | 638.1 |
| 1e-13 | 586.3 | 367.8 | 598.6 |
| 1.78e-13 | 552.5 | 342.2 | 559.2 |
| 3.16e-13 | 520.3 | 316.7 | 519.6 |
| 5.62e-13 | 490.0 | 290.8 | 480.7 |
| 1e-12 | 461.3 | 265.4 | 446.7 |
