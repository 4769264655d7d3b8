# Energy bench

Written by `studies/energy/report.tcl` from the run of `signoff sim signoff/nivora.toml energy --corner tt` at commit 383c0eb,
with `reports/energy.png` drawn from the same run by `studies/energy/plot.py`,
both at tt (1.80 V, 25 C).

Each netlist ran once at each data activity in an ngspice session of its own, with
`reltol=1e-4 abstol=1e-14` and a transient step of at most 5 ps.
A session runs 11 cycles of a 4 ns clock, and the energy is averaged over the last 10.
D changes at the falling CLK edge. At activity 0 D is held low, and at activity 1 it toggles every cycle.
Q carries 5 fF. CLK and D are each driven by the bench's two-device driver `drv` on a supply
of its own, and the energy of an unloaded twin of that driver is subtracted, so the total is the
energy drawn from the cell's supply plus that of the charge its CLK and D pins draw. A run fails
when a twin draws more than 0.01 fJ a cycle above its loaded driver.

| netlist | activity | cell (fJ) | CLK drive (fJ) | D drive (fJ) | total (fJ) | over the kit's extraction |
|---|---|---|---|---|---|---|
| nivora__dfxtp_1, extracted by signoff | 0 | 44.92 | 7.36 | 0.00 | 52.28 | 1.046 |
| nivora__dfxtp_1, extracted by signoff | 1 | 78.91 | 7.36 | 10.62 | 96.90 | 0.964 |
| sky130_fd_sc_hd__dfxtp_1, extracted by signoff (the reference) | 0 | 42.48 | 7.49 | 0.00 | 49.97 | 1.000 |
| sky130_fd_sc_hd__dfxtp_1, extracted by signoff (the reference) | 1 | 89.67 | 7.49 | 3.39 | 100.55 | 1.000 |
| sky130_fd_sc_hd__dfxtp_1, the kit's SPICE netlist | 0 | 17.40 | 5.04 | 0.00 | 22.44 | 0.449 |
| sky130_fd_sc_hd__dfxtp_1, the kit's SPICE netlist | 1 | 48.58 | 5.04 | 2.07 | 55.69 | 0.554 |
| nivora__sync2_1, extracted by signoff (over two kit cells) | 0 | 76.20 | 8.35 | 0.00 | 84.55 | 0.846 |
| nivora__sync2_1, extracted by signoff (over two kit cells) | 1 | 145.70 | 8.35 | 11.81 | 165.85 | 0.825 |

## Second check

nivora__inv_1 from the extracted netlist follows the CLK driver onto 100 fF through the same
cycles, beside an unloaded twin whose energy is subtracted. Its energy a cycle is compared with
C V² and with C times VDD times the swing measured on its output. The locked row
energy_cv2_check holds the error to at most 10%, and passes at 4.94%.

| figure | value | meaning |
|---|---|---|
| cv2_fj | 308.00 fJ | energy a cycle, twin subtracted |
| cv2_expected_fj | 324.00 fJ | C V² |
| cv2_difference_pct | -4.94% | against C V² |
| cv2_error_pct | 4.94% | the same without its sign |
| cv2_swing_v | 1.717 V | output swing, mean of the counted cycles |
| cv2_swing_difference_pct | -0.37% | against C x VDD x swing |

## Locked rows

energy_dfxtp_a1 passes, with nivora__dfxtp_1 at 0.964 of the kit cell's energy at activity 1 (at most 1.0).
energy_mh_a0 and energy_mh_a1 wait for mh_dfxtp_1.
