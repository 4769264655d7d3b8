# The energy bench

The specification asks for the energy per clock cycle of mh_dfxtp_1 at 1.8 V,
for data activity 0 and 1 at equal load, with a target of no more than the
kit cell's energy and the misses on a printed list. This bench measures the
two flip-flops that exist, our dfxtp_1 and the kit's
sky130_fd_sc_hd__dfxtp_1, so that the mh_dfxtp_1 candidates can be held to
it next. The method is that of the architecture (sections "Studies" and
"energy") and of the design review (IR7-1, DR14, DR16 and DR20).

## Running it

| command | what it does |
|---|---|
| `signoff run signoff/nivora.toml` | runs the bench as the command bench `energy` at tt and holds its figures to the `energy_*` rows |
| `signoff sim signoff/nivora.toml energy --corner tt` | runs the bench alone and prints its figures |
| `make energy-report` | runs the bench alone and writes `reports/energy.md` and `reports/energy.png` from that run |

The bench is `studies/energy/energy.tcl`. It shares `studies/session.tcl`
with the tau bench: the driver `drv`, the cut of kit cells, the checks on
signoff's netlist and on ngspice's logs, and the session runner.

## Sessions

The bench's `cell` list names nivora__mh_dfxtp_1, nivora__dfxtp_1,
sky130_fd_sc_hd__dfxtp_1, nivora__sync2_1 and nivora__inv_1, so
`$SIGNOFF_NETLIST` holds the last four as `signoff extract` wrote them, and
mh_dfxtp_1 as the schematic that `[vars]` picks until it is drawn. One ngspice session runs for each netlist and activity, and one
more for the second check, one thread each and two at a time.

| label | netlist |
|---|---|
| `mh` | nivora__mh_dfxtp_1 from `$SIGNOFF_NETLIST`, its schematic or, once drawn, its extraction |
| `dfxtp` | nivora__dfxtp_1 from `$SIGNOFF_NETLIST` |
| `kit` | sky130_fd_sc_hd__dfxtp_1 from `$SIGNOFF_NETLIST`, the reference of the locked rows (DR14) |
| `kit_spice` | sky130_fd_sc_hd__dfxtp_1 cut out of the kit's `sky130_fd_sc_hd.spice` at run time; this deck never includes `$SIGNOFF_NETLIST` |
| `sync2` | nivora__sync2_1 from `$SIGNOFF_NETLIST`, whose Q is checked one cycle behind D |
| `cv2` | nivora__inv_1 from `$SIGNOFF_NETLIST`, on 100 fF |

Note that `kit` names the extracted cell here, where the tau bench uses it
for the SPICE netlist, because the energy rows hold our cells to the
extraction. The command fails, as the tau bench does, when a netlist used as
extracted lacks signoff's "* CELL, extracted by Magic" line, when any log
holds "redefinition of .subckt", or when ngspice reports an error.

## Method

Every flip-flop session runs the same deck around its cell.

- CLK has a 4 ns period. It rises at 1 ns and every 4 ns after, and falls
  2 ns later.
- D moves at each falling CLK edge. At activity 1 it rises at 3 ns and
  toggles every cycle, and at activity 0 it is held low.
- Q drives 5 fF.
- The first cycle (0 to 4 ns) settles the cell, and the next ten are
  counted. Each cycle is counted from 4k to 4k + 4 ns, 1 ns clear of any edge.
- CLK and D are each driven by `drv` (nfet 0.65 um, pfet_01v8_hvt 1.0 um)
  on a supply of its own, from a source with 20 ps edges. An unloaded twin
  of each driver, on a further supply, sees the same source.
- The transient runs to 44 ns with `reltol=1e-4 abstol=1e-14` and steps of
  at most 5 ps.

For every counted cycle ngspice integrates the current of each of the five
supplies (cell, CLK driver, its twin, D driver, its twin) and samples Q at
the cycle's end. A supply that delivers charge integrates below zero in
ngspice's sign, and the command turns each into the charge drawn. The energy
per cycle is the supply voltage times the charge summed over the ten cycles,
divided by ten.

| part | charge counted |
|---|---|
| cell | the cell's own supply (VPWR and VPB) |
| CLK drive | the CLK driver's supply less its twin's |
| D drive | the D driver's supply less its twin's |

The total is the sum of the three, so a cell that moves clock load onto its
pins is charged for it (IR7-1). The command fails when:

- the cell's supply gives charge back in any counted cycle, which is what a
  current read with the wrong sign looks like;
- a twin draws more than 0.01 fJ a cycle beyond its loaded driver (with D
  held, the D drivers of the run below differ by under 0.0003 fJ);
- Q at a cycle's end is not within 10% of the supply from the level that D
  had at that cycle's rising edge;
- a measurement is missing, empty or garbled, a cycle is missing or one more
  is found, or the transient stops short.

A run with `reltol=1e-6`, steps of at most 1 ps and otherwise the same decks
(probe during this work, on the `dfxtp_a1` and `kit_a1` decks) moved the totals by under
0.03%, and took 16 s a session against 3 to 4 s.

## Second check

inv_1 from `$SIGNOFF_NETLIST` drives 100 fF from its own supply, with its
input on the CLK driver, through the same cycles. An unloaded inv_1 on a
further supply follows the same input and is subtracted. The command prints
the energy per cycle against C V² (324 fJ at 1.8 V) as
`cv2_difference_pct`, and without its sign as `cv2_error_pct`, which the
`energy_cv2_check` row holds to 10%.

inv_1 is small for 100 fF, and its output reaches only about 1.72 V before
the next edge, which sets most of the difference from C V². The command
therefore also takes the largest and smallest output voltage of each cycle
and prints the energy against C times the supply times that swing
(`cv2_swing_difference_pct`), which shows what is left for the integration
and the twin.

## Figures

- `LABEL_aN_fj` (total), `LABEL_aN_cell_fj`, `LABEL_aN_clk_fj` and
  `LABEL_aN_d_fj`, for the labels `dfxtp`, `kit`, `kit_spice` and `sync2`
  and the activities 0 and 1, in fJ a cycle;
- `dfxtp_over_kit_aN` and `kit_spice_over_kit_aN`, each total over the kit
  cell's extraction, and `sync2_over_two_kit_aN`, sync2_1 over twice the kit
  cell's extraction;
- `cv2_fj`, `cv2_expected_fj`, `cv2_difference_pct`, `cv2_error_pct`,
  `cv2_swing_v` and `cv2_swing_difference_pct`.

They are also written to `energy_figures.txt` in the run's folder. The locked
rows read `dfxtp_over_kit_a1`, `cv2_error_pct`, `mh_over_kit_a0` and
`mh_over_kit_a1`. The last two are printed for the schematic of the chosen
candidate, and their rows stay on `signoff/pending` until mh_dfxtp_1 is
drawn.

## Results

From `make energy-report` at commit 383c0eb (`signoff sim
signoff/nivora.toml energy --corner tt`), whose figures equal those of the
test fixture `tests/fixtures/energy_run`. The energy report
(`reports/energy.md`) gives the same table to two decimals.

| netlist | activity | cell (fJ) | CLK drive (fJ) | D drive (fJ) | total (fJ) | over the kit's extraction |
|---|---|---|---|---|---|---|
| nivora__dfxtp_1, extracted | 0 | 44.9 | 7.4 | 0.0 | 52.3 | 1.046 |
| nivora__dfxtp_1, extracted | 1 | 78.9 | 7.4 | 10.6 | 96.9 | 0.964 |
| sky130_fd_sc_hd__dfxtp_1, extracted | 0 | 42.5 | 7.5 | 0.0 | 50.0 | 1 |
| sky130_fd_sc_hd__dfxtp_1, extracted | 1 | 89.7 | 7.5 | 3.4 | 100.6 | 1 |
| sky130_fd_sc_hd__dfxtp_1, SPICE netlist | 0 | 17.4 | 5.0 | 0.0 | 22.4 | 0.449 |
| sky130_fd_sc_hd__dfxtp_1, SPICE netlist | 1 | 48.6 | 5.0 | 2.1 | 55.7 | 0.554 |
| nivora__sync2_1, extracted | 0 | 76.2 | 8.3 | 0.0 | 84.5 | 0.846 of two |
| nivora__sync2_1, extracted | 1 | 145.7 | 8.3 | 11.8 | 165.9 | 0.825 of two |

The nine sessions took 3 to 5 s each. The kit cell's figures match the
design review's probes (49.8 and 100.3 fJ extracted, 22.3 and 55.4 fJ from
the SPICE netlist, DR14), and its plain netlist gives about half the
extracted energy, as DR14 found.

dfxtp_1 passes `energy_dfxtp_a1` at 0.964. With D held it draws 4.6% more
than the kit cell (1.046). No locked row holds dfxtp_1 at activity 0, but
the specification's target of no more than the kit cell's energy is missed,
so it is listed as `miss:energy_dfxtp_a0`. Its CLK pin costs about the same
as the kit's (7.4 against 7.5 fJ). Its D pin costs three times as much
(10.6 against 3.4 fJ), because D reaches the master node through a
transmission gate with no input inverter, so D's driver charges that node
and the latch's gates while the master is open. The kit cell buffers D
first. At activity 1 our cell's own supply draws less (78.9 against
89.7 fJ), which more than makes up for it.

sync2_1 draws 0.85 and 0.82 of two kit flip-flops. Its two stages share one
pair of clock inverters, so its CLK pin costs little more than dfxtp_1's
(8.3 against 7.4 fJ). The whole cycle here includes the first slave and the
second master, which the Liberty energy of sync2_1 leaves out (Design
review, SR5). No locked row holds this figure.

The second check gives 308.0 fJ against 324 fJ (-4.9%, within the 10% of
`energy_cv2_check`). The output swings 1.717 V, and against C times 1.8 V
times that swing the energy is 0.37% low.

## Drive of a bare capacitor

The CLK and D drive is the energy that the pin costs through `drv`, which is
not exactly C V² of the pin's capacitance. The source's 20 ps edges are
faster than the driver's output, so the gate-drain charge of the driver lifts
its output past the rails at every edge, and further on the small node of the
unloaded twin than on the loaded driver. The twin then returns more charge to
its supply, and the difference reads high. Probes during this work, with the
bench's deck around a bare capacitor on CLK and on D, gave the following.

| capacitor | source edges | CLK drive against C V² |
|---|---|---|
| 1.8 fF | 20 ps | 6.78 against 5.83 fJ (+16%) |
| 1.8 fF | 100 ps | 6.25 against 5.83 fJ (+7%) |
| 1.8 fF | 200 ps | 6.03 against 5.83 fJ (+3%) |
| 10 fF | 20 ps | 33.95 against 32.40 fJ (+5%) |
| 50 fF | 20 ps | 163.6 against 162.0 fJ (+1%) |

A flip-flop's pin of about 2 fF therefore costs about 1 fJ more than its C V²
here, in every netlist alike, which is about 1% of each total. The kit's
Liberty gives its dfxtp_1 a CLK capacitance of 1.794 fF, which a bare
capacitor would read as 6.76 fJ, and the bench gives its extraction 7.49 fJ.
We keep the 20 ps edges of the tau bench, so that both benches drive the
cells alike.

## Tests

`tests/energy.test` holds the table reader and the energy sum to synthetic
tables: charges become fJ with the twins taken off, a cell current of the
wrong sign fails (all cycles, or one), a twin that draws more than its
loaded driver fails for either pin while the other order passes, a twin
0.98 and 1.02 times the floor past its driver passes and fails, and a
missing measurement, a garbled or empty line, a cycle one past the plan or
one short, a transient cut short, a Q that does not follow D, and a missing
table each fail. The second check is held to C V² and to a given swing in
both signs, and fails on an output that never swings. The ratios are held in
both orders, the error of the second check is printed without its sign, and
every netlist and activity prints its four parts. sync2_1's Q is expected one
cycle behind D.

Two tests run ngspice on a synthetic cell whose energy is known by hand,
through the bench's own deck. It draws 100 uA for 0.5 ns from VPWR in every
cycle (90 fJ), has 50 fF on CLK (C V² a cycle, 162 fJ) and 20 fF on D (C V²
every second cycle at activity 1, 32.4 fJ), and sets Q with a source of its
own. The cell part must come within 0.1% and the pins within 3%. They gave
90.0, 163.6 and 33.2 fJ. The pins read a little high because the driver's
gate-drain charge lifts each pin past its rails at every edge. With 10 fF on
CLK, the pin swung from -0.06 to 1.86 V and drew 4.8% more than C V², so the
test uses larger pins. The decks are held to their plan: nine sessions, the
plain kit decks without `$SIGNOFF_NETLIST`, four drivers on five supplies,
and a netlist whose kit cell or inv_1 lacks signoff's title line fails.
