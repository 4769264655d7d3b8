# sync2_1

nivora__sync2_1 is a two-stage synchroniser: two master-slave flip-flops in
series on one pair of clock inverters. Q takes the value that D had two
rising CLK edges earlier. The first stage may go metastable when D changes
near the edge, and it resolves until the second stage's master closes at the
next rising edge.

## Ports

| port | direction | function |
|---|---|---|
| CLK | input | clock, both stages take their input on its rising edge |
| D | input | asynchronous data |
| Q | output | D as it was two rising edges of CLK earlier |
| VPWR, VGND | supply | rails, 1.80 V and 0 V at tt |
| VPB, VNB | body | nwell and pwell |

No inner node is a pin.

## Circuit

Each stage is the whole of dfxtp_1 without its clock inverters (see the
dfxtp_1 note). The first stage's output inverter drives q1, which the second
stage's master gate takes as its D. The second stage's output is Q.

| node | level | driven by |
|---|---|---|
| ckb, ckd | !CLK, CLK | the clock inverters (MN1, MP1 and MN2, MP2), shared by both stages |
| m1, mb1, s1, sb1 | as m, mb, s, sb of dfxtp_1 | first stage (MN3 to MN10, MP3 to MP10) |
| q1 | D at the last rising edge | MN11, MP11 |
| m2, mb2, s2, sb2 | as above, from q1 | second stage (MN12 to MN19, MP12 to MP19) |
| Q | q1 at the last rising edge | MN20, MP20 |

The first stage keeps its own output inverter so that the second master
hangs on q1 rather than on sb1. sb1 drives the first slave's keeper, and
with CLK low an unresolved level in the first slave resolves in that loop.
The second master charges m2 from q1 through a minimum transmission gate
while CLK is low, which takes about 0.45 ns at tt, and m2 would otherwise
load the loop for that long. The first stage therefore has the period less
its CLK-to-q1 delay and the second stage's setup to resolve, not a whole
period. We have not measured its resolution constant.

Device sizes follow dfxtp_1, except the clock inverters. Their load is
twice that of dfxtp_1, so their pfets are 0.90 um wide (0.64 um in
dfxtp_1). The nfets stay at 0.42 um, because a wider diffusion would bring
the ckb pad above it within 0.19 um of the diffusion (licon.14), and two
fingers would make the cell as wide as two dfxtp_1. The clock phases are
slower than in dfxtp_1 as a result. At tt ckd follows CLK by 208 ps rising
and 232 ps falling, against 149 ps and 178 ps in dfxtp_1 (one transient of
each extracted netlist), and the first stage needs a longer hold for D
rising.

The devices and wiring of both cells come from one generator
(`nivora::layout::flipflop`), which places the stages 13 sites apart and
the clock inverters after the last stage. dfxtp_1's views are unchanged by
the move to the generator.

## Layout

The cell is 29 sites (13.92 um by 3.33 um, 46.35 um2), against 32 sites for
two dfxtp_1 and a locked goal of 54.35 um2 (two hs dfxtp_1). Sharing the
clock inverters saves the three sites.

The columns of each stage are those of dfxtp_1 up to its output riser. q1
runs on li at level 2 from the first stage's output riser to the second
stage's D riser, whose contact stands 0.70 um from the output contact. The
clock phases ride the metal1 tracks of dfxtp_1 across both stages to the
clock inverters at the right end.

## Characterisation

The characteriser takes the cell as a flip-flop of two stages, watched at
q1 for its setup, hold and first-stage pulse widths, and at Q for CLK to Q
and the second stage's pulse widths (see Several stages in the
characterisation note).

## Figures

The table gives the tt Liberty figures of both flip-flops that `make lib`
wrote at commit 03f9f5f (`lib/liberty/`). Delays
are at CLK slew 0.0531 ns and a Q load of 3.57 fF. Constraints and pulse
widths are at slews of 0.01 ns.

| figure | nivora__sync2_1 | nivora__dfxtp_1 |
|---|---|---|
| area (um2) | 46.35 (29 sites) | 25.57 (16 sites) |
| CLK to Q rise / fall (ps) | 395 / 436 | 327 / 381 |
| Q transition rise / fall (ps) | 75 / 89 | 74 / 90 |
| setup, D rise / fall (ps) | -57 / 44 | -16 / 50 |
| hold, D rise / fall (ps) | 130 / 23 | 69 / 7 |
| pulse width high / low (ps) | 306 / 266 | 254 / 194 |
| CLK / D capacitance (fF) | 2.27 / 4.79 | 1.99 / 4.80 |
| leakage, mean of states (pW) | 25.1 | 13.8 |

CLK to Q is about 60 ps longer than in dfxtp_1 because the shared clock
inverters drive both stages, and the second stage sets the high pulse
width. Each pulse width holds with the other phase long. A clock with both
phases at their widths lost data in a ten-cycle run at tt and ss, because
q1 then reaches the second master late. The design review records it
(SR3), and `signoff/pending` lists it as a miss.

## Planted fault

`tests/faults/sync2_d_clk_swapped.patch` exchanges D and CLK in the recipe,
in the device nets and the pin shapes alike. The layout, the CDL and LVS
still agree, and signoff's logic check of the cell must fail. The
`[[fault]]` entry in `signoff/nivora.toml` rebuilds the views, copies the
CDL and LEF over the committed ones and extracts again before the check.
