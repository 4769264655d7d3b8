Design review
=============

Each row is a fault found in the plan before design work, worked through a
concrete case, with its fix and the test or run that covers it. Items are those
of the Order of work in the Nivora architecture. Items 1 (template, package,
tap_1, inv_1 and the signoff drawn checks in CI), 2 (characterisation of
inv_1 at tt and ss, with CI timing), 3 (dfxtp_1 drawn and characterised),
4 (the routed block with every cell built so far, and fill_1), 5 (sync2_1
and its planted fault), 6 (the tau bench on dfxtp_1 and the kit's
dfxtp_1) and 7 (the energy bench on the same two cells) are built. The order of work now has fourteen items (DR13 and DR20
below); the rows give the numbers of that order.

.. list-table:: Review of the architecture
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - CI built views, routed the block and ran signoff, but never extracted
       or characterised, although every landing must. Loading the combined
       models costs about 7 s per ngspice process, and about 5,700
       single-point runs for tt and ss would take about 120 minutes on 8
       cores.
     - high
     - CI runs test, views, extract, sim, block and signoff run in that order.
       One ngspice process measures one cell at one corner through a
       ``.control`` loop, and ``[[rebuilt]]`` names the Liberty files.
     - The CI timing run under ``taskset -c 0,1`` of commit 33034de, in the CI
       times report, with the extract and sim stages (item 2). Model loading
       measured 0.4 s a process there with the kit's start-up file, so the
       transients, not loading, set the cost.
       The run of commit d591b0c (item 4) is the first with every stage,
       the block included, in that order.
   * - DR2
     - The CI budget allowed 120 minutes on 2 cores, twice the specification's
       60 minutes.
     - high
     - The budget is 60 minutes on 2 cores, with a share for each stage.
     - The same timing run (item 2): 28 s in all, with ``make sim`` at 9 s and
       a projection of about 15 minutes for all eleven cells against its
       20 minute share. It is repeated as each cell is added. At item 3
       (commit 9b3de5e) the run took 157 s, with ``make sim`` at 128 s. At
       item 4 (commit d591b0c), with ``make block`` in CI, it took 250 s,
       with ``make block`` at 54 s against its 8 minute share.
   * - DR3
     - Three work items were far over three hours. The first alone held the
       template, four view writers, two cells, the configuration and CI.
     - medium
     - The order of work splits them (template and first cells, then inv_1
       characterisation, then dfxtp_1, and the chains in four steps).
     - No test. Each item of the order of work is sized at about three hours
       with its runs.
   * - DR4
     - The tau study picked the mh_dfxtp_1 circuit only after it was drawn and
       characterised, so a change of circuit repeated both (about 960 runs).
     - medium
     - Candidates are compared on schematics through the tau and energy
       benches, and only the winner is drawn. DR21 replaced the plan's
       ``--schematic`` run.
     - Item 8, the candidate table.
   * - DR5
     - The second checks of tau and energy ran in ``make test`` on extracted
       netlists that CI had not built yet, so they failed or ran the study
       twice.
     - medium
     - The benches print the second checks as figures bounded by the spec
       rows ``tau_kick_check`` and ``energy_cv2_check``; since a command
       bench takes no ``post`` script, each command computes its own (DR15).
       ``make test`` keeps only the synthetic cases.
     - The tau bench (item 6) prints the kick checks of dfxtp_1 and the kit
       cell; ``tau_kick_check`` waits for mh_dfxtp_1 (item 8) and
       ``energy_cv2_check`` for the energy bench (item 7), both on
       ``signoff/pending``.
   * - DR6
     - The kit's dfxtp_1 was simulated from its plain netlist and ours from
       extraction, so the study and the signoff bench judged different
       netlists, and the kit cell had no wiring capacitance.
     - high
     - All three flip-flops come from ``signoff extract``. IR7-2 brings the
       plain kit netlist back as the reference for the tau limits, and DR14
       keeps the extracted kit cell as the reference for energy.
     - The tau bench (item 6) runs the kit cell both ways; the energy bench
       is item 7.
   * - DR7
     - Chain method 3 forced 1 mA through minimum switches. A 0.42 um nfet
       saturates near 0.3 mA, and de-embedding against a zero-link wrapper
       still leaves about 12% error at 100 uA.
     - high
     - A force nfet and a sense nfet at each end, 10 to 100 uA, and R =
       (V_senseA - V_senseB) / I, so the sense switches carry no current and
       add no error.
     - Item 10, the chains bench on a 2-link chain.
   * - DR8
     - A 5% tolerance cannot hold on an mcon chain. li1 is 12.8 ohm/sq against
       9.3 ohm per mcon, and a 200-link probe chain with minimum straps read
       5,555 ohm by method 3 against 1,860 ohm by methods 1 and 2, about three
       times as much. The finding's first text said 77% above, which its own
       probe contradicts; the design review corrected it.
     - high
     - Method 3 less the strap resistance is judged at 10% for mcon chains
       and 5% for via chains, and the raw spread is printed. Since the
       corrected figure is about a third of the raw one, the straps come from
       a Magic extraction of the same chain with the cuts at zero resistance,
       and the squares estimate is checked against it within 5% (DR19).
     - Item 10, spec rows ``chain_mcon_200`` and ``chain_mcon_200_raw``.
   * - DR9
     - Fitting the settling time against ln(t0 + 10^k) gives tau 10^3 to 10^4
       times too large, and offsets near 1 fs sit below ngspice's default
       tolerances.
     - high
     - Regress on ln(offset - t0), set ``reltol=1e-6 vntol=1e-9
       abstol=1e-15``, and fail unless r² is at least 0.995 and dropping the
       smallest offset moves tau by under 5%; DR22 adds the largest.
     - Item 6: tests tau-fit-1 to tau-fit-11 in ``tests/tau.test`` (a known
       tau to 0.1%, r² at 0.9949 and 0.9951, drop-one changes of 5.1% and
       4.9%), and the bench's run, whose three fits pass (tau report).
   * - DR10
     - The one-node C/gm cross-check is off by 1.6 to 1.9 on correct
       flip-flops, because forward and feedback gm of the kit's master latch
       differ by 2.5 to 3.5.
     - medium
     - Kick the resolving latch by 1 uV from its metastable point and fit the
       growth from 10 uV to 10 mV. The two values of tau must agree within
       20%.
     - Item 6 runs the kick on two master latches: the kit cell's is 4.5%
       above its fit, and dfxtp_1's 42.7% above, listed as
       ``miss:tau_dfxtp_kick`` (tau note, TB1 below). The spec row
       ``tau_kick_check`` waits for mh_dfxtp_1 (item 8).
   * - DR11
     - A chain marker on a layer of the project's own would not reach the GDS,
       because Magic writes only the layers its GDS style knows and
       ``comment`` has none.
     - high
     - The marker is ``fillblock`` after ``tech unlock fillblock`` (GDS 62/24
       and the other fill-block layers), checked against the kit's DRC deck.
     - Item 10, signoff drc on the chain cells.
   * - DR12
     - An odd link count was accepted, although both pads on the top metal
       need an even count, and ``-stages 1`` was accepted, although one stage
       does not oscillate.
     - low
     - Links must be even in 2 to 20000 and stages odd and at least 3.
       Anything else raises a Tcl error and writes nothing.
     - Argument tests one past each limit in ``make test``, added with
       ``nivora::viachain`` (item 10) and ``nivora::ringosc`` (item 11).

The second review of the plan added two cases.

.. list-table:: Second review of the plan
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - IR7-1
     - Energy is the cell's supply charge times 1.8 V with CLK and D driven by
       ideal sources, so the charge into the input pins is never counted. A
       flip-flop with 6 fF of clocked gates on CLK (1.8 fF on the kit cell)
       moves about 14 fJ per cycle into the clock driver, and can pass both
       ``energy_mh`` rows while using more energy than the kit cell.
     - high
     - Each input is driven by the bench's own inverter on a supply of its
       own, and the energy per cycle counts that supply less the energy of an
       unloaded twin of the driver.
     - Item 7: the energy bench prints the CLK and D drive of every netlist
       (7.4 and 10.6 fJ for dfxtp_1 at activity 1, 7.5 and 3.4 fJ for the
       kit cell, energy note). Tests energy-synthetic-1 and -2 hold 50 fF on
       CLK and 20 fF on D of a synthetic cell to C V² within 3%, and
       energy-table-5 and -6 fail a twin that draws more than its driver.
       ``energy_dfxtp_a1`` passes in ``signoff run``; the ``energy_mh`` rows
       wait for mh_dfxtp_1 on ``signoff/pending``.
   * - IR7-2
     - The specification compares mh_dfxtp_1 with sky130_fd_sc_hd__dfxtp_1
       from the kit's SPICE netlist, but after DR6 the plan extracts the kit
       cell from its layout. Wiring capacitance raises its tau (a
       plain-netlist probe gave 44.1 ps). If extraction gives 56 ps, an mh
       cell at 44 ps scores 0.79 and passes while being no better than the
       reference the specification asks for.
     - high
     - The tau bench runs the kit's SPICE netlist (cut out of
       ``sky130_fd_sc_hd.spice`` at run time) as the reference of the tau
       limits, and prints the extracted kit cell beside it. This reverses
       part of the DR6 fix. For energy, DR14 keeps the extracted kit cell as
       the reference.
     - Item 6: the tau bench at tt gives 44.3 ps from the kit's SPICE netlist
       and 68.1 ps from its extraction (tau report). The spec rows
       ``tau_mh_vs_kit`` and ``tau_mh_vs_dfxtp`` wait for mh_dfxtp_1, and
       ``energy_*`` for the energy bench, on ``signoff/pending``.

Later reviews of the plan, before and after the first landing, changed it
again. DR13 came with the second review; one fresh reviewer reported DR14 to
DR18, and later reviews DR19 to DR24. Each was checked against the kit files
or a probe before the plan changed.

.. list-table:: Later changes of the plan
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - The order of work chose mh_dfxtp_1 on schematics with the tau bench,
       but built that bench in a later item.
     - medium
     - The tau bench comes first, on dfxtp_1 and the kit cell (item 6), then
       the energy bench (item 7, DR20), then the mh_dfxtp_1 choice (item 8).
     - The order of work: item 6 landed before items 7 and 8.
   * - DR14
     - The kit's SPICE netlist gives W and L only. With equal drivers and
       5 fF on Q at tt, the kit dfxtp_1 drew 22.3 fJ (activity 0) and
       55.4 fJ (activity 1) from it, against 49.8 fJ and 100.3 fJ extracted,
       and the kit's tt Liberty gives 40.5 fJ of CLK internal energy a cycle.
       Held to the plain figure, the kit cell itself would score about 2 on
       the energy rows.
     - high
     - Energy is held to the kit cell's extracted netlist, and the plain
       figure is printed beside it. tau stays held to the SPICE netlist,
       which the specification names for that comparison.
     - Item 7: the energy bench gives the kit cell 50.0 and 100.6 fJ
       extracted and 22.4 and 55.7 fJ from its SPICE netlist (0.449 and
       0.554 of the extraction), and holds dfxtp_1 to the extraction
       (energy note).
   * - DR15
     - signoff refuses a bench with both ``command`` and ``post``, and
       ``signoff validate`` does not catch it, so second checks planned as
       post scripts would fail the run.
     - high
     - Each command computes its second check itself and prints it as a
       figure.
     - Item 6: the tau bench prints ``dfxtp_kick_error_pct`` and
       ``kit_kick_error_pct`` from its own kick runs (tests tau-kick-1 to
       tau-kick-5 and tau-figures-3); its ``[[bench]]`` entry has no
       ``post``.
   * - DR16
     - A driver from our library exists only in ``$SIGNOFF_NETLIST``, and a
       kit driver needs the kit file in sessions that already hold the
       extracted kit dfxtp_1. ngspice keeps the first of two definitions and
       only warns, so the extracted kit figure could silently equal the plain
       one.
     - high
     - A two-device driver written in the bench, only the kit's dfxtp_1
       subcircuit in the plain deck, and a command that fails on any
       "redefinition of .subckt" line.
     - Item 6: tests tau-log-1 and tau-log-2 (an ngspice session with a
       subcircuit defined twice fails in ngspice's own words), tau-bench-1
       (the plain kit deck never includes ``$SIGNOFF_NETLIST``),
       tau-netlist-1 and tau-deck-2. Item 7: energy-deck-1 (the plain kit
       decks of the energy bench never include it either) and energy-deck-4.
   * - DR17
     - The kick check, which the locked row applies to mh_dfxtp_1's resolving
       latch, was to be built before that latch was chosen.
     - medium
     - The tau bench builds the kick check on dfxtp_1's master latch, and the
       mh_dfxtp_1 item points it at each candidate.
     - Item 6: the kick runs on the master latches of dfxtp_1 and of the kit
       cell, from a list that takes each latch's nodes and pin levels
       (tau note, Kick check). Item 8: the list gains mh_dfxtp_1's m and mb,
       which every candidate names so, and the candidate table gives each
       candidate's estimated kick beside its fit (test tau-figures-2c).
   * - DR18
     - Four sessions at the probe's 3.3 minutes each take at least 6.6
       minutes on 2 cores, and 48 bisection steps resolve t0 far below the
       solver's floor.
     - medium
     - 24 bisection steps from a 600 ps window, under 2 minutes a session, two
       sessions at a time.
     - Item 6: the three sessions took 36 to 43 s each and the kick runs 1
       to 2 s (run of ``make tau-report`` at commit d8bb2f9); the bench's
       time in CI is in the CI times report.
   * - DR19
     - The corrected mcon figure is about a third of the raw one, so a strap
       estimate good to 5% moves it by about 9.9% (5% of 3,695 ohm over
       1,860 ohm).
     - medium
     - The straps come from a zero-cut Magic extraction of the same chain in
       every run, and the squares estimate is its cross-check. Whether Magic
       takes a zero contact resistance is settled by the first chain run.
     - The three-way chains study (item 10).
   * - DR20
     - The mh_dfxtp_1 choice went on tau alone, with the energy bench after
       it, so a stronger loop with larger clocked devices could pass tau and
       fail energy once drawn.
     - medium
     - The energy bench comes first (item 7), the candidates go through both
       benches on their schematics (item 8), and the winner is drawn after
       (item 9).
     - Item 7 landed before item 8: ``signoff sim signoff/nivora.toml energy
       --corner tt`` prints both activities for dfxtp_1 and the kit cell
       (energy report), so the candidates of item 8 can be run through it.
       Item 8's candidate table holds all five candidates to both benches,
       and two of them pass tau and miss energy (mh_dfxtp_1 note).
   * - DR21
     - ``signoff sim ... --schematic`` writes the schematic of every cell of
       the bench, so the kit's extracted dfxtp_1 (50.0 / 100.7 fJ, 64.1 ps)
       becomes its SPICE netlist (22.4 / 55.7 fJ, 44.6 ps) and our dfxtp_1
       its CDL (27.4 ps). A parasitic estimate calibrated against those
       passes with no parasitics at all, and the redefinition guard never
       fires.
     - high
     - No ``--schematic``. mh_dfxtp_1 gets ``layout = ""`` until drawn, and a
       ``[vars]`` entry picks the candidate. A command fails unless every
       netlist it reports as extracted carries signoff's "extracted by Magic"
       title line.
     - Item 6: tests tau-netlist-4 (our CDL and the kit's SPICE netlist in
       the extracted place fail) and tau-bench-3 (a kit cell without the
       title line fails). Item 8: tests tau-bench-3a (mh_dfxtp_1 is taken
       from signoff's schematic or its extraction, and any other title
       fails) and mh-table-13 (a candidate run whose mh_dfxtp_1 was not its
       schematic fails the table), and the calibration rows.
   * - DR22
     - Offsets of 10^k s from k = -13 ran past the end of the log law: on the
       kit's dfxtp_1, k = -13 to -11 gives 31.9 ps with r² 0.959, so a
       correct cell fails, or a knee biases tau unseen, since the drop-one
       test looked at the small end only.
     - high
     - Nine offsets at quarter decades from 1e-14 s to 1e-12 s, and the
       drop-one test at both ends.
     - Item 6: tests tau-deck-4 (the offsets), tau-fit-6 (the largest
       dropped) and tau-fit-7 (a knee to 12 ps inside the offsets fails); the
       kit's SPICE netlist gave 44.3 ps with r² 0.9999 and drop-one changes
       of -0.36% and -0.05% (tau report). A knee to 30 ps still passes, 5.5%
       low (TB4).
   * - DR23
     - An estimate 15% low passed calibration, so a candidate picked at 32 ps
       could extract at 37.6 ps, over the 35.7 ps limit. Extraction raised
       tau by 1.95 for our dfxtp_1 and 1.44 for the kit's, so one wire figure
       can miss one of them.
     - medium
     - The estimate must come within 10% on both our dfxtp_1 and the kit's
       (junction geometry from its extracted netlist), which the 32 ps and
       0.9 bounds absorb.
     - Item 8's calibration rows (``make mh-table``, candidate report): the
       estimate lies within 2.6% of extraction on our dfxtp_1 and within
       8.0% on the kit's, for tau, kick and energy at both activities.
   * - DR24
     - The report put ``make sim`` at about 42 minutes once mh_dfxtp_1,
       sync3_1, dfrtp_1 and the core cells are added. Its premise was wrong
       (15 minutes was the projection for all eleven cells), but the ff
       corner would add half again.
     - low
     - ff stays in ``make all-corners``, not in CI. If the measured stage
       passes 12 minutes, delay tables move to one transient per slew with
       seven copies of the cell, one on each load.
     - The CI times report after each cell. ``make sim`` took 750 to 838 s in
       the CI runs of commits 64fe636 and 93eb5bf (item 5), past the 12
       minutes. The profile of b8caa1d's jobs (CI times report) put the
       delay tables at about a third of a job's time and the constraint and
       pulse-width trials at over half, so the fix went to both: a 5 ps
       floor on the delay tables' step cap, and grid searches seeded from
       the last run's results. Seven copies a transient were measured and
       not taken, since a transient of eight copies of dfxtp_1 took eight
       times as long as one.

Building the tau bench (item 6) brought findings of its own. TB1 to TB3 came
from its runs. A reviewer given the bench, its plan and the run's files
reported TB4 to TB7, each shown by a run or a synthetic case.

.. list-table:: Findings of the tau bench
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TB1
     - The kick check of dfxtp_1's master latch gives 84.9 ps against the
       59.5 ps of its fit, 42.7% above, past the 20% the locked row allows
       mh_dfxtp_1. In a capture near t0 the second clock phase ckd is at
       1.72 V 300 ps after CLK and the slave opens with s still high, so the
       master does not pass its static balance point, and captures 1e-14 s
       apart drift with a time constant of 24 to 48 ps before settling
       towards the static 85 ps (tau note).
     - medium
     - None in this item: the kick and the fit measure what they should, and
       the kit cell agrees within 4.5%. The fitted tau of dfxtp_1 is that of
       a latch whose clock phase still settles. mh_dfxtp_1 must settle its
       clock phases early in the capture, or its kick check fails the same
       way.
     - Listed as ``miss:tau_dfxtp_kick`` on ``signoff/pending``; the tau
       bench prints ``dfxtp_kick_error_pct`` in every ``signoff run``.
   * - TB2
     - With transient steps of up to 2 ps, the kit's SPICE netlist gave
       42.9 ps with r² 0.9942, a failed fit: the settling times at the two
       smallest offsets were 12 ps too short, from solver noise at t0.
     - high
     - Steps of at most 1 ps: 44.28 ps with r² 0.9999 in 58 s (0.5 ps gave
       44.34 ps with r² 1.0000 in 109 s).
     - The bench's run in every ``signoff run``; test tau-deck-1 holds the
       step in the deck.
   * - TB3
     - ngspice prints and substitutes vector values to six digits, so a D
       edge written into the source as text near 1.2 ns moves in steps of
       1 fs, a hundred times the bisection's resolution.
     - high
     - The D source's corners come from a vector (``alter @vdin[pwl] =
       dw``), which keeps full precision, and the command works t0 out again
       from the verdicts and compares it with ngspice's.
     - Tests tau-table-1 and tau-table-12.
   * - TB4
     - r² of at least 0.995 and drop-one changes under 5% pass a slope that
       drifts smoothly. dfxtp_1's fit passes with 64.3 ps on the five
       smallest offsets and 54.3 ps on the five largest. The architecture's
       knee for the kit cell (43 ps, then 30 ps past 10^-12.5 s) passes at
       40.6 ps, and a kick growth bent by a factor of 10 passes 11% low.
     - high
     - The fits of both halves are printed for every netlist. A limit on
       their difference would fail dfxtp_1's fit today and changes the
       plan's method, so it is not set in this item.
     - Tests tau-miss-1 to tau-miss-3, listed as ``miss:tau_fit_curvature``,
       and tau-fit-7a for the halves.
   * - TB5
     - The first kick moved the node 1 uV above its balance point in the
       operating point, so every other node sat at its DC value for that
       level, about 10 uV away along the loop. The growth's first decade ran
       faster than the latch's, and the fit from 10 uV read 44.7 ps (kit)
       and 78.5 ps (dfxtp_1) against 46.3 ps and 84.9 ps.
     - medium
     - The transient starts at the balance point, and the holding source
       steps by 1 uV just before the switch opens, so the kicked node alone
       moves. The growth then has one rate from 10 uV on (drop-one changes
       under 0.1%), and the kick fit is held to the settling fit's limits.
     - The bench's run (tau report); tests tau-kick-2, tau-kick-2a,
       tau-kick-6 and tau-figures-2b.
   * - TB6
     - The kick error was printed with its sign, and the locked row
       ``tau_kick_check`` sets only a maximum, so a kick 33% below its fit
       would pass.
     - medium
     - ``kick_error_pct`` figures are printed without their sign, and the
       signed value as ``kick_difference_pct``.
     - Test tau-figures-2a.
   * - TB7
     - The report placed settling times by their order in the points file,
       so swapped rows printed under the wrong offsets, and the test of two
       sessions at a time passed with any count.
     - low
     - The report checks each point's offset against the bench's, and the
       session runner counts the sessions that run at once.
     - Tests tau-report-2a and tau-log-4.

The block of item 4 changed the plan's Block section in two ways. The KLayout
files come from sky130hd, and the flow runs without a buffer, tie or diode
cell (Decisions note, Block flow). A reviewer given only the specification,
the plan and that change reported six cases.

.. list-table:: Review of the block change
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR1
     - Once buf_4 exists and the no-buffer settings go, the flow buffers
       every port and its repairs can insert, resize or remove instances of
       the structural netlist. A chain measured between two block pins would
       then have a buffer in series, and nothing checks that the routed block
       still holds each instance as written.
     - high
     - Ports are never buffered (``DONT_BUFFER_PORTS = 1`` in the design
       configuration, not among the no-buffer settings). ``make block``
       compares the final netlist with ``block/nivora_block.v`` instance by
       instance and pin by pin, and fails on any change. The structural
       instances get ``set_dont_touch`` when the resizer returns.
     - ``block/instances.tcl`` in every ``make block``, and tests block-11
       to block-19 (a missing, added, rewired or other-master instance, an
       unreadable statement, a missing file, no module, a repeated name).
   * - BR2
     - Antenna repair is skipped for good, since the specification lists no
       diode cell, and the flow's count of 0 would mean nothing if the LEF
       carried no gate areas.
     - medium
     - The LEF that Magic writes carries ``ANTENNAGATEAREA`` on every input
       (0.2475 um² on the A pin of inv_1, which is 0.65 x 0.15 plus
       1.0 x 0.15). The count of the run is recorded. No step fails on it,
       because signoff's ``routed`` check does not judge antennas and the
       specification asks for no antenna rule.
     - The Decisions note (no antenna diode), with the count of the route
       log at commit d591b0c (0 net and 0 pin violations).
   * - BR3
     - A layer that the KLayout file maps wrongly is invisible to both DRC
       decks. If only via4 and met5 were lost, the rails and met4 straps
       would still join every row, so LVS could match as well.
     - medium
     - ``make block`` runs a layer census of the routed GDS. Every layer must
       be one that the kit's ``sky130A.lyp`` defines, and mcon, met1 to met5
       and via to via4 must carry shapes outside the library cells.
     - ``block/layers.py`` in every ``make block``, and tests block-20 to
       block-25 (unknown layers such as sky130hs's 7/0 and 11/2, a routed
       layer with no shape, shapes only inside a cell, a missing GDS or
       layer list).
   * - BR4
     - With tie repair skipped, a constant written into the top netlist
       before conb_1 exists (an enable or a reset tied high) would leave a
       gate with no driver, and the LVS netlist would carry the same
       constant.
     - medium
     - Until conb_1 is drawn, the top netlist holds no constant, and a tie
       becomes a block pin. When conb_1 lands, the flow's tie cell settings
       name its HI and LO pins.
     - Test block-10 (no constant while conb_1 is not a recipe) and
       block-10a (the search finds ``1'b0``).
   * - BR5
     - The note said the block meets timing at 5 ns without a run at ss,
       and the platform loads only the tt Liberty.
     - low
     - A one-off OpenSTA run at ss on the final database gave 0.97 ns of
       setup and 0.42 ns of hold slack, with no limit broken. The hold slack
       equals clock-to-Q (0.701 ns) minus the hold time (0.281 ns) of the
       path's two flip-flops, whose clock pins see the same arrival.
     - The Decisions note (no buffer cell yet), run at commit 46c308a. Not
       repeated in CI.
   * - BR6
     - The stage shares of the CI budget add up to 58 of the 60 minutes,
       which leaves 2 minutes for ``make test`` and installs.
     - low
     - None. The whole run took 250 s at commit d591b0c, and ``make test``
       2 s of it, so the shares are far from binding. They are looked at
       again when a stage nears its share.
     - The CI times report.

The sync2_1 of item 5 changed the plan's Characterisation section. A cell of
several stages is bisected on its first stage, watched at an inner net, and
its pulse widths also on its last stage (Characterisation note, Several
stages). A reviewer given only the specification, the plan, that section
and the sync2_1 note reported five cases.

.. list-table:: Review of the sync2_1 change
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - The note gave the first stage a whole clock period to resolve. The
       second master follows the first stage only while CLK is low and
       charges m2 through a minimum gate for about 0.45 ns at tt, and the
       net it charged from was sb1, which closes the first slave's keeper
       loop. m2 loaded the loop in which an unresolved level settles, and at
       ss the reviewer's estimate left about 25 of the 34 time constants a
       4 ns clock seemed to give.
     - high
     - The first stage keeps its output inverter, so m2 charges from q1 and
       sb1 drives only the keeper (29 sites in place of 28). The note gives
       the window as the period less the CLK-to-q1 delay and the second
       stage's setup. The resolution constant of sync2_1 is not measured.
     - LVS (40 devices) and DRC of the 29-site cell in ``signoff run``,
       tests flipflop-5 to flipflop-6a. A transient of the extracted cell at
       tt kept sb1 above 1.79 V while q1 sagged to 1.54 V. A tau figure for
       sync2_1 is open, since the tau bench (item 6) measures dfxtp_1.
   * - SR2
     - Only the pfets of the shared clock inverters were widened, so the
       nfet-driven phase edges stay slow on twice dfxtp_1's load, and the
       second master's keeper holds m2 against q1 until ckd falls.
     - medium
     - None in this item. A wider nfet brings the ckb pad within 0.19 um of
       its diffusion (licon.14), and two fingers would make the cell as wide
       as two dfxtp_1. At tt ckd trails CLK by 208 ps rising and 232 ps
       falling, against 149 ps and 178 ps in dfxtp_1, and the first stage's
       hold for D rising is about twice dfxtp_1's. sync3_1 (item 12) puts
       three stages on the pair and must widen it.
     - ``signoff run`` arcs of sync2_1 at tt and ss (delays within 5%, pulse
       widths), and the setup and hold check in ``make sim``.
   * - SR3
     - The high and low pulse widths are bisected one at a time, each after
       long settling. A clock whose high and low phases both sit at their
       Liberty widths, which static timing accepts, is never simulated, and
       the second master may then take q1 late.
     - medium
     - None that keeps the pulse width that signoff checks. A low width
       bisected right after a high phase of the Liberty width, in which q1
       changes, came to 365 ps at tt and 627 ps at ss, and signoff's arcs
       check then failed both as too long, because the cell alone works at
       255 ps and 439 ps. The widths stay as signoff defines them (305 and
       266 ps at tt, 566 and 412 ps at ss). A transient of the extracted
       cell with ten clock cycles at both widths and D changing every cycle
       lost data at both corners: in 4 of 8 cycles Q kept 1 where it should
       have fallen, or had not fallen below 0.6 V by the next edge. With the
       low phase at 390 ps (tt) and 660 ps (ss) every cycle was right. A
       faster hand-over from q1, which needs faster clock phases (SR2), is
       the fix.
     - Listed as ``miss:sync2_pulse_pair`` on ``signoff/pending``. The
       ten-cycle transient was a one-off run and is not repeated in CI.
   * - SR4
     - signoff simulates neither the setup nor the hold of sync2_1, and the
       hold check alone held one of its first-stage figures. Setup tables
       copied from dfxtp_1 would have passed.
     - medium
     - The check in ``char/crosscheck.tcl`` runs the setup of both D edges
       as well, at the Liberty figure plus 2 ps and 10 ps inside it. The
       pulse widths of sync2_1 are simulated by signoff's arcs check.
     - The setup and hold check of sync2_1 at tt and ss in ``make sim``, and
       its tests in ``tests/crosscheck.test``.
   * - SR5
     - The Liberty energy leaves out the first slave and the second master.
       CLK's energy is taken with Q held and Q's arc with D settled, so s1,
       sb1, q1, m2 and mb2 switch in no measured window.
     - low
     - Stated under Not simulated in the characterisation note. The energy
       bench (item 7) counts whole clock cycles with the input drive.
     - signoff's energy items of sync2_1 (CLK, D and Q within a factor of
       1.35) at tt and ss. Item 7: the energy bench counts whole cycles of
       sync2_1 at tt with its input drive, 84.5 and 165.9 fJ at activity 0
       and 1 (energy note).

A reviewer given the specification, the plan and the three steps after the
tau bench (the characterisation speed-up, mh_dfxtp_1 drawn, and the chains
drawn) reported five cases before those steps were taken up. Each changed the
step it names. None of the three steps is built yet.

.. list-table:: Review of the next three steps
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - NR1
     - dfxtp_1's own circuit drawn as mh_dfxtp_1 (fit 59.5 ps, 1.34 of the
       kit) passes every drawn and model check, and the tau rows could close
       as listed misses.
     - high
     - The tau rows and the kick check must pass for the mh_dfxtp_1 drawing
       to close. Only the energy rows may stand as listed misses, as the
       specification allows.
     - The mh_dfxtp_1 drawing (item 9), not built yet.
   * - NR2
     - A fit of 35.4 ps (0.799) with a kick of 42.5 ps (+20.0%) passes both
       rows, yet the kick is 0.92 of the kit's 46.3 ps, about 1,000 times
       less MTBF gain at 2 ns than a cell at 0.8.
     - high
     - The bench prints mh_dfxtp_1's kick over the kit's, held by a goal to
       0.8, and candidates are chosen with an estimated kick of at most
       33 ps.
     - The candidates (item 8) and the goal in ``signoff run``, not built
       yet.
   * - NR3
     - The hold of D falling at CLK 0.01 ns and D 1.5 ns (-172.6 ps) starts
       its 2.5 ns D ramp 1.4 ns before the edge, so a state saved just before
       the edge puts D halfway up its ramp at once and gives an optimistic
       hold.
     - medium
     - Any saved state precedes the earliest D movement of the bracket, and
       a test holds that point to a run from time zero within 2 ps. The
       speed-up saves no state: ngspice's ``snload`` loads a snapshot only
       into a fresh circuit, which reads the deck and its models again in
       0.4 to 0.6 s, against 0.12 s for a whole dfxtp_1 trial. Every trial
       still runs from time zero.
     - The Search section of the characterisation note.
   * - NR4
     - Halving the slower machine's costs and adding mh_dfxtp_1, sync3_1 and
       dfrtp_1 gives about 1,069 s of jobs a corner, 17.8 minutes on two
       cores.
     - medium
     - The bar is half, side by side on one machine, with the projection at
       most 20 minutes there and 0.4 as the aim.
     - The side-by-side run in the CI times report: ``make sim`` took 621 s
       at b8caa1d and 207 s at cb7025d (0.33), or 414 s (0.67) with every
       search started without its seed. The first release projects to about
       9.5 minutes of ``make sim`` on two cores from the committed seeds, 19
       minutes without them.
   * - NR5
     - Magic joins the straps through every cut, so A and B of a chain with
       plain straps extract as one net, and signoff's lvs refuses a
       schematic of ideal resistors. Choosing resistor-marked straps later
       redoes the chain drawing.
     - high
     - The chain step settles the straps first by a run: rli1, rm1 or rm2
       strap resistors with a schematic of strap resistors, or plain straps
       with a ``tool:`` row on lvs and the deck standing in.
     - The chain step's decision record (item 10), not made yet.

The characterisation speed-up changed the plan's Characterisation section:
searches on a 2 ps grid from seeds, planes and delays, and a 5 ps floor on the
clock-to-Q tables' step cap. A reviewer given the specification, that section
and the change ran dfxtp_1 at tt (and its clock-to-Q tables at ff) with the old
and the new searches, with exact, shifted and no seeds, and with the reach of a
point doubled. Old and new results without seeds agreed within 1.83 ps, every
fail of one method lay below every pass of the other, and doubling the reach of
hold_rise/0/2 left every verdict as it was. It reported four cases.

.. list-table:: Review of the characterisation speed-up
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FR1
     - With every seed of dfxtp_1 at tt 0.13 ns too high, five searches met
       the bound of 30 trials and the job failed. After each doubling the
       search tried the middle of the new window rather than its end, so a
       boundary 77 ps from a seed took 20 trials and one 150 ps below took
       more than 30.
     - medium
     - After a widening the new end is tried next, so a far boundary costs
       one trial a doubling. A seed 0.13 ns off now takes 13 or 14 trials
       and one 0.3 ns off 15 or 16.
     - Tests sequential-2c, sequential-2c1 and sequential-2d, which run the
       search in ngspice on a made-up verdict.
   * - FR2
     - ``make lib SEEDS=`` ran both passes without seeds, and the second pass
       found its tables up to date, so its check compared each seed file with
       the copy just made of it. Even when seeded, the check never compared a
       seeded run with one without seeds.
     - low
     - ``make lib`` removes ``build/char``, runs the first pass with ``SEEDS=``
       and the second with ``SEEDS=lib/seeds``. The seed files are
       prerequisites of the jobs, so the second pass runs again, and it must
       find every result of the first.
     - The ``make lib`` run that wrote the committed Liberty (CI times
       report), and test sequential-62 for the seeds make passes.
   * - FR3
     - The note put the step floor's effect at 0.5 ps or 0.5%, measured at
       tt, where a slew moved by 0.56 ps (1.4%). At ff seven slews at the
       smallest load moved by more than 2% (at most 0.81 ps, 2.8%), all
       slower.
     - low
     - The note gives the tt and ff figures. ff is not built, and the
       comparison of the Liberty files at tt and ss holds every value within
       2 ps or 2%.
     - The characterisation note (Flip-flops) and the comparison table
       there.
   * - FR4
     - ``char/compare.tcl`` takes a time within 2 ps or 2%, whichever is
       wider, and ignores the direction, so a pulse width of 0.938 ns that
       came out 18 ps shorter would pass. The job's error for a pulse that
       passes at the least width named 5 ps where the grid's least is 6 ps.
     - low
     - The rule is the one set for this change and is kept. The table prints
       the old and new value of each kind's largest change, so its direction
       shows, and the largest constraint change of this change is 1.9 ps.
       The error names 6 ps.
     - Tests compare-4 to compare-8 and sequential-19b.


Item 8 chose mh_dfxtp_1 on schematics (mh_dfxtp_1 note, candidate report).
Three findings came from its own runs (MC1 to MC3). One fresh reviewer, given
the specification, the architecture and the mh_dfxtp_1 note, looked for
failing cases at the corners, in the write of the loop, in the clock phases
and in the tau measurement, and reported MR1 onwards.

.. list-table:: Review of the mh_dfxtp_1 choice
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - MC1
     - With nivora__mh_dfxtp_1 in the energy bench and no layout, signoff
       holds every row of that bench to the schematic, so
       ``energy_dfxtp_a1`` and ``energy_cv2_check``, whose figures come from
       extracted cells only, fail as "met on the schematic". The locked rows
       carry no ``cell`` key that would tie them to their cells.
     - medium
     - Both rows stay open on ``signoff/pending`` under a ``tool:`` reason
       that gives their schematic items' figures (0.964 and 4.94%), until
       mh_dfxtp_1 is drawn. The tau bench has only rows of mh_dfxtp_1.
     - ``signoff run``: the items ``energy_dfxtp_a1/schematic`` and
       ``energy_cv2_check/schematic`` pass.
   * - MC2
     - The first estimate put every wire capacitance to ground. It came out
       8.6% low on our dfxtp_1's energy with D held and 17.4% low on the
       kit's, past the 10% of DR23, because the clock phases and each
       inverter's input and output swing against each other.
     - high
     - 0.18 fF couples each inverter's input and output and 0.78 fF the two
       clock phases, taken out of the nets' own capacitors (the means over
       both extracted cells).
     - Calibration rows of the candidate report; tests mh-couple-1 and
       mh-couple-2.
   * - MC3
     - A first nfet-written candidate wrote m from the D pin through a pass
       nfet. The bench's driver could not pull D up against the loop's nfet
       and D stalled at 0.75 V, which a capture deck with an ideal D source
       did not show.
     - medium
     - The tau and energy benches drive D through the bench's driver, so
       every candidate is written by it at tt, and a Q that misses its level
       fails the energy run. The capture check keeps ideal D ramps, which
       set the slews of 0.01 and 1.5 ns exactly.
     - The candidate table: every candidate's energy runs, with D through
       the driver, passed their checks of Q's level in each cycle.
   * - MR1
     - The tau bench fits with D rising. On the reviewer's netlist of
       keeper_c2mos a rising D gave 29.2 ps, whose slope drifts from 29.5 to
       28.1 ps, and a falling D 32.0 ps, next to the kick (32.7 ps). The
       candidate table's 28.6 ps fit and 32.2 ps kick show the same gap, so
       the choice passed the 31.9 ps bound on the faster of two fits.
     - high
     - The rule of the choice is kept, since it holds the kick as well (at
       most 33.3 ps and within 15% of the fit), and the fit's direction is
       the architecture's. The mh_dfxtp_1 note gives both directions and the
       margin, and the drawn cell is held to the kick over the kit's kick by
       the goal that the next issue adds.
     - Candidate report (kick column); mh_dfxtp_1 note, Hazards.
   * - MR2
     - On the reviewer's kick deck a fit from 10 uV depended on the node
       kicked (32.0 ps on m, 30.5 ps on mb, and 43.4 and 40.1 ps on the
       kit's), while a fit from 100 uV agreed on both nodes.
     - medium
     - None. The bench's own kick, run on keeper_c2mos (estimated) and the
       kit's SPICE netlist, gave 32.20 and 32.16 ps (m, mb) and 46.28 and
       45.95 ps from 10 uV, and 32.23, 32.17, 46.37 and 45.92 ps from 100 uV,
       so its window has reached the dominant mode. The reviewer's deck
       releases the node differently.
     - A run of the bench's kick procedures with both windows on both nodes
       (not kept as a test).
   * - MR3
     - A rising D must cross 50% 101 ps before CLK at tt and 667 ps before a
       1.5 ns CLK edge at ss on the reviewer's netlist (100 and 575 ps on the
       estimated one), past the 0.43 ns the characteriser searches, so the
       ss Liberty of the drawn cell would fail. Only MP4, gated by CLK,
       writes a full high onto m, and MN2 closes the keeper as CLK passes an
       nfet threshold. The capture check varied D's ramp, not CLK's.
     - high
     - Not fixed in the choice. A second clock inverter (ck = !ckb on MN2,
       MP4, MN7 and MP8) gives -10 ps at tt and -221 ps at ss on the
       estimated netlist, but in a probe it costs 10.6 and 11.9 fJ a cycle,
       0.95 and 1.01 of the kit's energy, past the 0.9 bound. The drawing
       issue must take one of the two before characterising the cell.
     - ``miss:mh_setup_slow_clock`` and test mh-miss-1
       (``studies/mh/setup.tcl``, tests mh-setup-1 to mh-setup-5).
   * - MR4
     - The slave latch of keeper_c2mos resolves at 68.2 ps with CLK held
       low, against 42.7 ps for the kit's slave. It matters only when the
       master is still unresolved as CLK falls.
     - low
     - None for this release. The three-stage hardened synchroniser of the
       next release must size its slave or bound its tau.
     - The reviewer's kick run on s; ``spec:next:mh_sync3`` on
       ``signoff/pending``.

The reviewer also ran, with no fault: CLK falling at 0.05 and 1.5 ns after
D changed mid-phase (Q held within 3 mV at tt, ss and ff), hold for a falling
D (no worse than the kit's in any case run), the write while CLK is low (D
always overwrote m) and tau at ss (53.4 to 54.0 ps by every method, against
98.5 ps for the kit).

The constraint tables changed from the kit's three slew points to the
index 0.01, 0.1, 0.3, 0.7 and 1.5 ns, with searches midway between points and
the interpolation guard (Characterisation note, section Index and
interpolation guard). LC1 is the fault behind the change. One fresh
reviewer, given the specification, the architecture and a note of the
change, searched 17 x 17 grids of dfxtp_1 and parts of sync2_1 on the
extracted netlists and reported CR1 onwards.

.. list-table:: Review of the constraint index
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LC1
     - Tables of three slew points interpolated a hold of 48.6 ps for dfxtp_1
       (D falling, CLK 0.3 ns, tt), where about 60 ps is needed, and Q stayed
       low.
     - high
     - Five-point index, midpoint searches and the interpolation guard.
     - Row ``liberty_constraint_capture`` (constraints bench), fault
       ``no_interpolation_guard``, tests constraints-* and sequential-guard-*.
   * - CR1
     - Seeded from neighbours, a search takes 5.2 to 6.1 trials, so the 396
       searches of sync2_1 would cost 17 to 29 minutes a corner and CI would
       pass 60 minutes.
     - high
     - None needed. Each search starts from the committed result of the last
       run (``lib/seeds/``), so a clean clone runs two trials a search: 793
       transients for dfxtp_1 and 874 for sync2_1 a corner in the seeded run
       of ``make lib`` at commit 03f9f5f.
     - The CI run in the CI times report.
   * - CR2
     - The guard raises every corner of a square by the square's whole
       shortfall. Setup of D rising of dfxtp_1 at CLK 1.5 ns, D 0.7 ns (tt)
       needs 20 ps and is written as 40 ps, because the need at D 1.1 ns lies
       20 ps above the line. 30% short of 40 ps the cell is not disturbed.
     - medium
     - None in this change. The raise is the price of a concave need over a
       wide interval, at most 21 ps in these tables, and always on the safe
       side. A point at 1.1 ns would shrink it at about half as many searches
       again. signoff's arcs check (works at, and disturbed 30% short of, its
       grid point) passes every built cell.
     - ``signoff run`` (arcs 86 of 98, every built cell); the raises in
       ``build/char/CORNER/CELL/reduced.tcl``.
   * - CR3
     - A raised figure no longer equals the search result, so a cross-check
       that holds it within 2 ps of a sweep fails where the raise passes
       2 ps (4.5 ps at dfxtp_1's hold of D falling, CLK 0.3 ns, D 0.01 ns).
     - low
     - None needed. The setup sweep and the setup and hold check of sync2_1
       take the first entry, raised by 0 to 2 ps in these tables, and a
       larger raise there should fail them. The search results stay beside
       the tables (``searched`` in ``reduced.tcl``).
     - ``make sim`` cross-checks at tt and ss, which passed in ``make lib``
       at commit 03f9f5f.
   * - CR4
     - At a midpoint that sets a raise the interpolated value equals the
       search result, with no margin. dfxtp_1's hold of D falling at CLK
       1.1 ns, D 0.055 ns takes the wrong value at 76 ps with a 50 ps step.
     - low
     - None needed. The bench runs at the characteriser's own 10 ps step
       (``trial_step``), and at 2 and 5 ps steps the cell works down to 72 ps,
       so the tables err on the safe side of the finer solution.
     - Test constraints-run-1 (the bench's deck on the schematic).
   * - CR5
     - The bench binds only capture, at the points that the guard was fitted
       to. At dfxtp_1's hold of D falling (CLK 0.2 ns, D 1.5 ns) a table 70 ps
       low still captures, with 44% push-out.
     - medium
     - Not fixed in this change. The row is the capture of the fault's case.
       The bench prints the greatest push-out (+5.1% at tt and +5.6% at ss on
       the tables of 03f9f5f), and a probe of the same bench at quarter points
       (736 cases a corner, none searched) took no wrong value, with +5.1% and
       +5.6%. A push-out row would need a bound of its own.
     - Fault ``no_interpolation_guard``; the greatest push-out in the
       Characterisation note.

The reviewer also found no wrong value at any quarter point it ran, with at
least 2 ps of margin (dfxtp_1's setup and hold and sync2_1's hold of D
falling at tt, and dfxtp_1's low pulse width at tt and ss), and first
entries moved by at most 2 ps by the guard.
