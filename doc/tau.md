# The tau bench

The specification asks for the resolution constant tau of mh_dfxtp_1 after
extraction, fitted from settling time against the log of the data-to-clock
offset, beside dfxtp_1 and beside sky130_fd_sc_hd__dfxtp_1 from the kit's
SPICE netlist. This bench measures the two flip-flops that exist, our
dfxtp_1 and the kit's, so that the mh_dfxtp_1 candidates can be held to it
next. The method is that of the architecture (sections "Studies" and "tau")
and of the design review (DR9, DR10, DR15 to DR18, DR21, DR22 and IR7-2).

## Running it

| command | what it does |
|---|---|
| `signoff run signoff/nivora.toml` | runs the bench as the command bench `tau` at tt and holds its figures to the `tau_*` rows |
| `signoff sim signoff/nivora.toml tau --corner tt` | runs the bench alone and prints its figures |
| `make tau-report` | runs the bench alone and writes `reports/tau.md` and `reports/tau.png` from that run |

The bench is `studies/tau/tau.tcl`. It shares `studies/session.tcl` with the
energy bench to come: the driver, the cut of kit cells, the checks on
signoff's netlist and on ngspice's logs, and the session runner.

## Sessions

signoff gives the command one netlist, `$SIGNOFF_NETLIST`, that holds
nivora__dfxtp_1 and sky130_fd_sc_hd__dfxtp_1 as `signoff extract` wrote them,
and nivora__mh_dfxtp_1 as its schematic until the cell is drawn (the bench's
`cell` list names all three). Four ngspice sessions run, one a netlist, and
four short kick runs (below), one thread each, two at a time:

| session | netlist |
|---|---|
| `mh` | nivora__mh_dfxtp_1 from `$SIGNOFF_NETLIST`: the candidate that `[vars]` picks, from the schematic under signoff's bare title line "* nivora__mh_dfxtp_1", or the extraction once drawn |
| `dfxtp` | nivora__dfxtp_1 from `$SIGNOFF_NETLIST` |
| `kit` | sky130_fd_sc_hd__dfxtp_1 cut out of `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice` at run time; this deck never includes `$SIGNOFF_NETLIST` |
| `kit_extracted` | sky130_fd_sc_hd__dfxtp_1 from `$SIGNOFF_NETLIST` |

Each session drives CLK and D through the bench's own inverter `drv` (nfet
0.65 um, pfet_01v8_hvt 1.0 um, both 0.15 um long) on a supply of its own, and
puts 5 fF on Q. The command fails when:

- a netlist used as extracted lacks signoff's line "* CELL, extracted by
  Magic" right above its subcircuit (DR21);
- any session's log holds "redefinition of .subckt", since ngspice keeps the
  first definition and only warns (DR16);
- ngspice exits with an error or prints an error line;
- a cell is defined twice or not at all where it is cut, or has a port that
  the bench does not drive.

## Method

All sessions set `reltol=1e-6 vntol=1e-9 abstol=1e-15`, and each transient
takes steps of at most 1 ps.

1. CLK rises and falls once so that Q starts low, then rises at 1.2 ns. D's
   source edge comes x before CLK's. Each transient runs to 3.7 ns. It is
   decided as captured when Q ends above 90% of the supply and as missed
   below 10%. Anything between fails the run, as does Q not low before the
   capturing edge, or a transient that stops short.
2. The tipping offset t0 is bisected in 24 steps from the window x = -200 ps
   (missed) to 400 ps (captured), after both ends are checked.
3. Nine offsets at quarter decades from 1e-14 s to 1e-12 s are added to t0 on
   the capturing side. ts is CLK 50% to Q 50%.
4. ts is regressed on ln(offset) with tcllib's
   `math::statistics::linear-model`, and tau is minus the slope. A fit passes
   with r² at least 0.995 and with tau moved by under 5% when the smallest
   offset is dropped, and again when the largest is dropped (DR9, DR22).

ngspice prints vector values to six digits, which would round a source edge
at 1.2 ns to 1 fs. So the D source's corners are set from a vector
(`alter @vdin[pwl] = dw`), which keeps full precision, and the command works
t0 out again from the printed verdicts and compares it with ngspice's.

The largest step was set to 1 ps from probe runs of the kit session's deck
made during this work, before commit 68081f2. At 2 ps, the kit netlist's
smallest offsets were noisy (tau 42.9 ps, r² 0.9942, a failed fit); at 1 ps
it gave 44.28 ps with r² 0.9999 in 58 s; at 0.5 ps 44.34 ps with r² 1.0000 in
109 s. Gear integration at 2 ps gave r² 0.9961.

## Kick check

The second check is computed by the command itself (DR15), on a master latch
held with CLK high and D low, so that its loop is closed and the slave is
open, as after a capturing edge. The latch's two nodes are made ports of a
renamed copy of the cell's subcircuit. A source holds the first node through
a switch. The node's balance point is bisected in 50 operating points, from
0.2 to 0.8 of the supply, where the source carries no current. The transient
starts from that point, the source steps up by 1 uV at 1 ps, and the switch
opens near 1.6 ps, so that the kicked node alone has moved. The times at
which the node's rise from the balance point crosses 13 levels, quarter
decades from 10 uV to 10 mV, are regressed on the log of the level, and the
slope is the kick's tau. Its fit must pass the same r² and drop-one limits
as the settling fit. The run fails if there is no balance point between 0.2
and 0.8 of the supply, if the node falls back below its balance point once
grown, or if a level is never reached.

A first version moved the node to 1 uV above the balance point in the
operating point itself. Every other node then sat at its own DC value for
that level, about 10 uV away along the loop, and the growth's first decade
ran faster than the latch's. Its fit read 44.7 ps on the kit cell and
78.5 ps on dfxtp_1, against 46.3 ps and 84.9 ps with the step, which grows at
one rate from 10 uV on.

It runs on dfxtp_1's master latch (nodes m and mb) and on the kit cell's
(a_466_413# and a_634_159#, from its SPICE netlist), of the kit cell's
extraction (the same nodes without the #) and of mh_dfxtp_1 (m and mb, which
every candidate names so). The bench prints `kick_error_pct` for
mh_dfxtp_1, which the locked row reads, and `mh_kick_over_kit_kick`, its kick
over that of the kit's SPICE netlist.

## Figures

Printed as `name = number`, and written with the nine points of each fit to
`tau_figures.txt` and `tau_points.csv` in the run's folder:

- `tau_mh_ps`, `tau_dfxtp_ps`, `tau_kit_ps`, `tau_kit_extracted_ps`, and
  for each of the four `r2_*`, `drop_small_*_pct` and `drop_large_*_pct`;
- `mh_over_kit`, `dfxtp_over_kit` and `kit_extracted_over_kit`, each over the
  kit's SPICE netlist, and `mh_over_dfxtp`;
- `tau_lower_*_ps` and `tau_upper_*_ps`, the fits of the five smallest and
  the five largest offsets, which show a slope that drifts;
- `dfxtp_kick_ps`, `dfxtp_kick_r2`, `dfxtp_kick_drop_small_pct`,
  `dfxtp_kick_drop_large_pct`, `dfxtp_kick_difference_pct` (signed) and
  `dfxtp_kick_error_pct` (without its sign, since the locked row sets only a
  maximum), and the same for `mh`, `kit` and `kit_extracted`;
- `kick_error_pct`, mh_dfxtp_1's kick error again under the name the locked
  row reads, and `mh_kick_over_kit_kick`.

The locked rows read `mh_over_kit`, `mh_over_dfxtp` and `kick_error_pct`.
Until mh_dfxtp_1 is drawn they are printed for the schematic of the chosen
candidate, and the rows stay on `signoff/pending`. The kick error of
dfxtp_1 is printed under its own name, so that it is not read as
mh_dfxtp_1's.

## Results

From `make tau-report` at commit d8bb2f9 (`signoff sim signoff/nivora.toml
tau --corner tt`); the tau report (`reports/tau.md`) has the table of
points.

| netlist | tau (ps) | r² | drop smallest | drop largest | lower half | upper half |
|---|---|---|---|---|---|---|
| nivora__dfxtp_1, extracted | 59.5 | 0.9977 | -1.94% | +2.23% | 64.3 | 54.3 |
| sky130_fd_sc_hd__dfxtp_1, SPICE netlist | 44.3 | 0.9999 | -0.36% | -0.05% | 44.2 | 44.5 |
| sky130_fd_sc_hd__dfxtp_1, extracted | 68.1 | 0.9997 | -0.60% | +1.08% | 69.4 | 66.4 |

| kick check | kick tau (ps) | r² | against its fit |
|---|---|---|---|
| dfxtp_1 master latch | 84.9 | 1.0000 | +42.7% |
| kit dfxtp_1 master latch | 46.3 | 1.0000 | +4.5% |

dfxtp_1 is 1.34 times the kit's SPICE netlist, and the kit cell extracted is
1.54 times its SPICE netlist. The kit's SPICE figure lies 0.4% above the
architecture's probe with 48 steps (44.1 ps) and 3% above its probe on these
offsets (43.0 ps). The extracted kit cell gives 68.1 ps here against the
64.1 ps of DR21's probe, whose driver and load are not recorded, and the
kit's kick 46.3 ps against the 43.1 ps of DR22's probe. The three
sessions took 36 to 43 s each, and each kick run 1 to 2 s.

On the kit cell the fit and the kick agree within 4.5%, and the fits of the
two halves within 0.7%. That is the check at one point that the fit, the
offsets and the kick code measure one constant.

## dfxtp_1's kick check misses by 43%

On dfxtp_1 the kick gives 84.9 ps against the fit's 59.5 ps, past the 20%
that the `tau_kick_check` row allows mh_dfxtp_1. The fit's own halves differ
too (64.3 ps on the smaller offsets, 54.3 ps on the larger). It is listed as
`miss:tau_dfxtp_kick`. Probes made during this work, on the `dfxtp`
session's deck, show why (the numbers below are from those probes, not from
a committed run):

- At the static balance point the kick holds (CLK high), m = 0.768 V and
  mb = 0.763 V.
- In a capture 1e-14 s past t0, the master passes m = 0.88 V and mb = 0.76 V,
  not the static balance point. ckd, the second clock phase, is at 1.72 V
  300 ps after CLK crosses 50%, and still creeping up 500 ps later. The slave
  opens onto mb with s still high from the old Q.
- Two captures 1e-14 s and 2e-14 s past t0 drift apart with a local time
  constant of 24 to 48 ps while ckd settles, then 57 to 86 ps.

On this reading, the offsets of the fit are amplified mostly while the clock
phase and the slave still settle, so the fit gives about 60 ps, its slope
rises towards the smaller offsets, and only offsets well below 1e-14 s, under
the solver's floor, would show the static 85 ps. The kit cell gives the same
tau both ways, so its capture passes near its static balance point at these
offsets; its clock phases were not probed. For mh_dfxtp_1 (the next item)
this means that its clock phases must settle early in the capture, or the two
measures of its tau will disagree the same way, and the kick check will fail
its locked row.

## What the fit limits do not catch

r² of at least 0.995 and drop-one changes under 5% pass a slope that drifts
smoothly along the offsets. dfxtp_1's fit passes with halves 17% apart, the
architecture's own knee for the kit cell (43 ps per e-fold, then 30 ps past
10^-12.5 s) passes 5.5% low, and a kick growth bent by a factor of 10 over
its first 300 ps passes 11% low. These cases are kept as tests (tau-miss-1
to tau-miss-3) and listed as `miss:tau_fit_curvature`. A limit on the
difference of the two halves would catch them, and would fail dfxtp_1's fit
today; it is a change of the plan's method, so the halves are printed and
not judged.

## Tests

`tests/tau.test` holds the fit to synthetic points (a known tau to 0.1%, r²
just under and just over 0.995, a drop-one change of 5.1% and 4.9% at either
end in both signs, a knee inside the offsets, the halves), the session table (24 steps
and one past or short of them, a missing or garbled measurement, an undecided
or short transient, a window that misses t0), the netlist checks (a plain
netlist in the extracted place, a subcircuit defined twice, a redefinition in
an ngspice log, the kit's port order), the kick fit (a known tau, a fall below
the balance point once grown, a level never reached, a bent growth), the
session runner (two at a time, a failing session named), the report and the
plot. The cases that fail today run as listed misses: each passes while its
`miss:` row stands on `signoff/pending`, and fails once the case passes.
