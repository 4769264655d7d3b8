Design review
=============

Each row is a fault found in the plan before design work, worked through a
concrete case, with its fix and the test or run that covers it. Items are those
of the Order of work in the Nivora architecture. Items 1 (template, package,
tap_1, inv_1 and the signoff drawn checks in CI), 2 (characterisation of
inv_1 at tt and ss, with CI timing), 3 (dfxtp_1 drawn and characterised),
4 (the routed block with every cell built so far, and fill_1) and 5 (sync2_1
and its planted fault) are built.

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
     - Candidates are compared on schematics with ``signoff sim
       signoff/nivora.toml tau --schematic``, and only the winner is drawn.
     - Item 6, the schematic comparison table.
   * - DR5
     - The second checks of tau and energy ran in ``make test`` on extracted
       netlists that CI had not built yet, so they failed or ran the study
       twice.
     - medium
     - They are ``post`` scripts of the benches and print figures bounded by
       the spec rows ``tau_kick_check`` and ``energy_cv2_check``. ``make
       test`` keeps only the synthetic cases.
     - Item 7, spec rows ``tau_kick_check`` and ``energy_cv2_check`` (on
       ``signoff/pending`` until then).
   * - DR6
     - The kit's dfxtp_1 was simulated from its plain netlist and ours from
       extraction, so the study and the signoff bench judged different
       netlists, and the kit cell had no wiring capacitance.
     - high
     - All three flip-flops come from ``signoff extract``. IR7-2 brings the
       plain kit netlist back as the reference for the limits.
     - Item 7, the tau and energy benches.
   * - DR7
     - Chain method 3 forced 1 mA through minimum switches. A 0.42 um nfet
       saturates near 0.3 mA, and de-embedding against a zero-link wrapper
       still leaves about 12% error at 100 uA.
     - high
     - A force nfet and a sense nfet at each end, 10 to 100 uA, and R =
       (V_senseA - V_senseB) / I, so the sense switches carry no current and
       add no error.
     - Item 8, the chains bench on a 2-link chain.
   * - DR8
     - A 5% tolerance cannot hold on an mcon chain. li1 is 12.8 ohm/sq against
       9.3 ohm per mcon, so a minimum strap adds about 7 ohm per cut and
       method 3 reads about three quarters above methods 1 and 2. The
       review's own 200-link probe (5,555 ohm against 1,860) reads about
       three times as high, so the strap estimate must be settled by the
       chains study.
     - high
     - Method 3 less the strap resistance from the drawn squares is judged at
       10% for mcon chains and 5% for via chains. The raw spread is printed.
     - Item 8, spec rows ``chain_mcon_200`` and ``chain_mcon_200_raw``.
   * - DR9
     - Fitting the settling time against ln(t0 + 10^k) gives tau 10^3 to 10^4
       times too large, and offsets near 1 fs sit below ngspice's default
       tolerances.
     - high
     - Regress on ln(offset - t0), set ``reltol=1e-6 vntol=1e-9
       abstol=1e-15``, and fail unless r² is at least 0.995 and dropping the
       smallest offset moves tau by under 5%.
     - Item 7, the synthetic fit case in ``make test``.
   * - DR10
     - The one-node C/gm cross-check is off by 1.6 to 1.9 on correct
       flip-flops, because forward and feedback gm of the kit's master latch
       differ by 2.5 to 3.5.
     - medium
     - Kick the resolving latch by 1 uV from its metastable point and fit the
       growth from 10 uV to 10 mV. The two values of tau must agree within
       20%.
     - Item 7, spec row ``tau_kick_check``.
   * - DR11
     - A chain marker on a layer of the project's own would not reach the GDS,
       because Magic writes only the layers its GDS style knows and
       ``comment`` has none.
     - high
     - The marker is ``fillblock`` after ``tech unlock fillblock`` (GDS 62/24
       and the other fill-block layers), checked against the kit's DRC deck.
     - Item 8, signoff drc on the chain cells.
   * - DR12
     - An odd link count was accepted, although both pads on the top metal
       need an even count, and ``-stages 1`` was accepted, although one stage
       does not oscillate.
     - low
     - Links must be even in 2 to 20000 and stages odd and at least 3.
       Anything else raises a Tcl error and writes nothing.
     - Argument tests one past each limit in ``make test``, added with
       ``nivora::viachain`` (item 8) and ``nivora::ringosc`` (item 9).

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
     - Planned. Each cell's total includes its input drive energy, either as
       the characterised pin capacitance times V² per CLK cycle and per D
       transition, or as the supply charge of identical input driver
       inverters in the bench.
     - The energy bench, not built yet (item 7). ``nivora:spec:energy_mh_a0``,
       ``nivora:spec:energy_mh_a1`` and ``nivora:spec:energy_dfxtp_a1`` stay
       on ``signoff/pending``.
   * - IR7-2
     - The specification compares mh_dfxtp_1 with sky130_fd_sc_hd__dfxtp_1
       from the kit's SPICE netlist, but after DR6 the plan extracts the kit
       cell from its layout. Wiring capacitance raises its tau (a
       plain-netlist probe gave 44.1 ps). If extraction gives 56 ps, an mh
       cell at 44 ps scores 0.79 and passes while being no better than the
       reference the specification asks for.
     - high
     - Planned. The tau and energy benches also run the kit's SPICE netlist
       (``sky130_fd_sc_hd.spice``) and print its values and ratios beside the
       extracted ones. The limits are held to the plain-netlist reference,
       and a miss is listed. This reverses part of the DR6 fix, which kept
       only the extracted kit cell.
     - The tau and energy benches, not built yet (item 7). The spec rows
       ``tau_mh_vs_kit``, ``tau_mh_vs_dfxtp`` and ``energy_*`` stay on
       ``signoff/pending``.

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
       1.35) at tt and ss.
