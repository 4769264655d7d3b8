# mh_dfxtp_1

nivora__mh_dfxtp_1 is the metastability-hardened positive-edge D flip-flop of
the first release. Its master resolves in a loop of two pfet_01v8 (svt)
inverters, one of them clocked, and nothing else on the two loop nodes but
the input gate and the two gates of the slave's clocked inverter. The
circuit is the candidate `keeper_c2mos` of `studies/mh/candidates.tcl`,
chosen on schematics with the tau and energy benches. It is not drawn yet.

## Ports

| port | direction | function |
|---|---|---|
| CLK | input | clock, D is taken on its rising edge |
| D | input | data |
| Q | output | D at the last rising edge of CLK |
| VPWR, VGND | supply | rails, 1.80 V and 0 V at tt |
| VPB, VNB | body | nwell and pwell |

## Circuit

One inverter makes ckb from CLK, and CLK itself is the other phase. With
CLK low the input gate passes D onto m, the master keeper is off, the
slave's input inverter is off and the slave keeper holds s. When CLK rises,
the input gate opens and the keeper closes the loop m, mb, which resolves
with full pfet_01v8 inverters on both sides. The slave's clocked inverter
then drives s = !m, and Q = !s.

| node | level | driven by |
|---|---|---|
| ckb | !CLK | MN1, MP1 |
| m | D while CLK is low | input gate (MN4, MP4), master keeper (MN3 over MN2, MP3 over MP2) |
| mb | !m | MN5, MP5 |
| s | !m while CLK is high | slave input (MN7 over MN6, MP7 over MP6), slave keeper (MN8 over MN9, MP8 over MP9) |
| sb | !s | MN10, MP10, which drive only the slave keeper |
| Q | !s | MN11, MP11 |

The clock devices of the master keeper sit at the rails (MN2 on CLK, MP2 on
ckb) and its data devices at m, so they can be wide without loading m with
their junctions. The slave reads m through the gates of a clocked inverter,
so the loop never carries the open slave, the fault that makes dfxtp_1's
master kick slower than its fit (Design review, TB1). Every gate is 0.15 um
long.

| device | model | W (um) | drain gate source |
|---|---|---|---|
| MN1 | nfet_01v8 | 0.42 | ckb CLK VGND |
| MN2 | nfet_01v8 | 0.84 | kn CLK VGND |
| MN3 | nfet_01v8 | 0.84 | m mb kn |
| MN4 | special_nfet_01v8 | 0.36 | m ckb D |
| MN5 | nfet_01v8 | 0.84 | mb m VGND |
| MN6 | special_nfet_01v8 | 0.36 | y1 m VGND |
| MN7 | special_nfet_01v8 | 0.36 | s CLK y1 |
| MN8 | special_nfet_01v8 | 0.36 | s ckb y2 |
| MN9 | special_nfet_01v8 | 0.36 | y2 sb VGND |
| MN10 | special_nfet_01v8 | 0.36 | sb s VGND |
| MN11 | nfet_01v8 | 0.65 | Q s VGND |
| MP1 | pfet_01v8 | 0.42 | ckb CLK VPWR |
| MP2 | pfet_01v8 | 1.00 | kp ckb VPWR |
| MP3 | pfet_01v8 | 1.00 | m mb kp |
| MP4 | pfet_01v8_hvt | 0.42 | m CLK D |
| MP5 | pfet_01v8 | 1.00 | mb m VPWR |
| MP6 | pfet_01v8_hvt | 0.42 | z1 m VPWR |
| MP7 | pfet_01v8_hvt | 0.42 | s ckb z1 |
| MP8 | pfet_01v8_hvt | 0.42 | s CLK z2 |
| MP9 | pfet_01v8_hvt | 0.42 | z2 sb VPWR |
| MP10 | pfet_01v8_hvt | 0.42 | sb s VPWR |
| MP11 | pfet_01v8_hvt | 0.90 | Q s VPWR |

The plan places the 22 devices in 17 sites (8.16 um, 27.17 um², against the
locked goal of 33.97 um²). m is a full node between the keeper's data
devices and the input gate, and mb the own drains of MN5 and MP5, both on
li1 only, as the architecture asks.

## Choosing it

Five candidates went through the tau and energy benches, from their plain
CDL and with the estimated parasitics of their planned layouts, and through
capture at tt and ss with D ramps of 0.01 and 1.5 ns (`make mh-table` at
commit dabd371, in `reports/mh_candidates.md`). The
bounds are an estimated tau of at most 0.72 of the kit's SPICE netlist
(31.9 ps), an estimated kick of at most 0.72 of the kit's kick (33.3 ps) and
within 15% of the fit, an estimated energy of at most 0.9 of the kit cell's
extraction at both activities, at most 21 sites, and capture in every case.

| candidate | master | tau est. (ps) | kick est. (ps) | energy a0 / a1 | against it |
|---|---|---|---|---|---|
| svt_loop | dfxtp_1 with pfet_01v8 in its master loop | 41.2 | 51.2 | 1.051 / 0.972 | tau, kick, energy |
| tg_loop | two full inverters closed by a transmission gate | 49.1 | 48.1 | 0.932 / 1.604 | tau, kick, energy, capture |
| nfet_write | two full inverters never opened, written by nfet stacks | 31.5 | 32.1 | 0.581 / 1.384 | energy at activity 1 |
| keeper_footed | clocked keeper, slave set by CLK-footed stacks | 32.1 | 32.6 | 0.720 / 1.067 | tau, energy at activity 1 |
| keeper_c2mos | clocked keeper, clocked-inverter slave | 28.6 | 32.2 | 0.735 / 0.893 | nothing |

keeper_c2mos is the only candidate within every bound, so the rule picks it.
The runs showed where the others lose.

- Our dfxtp_1 with a pfet_01v8 loop (svt_loop) keeps the open slave on mb,
  and its kick comes out 24% slower than its fit, as dfxtp_1's does.
- A transmission gate in the loop (tg_loop) adds its resistance to the
  resolving loop and did not capture D rising at tt, even from its plain CDL.
- Writing a loop that is never opened (nfet_write) passes tau and kick, but
  every write fights the loop's pfet until the node crosses, and the
  slave's footed stacks fight its pfets in the same way, so the energy with D
  toggling is 1.38 of the kit's.
- The clocked keeper needs no fight to be written. With the footed slave
  (keeper_footed) the slave's fight takes it past the energy bound at
  activity 1, and the slave's clocked inverter (keeper_c2mos) removes it.

In keeper_c2mos the clock devices of the keeper are as wide as its data
devices, so the series stack costs the loop little gain. One clock inverter
and CLK itself serve as the phases, so the cell has one switching clock node
of its own, and its energy with D held is 0.735 of the kit's. The price is
the setup of a rising D with a slow CLK edge (Hazards).

## The estimate

Each candidate is a device list with a planned column for every gate
(`studies/mh/candidates.tcl`, in the recipe form of the package). `make mh`
writes two netlists of it to `build/mh/`: the plain CDL from the package's
own CDL writer, and the same CDL with the parasitics of the planned layout
(`studies/mh/estimate.tcl`).

- Junctions. A terminal at a row end or a break gets its own region 0.29 um
  long. Two neighbouring gates that carry the same net on their facing
  sides share the region between them, if their edges stand at most 0.63 um
  apart, and split it equally. A region of length L between widths Wa and Wb
  has area L (Wa + Wb) / 2 and perimeter 2 L + Wa + Wb. On our dfxtp_1's
  recipe this gives Magic's ad, as, pd and ps of all 22 devices to within
  2.9%, the worst being the full nodes between 0.36 and 0.42 um devices.
- Wire. Every signal net gets a capacitor of 0.217 fF for each gate and
  diffusion region on it, plus 0.180 fF/um of run, where the run is the
  span of its terminals plus any planned line beyond it. A series node
  between two stacked gates gets none. The two constants are the least
  squares fit to the wire totals of the nine signal nets of our extracted
  dfxtp_1.
- Coupling. Nets that swing against each other draw twice the charge of a
  grounded capacitor, so 0.18 fF couples the input and output of every
  inverter and 0.78 fF the two clock phases, both taken out of the nets'
  capacitors. They are the means over both extracted cells (0.05 to 0.31 fF
  for nine inverters, 0.58 and 0.98 fF for the phases). Without them the
  estimate came out 8.6% (ours) and 17.4% (the kit's) low on energy with D
  held.

The kit's dfxtp_1 is estimated the same way, with its junctions copied
device by device from its extracted netlist and its gate positions from a
Magic extraction of its layout (`studies/mh/kit_positions.tcl`, which wrote
`studies/mh/kit_positions.txt`).

The calibration runs the same benches on both cells, estimated, beside
their extractions in the same run:

| cell | tau | kick | energy a0 | energy a1 |
|---|---|---|---|---|
| nivora__dfxtp_1 | -0.8% | -2.6% | +0.4% | +0.7% |
| sky130_fd_sc_hd__dfxtp_1 | +1.4% | -0.2% | -8.0% | -3.7% |

Every figure lies within the 10% that the bounds of the choice allow. The
kit's energy comes out low mostly at its clock phases, which carry 2.95 and
2.43 fF of wire in its extraction against 2.59 and 1.97 fF by the rule, and
couple by 0.98 fF against the rule's 0.78 fF.

## Hazards

- A rising D must come early, and earlier with a slow CLK edge (Design
  review, MR3). Only MP4, whose gate is CLK itself, writes a full high onto
  m, since MN4 passes a high only to VDD less its threshold, and MN2 starts
  to close the keeper as soon as CLK passes an nfet threshold. On the
  estimated netlist (`studies/mh/setup.tcl`) D must cross 50% 100 ps before
  CLK at tt with a 0.05 ns edge and 575 ps before at ss with a 1.5 ns edge,
  past the 0.43 ns either side of the edge that the characteriser searches.
  A falling D needs 36 and -17 ps. The reviewer's own netlist of the same
  devices gave 101 and 667 ps. A second clock inverter, ck = !ckb, on MN2,
  MP4, MN7 and MP8 gives -10 ps at tt and -221 ps at ss (a hold instead).
  In a probe of that variant through the energy bench's decks, not part of
  the candidate table, it cost 10.6 fJ a cycle with D held and 11.9 fJ with
  D toggling (47.3 and 101.6 fJ, 0.95 and 1.01 of the kit's), past the 0.9
  bound of the choice.
  The drawn cell must settle this before it is characterised. The miss is
  listed as `miss:mh_setup_slow_clock` (test mh-miss-1).
- D that changes in the first picoseconds after CLK rises, while MN4 is
  still on, was never taken in a probe at tt and ss (D rising 0 to 80 ps
  after a 20 ps CLK edge), and a D edge from 40 ps before to 100 ps after CLK
  falls left s within 12 mV of its rail.
- D drives m through the input gate with no input inverter, as in dfxtp_1,
  so while CLK is low D sees the junctions on m and the bench's D driver
  pays for charging m.
- The margins of the choice are small. The kick is 13% slower than the fit
  against the 15% allowed, and the energy with D toggling is within 1% of
  0.9 of the kit cell's. The fit is made with D rising, and a falling D
  gave the reviewer 32.0 ps against 29.2 ps rising, close to the kick
  (Design review, MR1). The layout must keep m and mb as short as planned.
