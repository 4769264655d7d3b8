# mh_dfxtp_1 candidates

Written by `studies/mh/table.tcl` from `make mh-table` at commit dabd371, at tt (1.80 V, 25 C)
for tau, kick and energy, and at tt and ss for capture. Each netlist ran through the tau and
energy benches as the schematic of nivora__mh_dfxtp_1, once plain and once with the parasitics
of its planned layout (`-D candidate=NAME -D parasitics=plain|estimated`), beside the
extracted dfxtp_1 and the kit cell of the same run. Energies are over the kit's extracted
sky130_fd_sc_hd__dfxtp_1. ckb and ckd are the clock phases' 50% delays from CLK rising, and CLK
stands for ckd in a cell that takes CLK itself as its second phase. Capture gives the cases that
failed, plain / estimated where the two differ.

| candidate | tau plain (ps) | tau est. (ps) | kick est. (ps) | kick - fit | ckb / ckd (ps) | energy a0 plain / est. | energy a1 plain / est. | devices | sites | capture tt | capture ss | against it |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| svt_loop | 22.8 | 41.2 | 51.2 | +24.2% | 56 / 156 | 0.454 / 1.051 | 0.503 / 0.972 | 22 | 16 | all | all | tau 41.2 ps over 31.9 ps; kick 51.2 ps over 33.3 ps; kick 24.2% from the fit; energy 1.051 of the kit at activity 0; energy 0.972 of the kit at activity 1 |
| tg_loop | 29.5 | 49.1 | 48.1 | -2.1% | 47 / 136 | 0.431 / 0.932 | 1.026 / 1.604 | 22 | 16 | fails rise_0.01, rise_1.5 / fails rise_0.01, fall_0.01, rise_1.5, fall_1.5 | fails rise_0.01, rise_1.5 | tau 49.1 ps over 31.9 ps; kick 48.1 ps over 33.3 ps; energy 0.932 of the kit at activity 0; energy 1.604 of the kit at activity 1; no capture rise_0.01 at tt (plain); no capture rise_1.5 at tt (plain); no capture rise_0.01 at ss (plain); no capture rise_1.5 at ss (plain); no capture rise_0.01 at tt (estimated); no capture fall_0.01 at tt (estimated); no capture rise_1.5 at tt (estimated); no capture fall_1.5 at tt (estimated); no capture rise_0.01 at ss (estimated); no capture rise_1.5 at ss (estimated) |
| nfet_write | 19.4 | 31.5 | 32.1 | +2.0% | 48 / CLK | 0.286 / 0.581 | 0.819 / 1.384 | 22 | 19 | all | all | energy 1.384 of the kit at activity 1 |
| keeper_footed | 20.4 | 32.1 | 32.6 | +1.4% | 54 / CLK | 0.432 / 0.720 | 0.656 / 1.067 | 20 | 18 | all | all | tau 32.1 ps over 31.9 ps; energy 1.067 of the kit at activity 1 |
| keeper_c2mos | 18.2 | 28.6 | 32.2 | +12.7% | 59 / CLK | 0.405 / 0.735 | 0.546 / 0.893 | 22 | 17 | all | all | none |

The choice by the rule is keeper_c2mos: the lowest estimated tau of the candidates with nothing against them.

## Calibration

The estimate applied to our dfxtp_1 (junctions from its recipe) and to the kit's dfxtp_1 (junctions
from its extracted netlist) against the extracted netlists of the same run.

| cell | figure | estimate | extracted | error |
|---|---|---|---|---|
| nivora__dfxtp_1 | tau | 59.0 ps | 59.5 ps | -0.8% |
| nivora__dfxtp_1 | kick | 82.6 ps | 84.9 ps | -2.6% |
| nivora__dfxtp_1 | energy_a0 | 52.5 fJ | 52.3 fJ | +0.4% |
| nivora__dfxtp_1 | energy_a1 | 97.6 fJ | 96.9 fJ | +0.7% |
| sky130_fd_sc_hd__dfxtp_1 | tau | 69.1 ps | 68.1 ps | +1.4% |
| sky130_fd_sc_hd__dfxtp_1 | kick | 72.1 ps | 72.3 ps | -0.2% |
| sky130_fd_sc_hd__dfxtp_1 | energy_a0 | 46.0 fJ | 50.0 fJ | -8.0% |
| sky130_fd_sc_hd__dfxtp_1 | energy_a1 | 96.8 fJ | 100.6 fJ | -3.7% |

Every estimate lies within 10% of its extraction.
