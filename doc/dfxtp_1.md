# dfxtp_1

nivora__dfxtp_1 is a positive-edge D flip-flop built as a master latch and a
slave latch, each closed by a transmission gate and held by a clocked
inverter. Two local inverters make the clock phases, so the cell needs only
CLK from outside. It is the base of sync2_1, sync3_1 and dfrtp_1, and the
reference of the tau study.

## Ports

| port | direction | function |
|---|---|---|
| CLK | input | clock, D is taken on its rising edge |
| D | input | data |
| Q | output | D at the last rising edge of CLK |
| VPWR, VGND | supply | rails, 1.80 V and 0 V at tt |
| VPB, VNB | body | nwell and pwell |

## Circuit

CLK drives the first clock inverter, whose output ckb drives the second,
whose output is ckd. With CLK low, ckb is high, so the master gate passes D
onto m and the master keeper is off, while the slave gate is off and the
slave keeper holds s. With CLK high the roles swap: the master keeper holds
m, and the slave gate passes mb = !m onto s. Q is !s through the output
inverter, which is the only stage that sees the load.

| node | level | driven by |
|---|---|---|
| m | D while CLK is low | master gate (MN3, MP3), master keeper (MN4, MP4 over MN5, MP5) |
| mb | !m | MN6, MP6 |
| s | mb while CLK is high | slave gate (MN7, MP7), slave keeper (MN8, MP8 over MN9, MP9) |
| sb | !s | MN10, MP10, which drives only the slave keeper |
| Q | !s | MN11, MP11 |

D drives the master gate directly. We left out the input inverter that the
kit's cell has, which saves two devices and one column. The price is that D
sees the diffusion of the master gate rather than a gate, so the D pin
capacitance includes about 0.2 fF of junction and the input edge passes
onto m without buffering.

Device sizes (W/L in um, all L 0.15):

| stage | nfet | pfet (hvt) |
|---|---|---|
| clock inverters | 0.42 | 0.64 |
| master and slave gates | 0.36 and 0.42 | 0.42 |
| keepers (clocked half and data half) | 0.36 | 0.42 |
| master inverter (mb) | 0.36 | 0.42 |
| sb and Q inverters | 0.65 | 0.90 |

The keepers use the kit's special_nfet_01v8 at 0.36 um, which Magic
extracts under that name. The sb inverter has the same size as the output
inverter because the two share a rail contact. Unequal widths at a shared
contact 0.44 um between gates would need the wider diffusion to overhang its
own gate by 0.25 um and keep 0.075 um from the other gate, which does not
fit.

## Layout

The cell is 16 sites (7.68 um by 3.33 um, 25.57 um2). The locked goal is 17
sites, and the hs dfxtp_1 of the kit takes 17 sites (27.17 um2). We aimed
for 15 and did not reach it.

The devices stand in three chains of shared diffusion, with nfets on a
bottom edge of 0.28 um and pfets on 2.15 um:

| chain | columns from the left |
|---|---|
| master and slave | D, master gate, m, master keeper, rail, mb inverter, mb, slave gate, s, slave keeper, rail |
| output | sb, sb inverter, rail, Q inverter, Q |
| clock | ckd, second clock inverter, rail, first clock inverter, ckb |

Gates that share a contact or an unwired node are 0.44 um apart. At each
full node (m, mb, s) the two gates are 0.78 um apart and their diffusions are
joined by a painted strip. The li riser at the node's centre is then 0.22 um
from both gate pads, which a shared contact 0.44 um between gates can't
give. The generator's own contacts and li are erased, and the recipe paints
a single licon per contact with li that reaches 0.08 um past it along y
only, so gate pads can sit 0.17 um above the nfet contacts.

Wiring uses five heights between the rows and above the pfets:

| level | y (um) | gate pads | li | metal1 |
|---|---|---|---|---|
| 1 | 0.99 | nfet halves of the master gate and slave keeper (ckb), master keeper (mb), second clock inverter (ckb) | mb | ckb |
| 2 | 1.41 | nfet halves of the master keeper and slave gate (ckd), slave keeper (sb), s strap | sb | m, s |
| 3 | 1.83 | pfet halves of the master gate and slave keeper (ckd), mb inverter (m), first clock inverter (CLK) | | ckd |
| above | 2.89 | pfet halves of the master keeper and slave gate (ckb) | | |
| top | 2.835 | | | ckb |

The metal1 levels are not on the template's tracks, because the pads they
land on are placed by the contact and poly rules. Only the pins must reach
a track crossing, and each does: D on li x-track 0.24, Q on 6.00 and CLK on
6.96 through a short tab at 1.665.

## Figures

The figures below are read from the tt Liberty file that `make lib` wrote
at commit 03f9f5f (`lib/liberty/`), beside the kit's
sky130_fd_sc_hd__dfxtp_1 at tt from the kit's own Liberty file. Both tables
use the same slew index. Delays are at CLK slew 0.0531 ns and a Q load of
3.57 fF (ours) or 3.43 fF (the kit's nearest point). Constraints and pulse
widths are at slews of 0.01 ns.

| figure | nivora__dfxtp_1 | hd dfxtp_1 |
|---|---|---|
| area (um2) | 25.57 (16 sites of 0.48 x 3.33) | 20.02 (16 sites of 0.46 x 2.72) |
| CLK to Q rise / fall (ps) | 327 / 381 | 307 / 297 |
| Q transition rise / fall (ps) | 74 / 90 | 47 / 30 |
| setup, D rise / fall (ps) | -16 / 50 | 51 / 103 |
| hold, D rise / fall (ps) | 69 / 7 | -29 / -47 |
| pulse width high / low (ps) | 254 / 194 | 169 / 208 |
| CLK / D capacitance (fF) | 1.99 / 4.80 | 1.79 / 1.68 |
| leakage, mean of states (pW) | 13.8 | 8.4 |

Our setup and hold are taken at a 5% push-out of CLK to Q, and we read the
kit's as a 10% push-out (the setup is shorter and the hold longer at 10%),
so the two columns of constraints are not measured alike. The window
(setup plus hold) is 53 ps for D rising and 57 ps for D falling, against
22 ps and 56 ps in the kit's cell.

Leaving out the input inverter shows in three places:

- D sees about 4.8 fF with CLK low, because it charges m and the diffusions
  of the master stage through the open gate, which is almost three times the
  kit's input.
- The hold grows with the D slew (69 ps at 0.01 ns, 131 ps at 0.3 ns,
  281 ps at 0.7 ns and 582 ps at 1.5 ns for D rising), where the kit's
  falls. A slow D edge
  that starts before the clock edge passes onto m while the master gate is
  still closing, and an inverter would square it first.
- Q falls 84 ps slower than in the kit's cell. s rises through the slave
  gate from mb, which the 0.42 um pfet of the mb inverter drives.

For a synchroniser, whose D changes at any time, the window matters less
than the resolution of the master latch, which the tau study measures.
