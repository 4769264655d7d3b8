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

RESULTS

## The estimate

ESTIMATE

## Hazards

HAZARDS
