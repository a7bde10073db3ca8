Design review findings
======================

The plan was reviewed once before any design work and again when the pin rule changed. This table keeps each finding of those reviews (DR1 to DR17), the cases that a second reading of the plan raised (R2.1 to R2.4), the probe of the drawn cells (P1 to P5), the review of the limits fix (L1 to L5), and the faults found while the cells were built (B1 onward), with the test or run that covers each. A finding that nothing covers yet says so and why; its work stands in signoff/pending.

Severity follows the review: high findings would have let a wrong cell or a wrong figure pass sign-off, medium ones would have cost time or hidden a regression.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - The kit's Magic generator labels every device ``D``, ``S`` and ``G`` on Metal1 text when ``doports`` is 1, so the extractor joins every drain, source and gate of a cell by name.
     - lean_clock.devices generates with ``doports 0`` and refuses a device GDS with text, Via1 or Metal2. The assembler refuses a device GDS that holds any text.
     - tests/test_layout.py (a device with a ``D`` label is refused) and tests/test_devices.py; signoff lvs of lc_dfxtp_tspc_1 (11 devices and 5 ports match).
   * - DR2
     - high
     - Two devices of different widths sharing a contact column get generator cuts centred on each diffusion, 0.01 um apart or merged.
     - The assembler draws every contact column itself, on one grid from the rail side, inside the narrower diffusion of the two that share it.
     - tests/test_layout.py (a 0.74 um and a 0.42 um NMOS sharing a column, from tests/cases); signoff drc of lc_dfxtp_tspc_1, whose shared columns join 0.84 and 0.42 um PMOS and 0.74 and 0.42 um NMOS.
   * - DR3
     - high
     - The clock source charge integrated over a whole cycle is about zero, and one averaged capacitance is unsafe.
     - The clock_charge bench integrates each edge apart, from the start of its ramp to the start of the next, and compares each with the Liberty ``rise_capacitance`` and ``fall_capacitance`` of ``CLK``. The energy per cycle is VDD times the supply charge of a cycle plus the clock charge of the rising edge.
     - The clock_charge rows of the four cells at tt and ss, met with at most 1.48% (lc_dfxtp_tspc_1, falling edge, tt); a 5 fF capacitor on a source of the same shape in every run, which must read within 1%; tests/test_clock_charge.py (the capacitor at tt within 1% and its energy against C VDD\ :sup:`2`, edge errors unequal in both orders, swapped edges, a falling edge of the wrong sign, the energy of lc_dfxtp_tspc_1 against a hand-written deck: 14.690 and 14.681 fJ). See B25 for the spread over the stored state.
   * - DR4
     - high
     - One job a cell and corner makes characterisation run longer than CI.
     - Jobs of one cell, corner and table group; short searches; longest jobs first.
     - lean_clock.characterise runs 58 jobs for the four central cells on a pool of one worker a core; reports/budget.md gives the CPU-minutes of each cell and corner from real runs on all cores and on two.
   * - DR5
     - medium
     - Signing off the central cells before the route needs two sign-offs and two routes.
     - One pass.
     - The CI log: ``make test`` builds every layout once and runs one whole ``signoff run``. The route is not built yet (block:lc_demux8_all).
   * - DR6
     - high
     - The budget was given for 8 cores only.
     - A budget in CPU-minutes and a recorded run on two cores.
     - reports/budget.md, from real CI passes on all cores and on two.
   * - DR7
     - high
     - A Metal1 obstruction leaves every Metal2 access point in place, so the access_blocked fault could not fail its gate.
     - The access_blocked fault draws Metal2 over every legal point but one of the pin with the fewest. lean_clock.abstract writes drawn Metal2 and Via1 as ``OBS`` on their own layers, and the counter reads Metal2 from the pins and ``OBS``.
     - tests/test_access.py (a Metal1 neighbour leaves the legal count unchanged, a Metal2 shape over a point removes one); tests/test_abstract.py (Metal2 and Via1 written as ``OBS``); the access_blocked fault in signoff/lean_clock.toml, which must fail spec:pin_access_lc_dfxtp_tspc_1.
   * - DR8
     - high
     - With its feedback cut, the master still holds while D stays at the stored value.
     - Drive D to the other value through the stop.
     - The retention bench captures each value, moves ``D`` back and stops the clock 1 ms high and 1 ms low: lc_dfxtp_ms_1 moves 0.093% of VDD at tt and 0.42% at ss. The ms_feedback_cut fault (tests/faults/ms_feedback_cut.patch) takes the master's clocked feedback devices MP6 and MN6 out and reads 100% at both corners, so signoff's faults check counts it caught; tests/test_retention.py (a stub whose ``Q`` follows ``D`` reads its whole swing).
   * - DR9
     - high
     - A 1 ms stop at a 5 ps step cannot finish within the bench limit.
     - A 1 us step over holds with a breakpoint at every clock edge, and at least 100 steps a hold in min_clock (B24).
     - tests/test_min_clock.py bisects the hold of a stored 1 of lc_dfxtp_tspc_1 at tt through a stretched high phase at the bench's step and at a ten times finer one: 19.9 and 20.0 us, within the test's 2%.
   * - DR10
     - high
     - Ratio conditions and the clock slew limit are worst at corners that signoff never simulates.
     - A command bench with its own corners; the slew limit searched at every corner.
     - The slew limit is searched at tt, ss, and with the sf and fs models at the supply and temperature of each (the slew_limit jobs); a mis-captured table point fails its job (tests/test_characterise.py, a stub that captures on the falling edge). The ratio bench is not built yet (bench:ratio). See B20 for what the search leaves open at the fast hot corner.
   * - DR11
     - medium
     - A fault whose build is the full build costs about 28 minutes each.
     - Each fault rebuilds only the patched cell and never characterises.
     - The tspc_d_clk_swap fault's build is ``python -m lean_clock build --reuse lc_dfxtp_tspc_1`` and is judged against the committed Liberty and Verilog; signoff's logic check catches it. Its build time is in reports/budget.md.
   * - DR12
     - medium
     - A DC operating point cannot hold a dynamic state; library-wide rows would let one cell hide another; no reset arcs; the kit cell cannot be a library cell.
     - Leakage from a state-setting transient; one locked row per cell; reset arcs; the kit cell's area from its LEF.
     - Each state is set by a transient; its standing power is then taken as B14 describes. signoff's arcs check compares three states of every cell at tt and ss. The per-cell rows are in the locked specification and signoff judges each. Reset arcs wait for lc_dfrtp_tspc_1 (cell:lc_dfrtp_tspc_1), and the kit cell for the study (study:ranking).

Review of the routable-pin rule
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR13
     - high
     - ``D`` of lc_dfxtp_tspc_1 was a 0.16 um Metal1 wire at x 0.62 to 0.78, between the Metal2 tracks at 0.48 and 0.96, with its neighbour at exactly the Metal1 space. ``pin_access`` reported DRT-0073 and no block using the cell could be routed, while every cell-level check passed.
     - The assembler draws a Via1 pad (0.29 by 0.21 um) at Metal2 and Metal1 track crossings of every signal pin, on at least two Metal2 tracks, and the channel router reserves room for them. lc_dfxtp_tspc_1 was placed again at the same 13 sites.
     - The spec row pin_access_lc_dfxtp_tspc_1; tests/test_pin_access.py, which places every cell in R0, MX and MY beside kit cells and runs OpenROAD's ``pin_access``; tests/test_layout.py (pads inside the pin on two tracks, named pads, refused names).
   * - DR14
     - high
     - The counter counts pads inside the pin, OpenROAD also accepts pads that leave it, so one count cannot check the other.
     - The counter prints a second, router count by OpenROAD's own test, and only that count is compared with OpenROAD.
     - reports/access.md and tests/test_pin_access.py, which compare the router count with OpenROAD's on-track points pin by pin on lc_dfxtp_tspc_1.
   * - DR15
     - high
     - An open pin gets no DRT-0073 and no access point, silently, so a test with open pins passes.
     - Every signal pin of the test floorplan is on a net of its own, and the check reads every pin's access points from the database and fails on none.
     - tests/test_pin_access.py, whose case with ``D`` open and unreachable must fail.
   * - DR16
     - medium
     - An access table written by a test, after ``signoff run``, would be missing or stale when ``[[rebuilt]]`` compares it.
     - The build writes build/access/access.csv as its access step, before ``signoff run``.
     - ``[[rebuilt]]`` on reports/access.csv in signoff/lean_clock.toml.
   * - DR17
     - low
     - Two points on one Metal2 track, which one Metal2 wire blocks, read as two.
     - Points count once for each Metal2 track; the table prints the distinct tracks.
     - tests/test_access.py (two points on one track give one); the pin_access rows.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2.1
     - high
     - The minimum clock rate of a dynamic cell is set by leakage, and the plan measured it at ss only. A one-off run on the schematic of lc_dfxtp_tspc_1 (tests/cases/tspc_hold_probe.sp, before the stacks were reordered) held a stored 1 with the clock stopped high for 2.3 us at ss 1.08 V 125 C and for 70 ns at ff 1.32 V 125 C.
     - The min_clock bench must also run the ff models at 125 C and the highest supply, both stored values and both clock phases stretched, and publish the highest rate.
     - The min_clock bench runs the ff models at 1.32 V and 125 C with ``D`` 0.5 ns clear of the edge, both values and both phases: lc_dfxtp_tspc_1 keeps a stored 1 through a high phase of 68.5 ns, so its lowest rate there is 7.3 MHz, lc_dfxtp_etspc_1 7.6 MHz and lc_mdfxtp_tspc_2b 4.1 MHz (signoff run of this change, ss). The published tt and ss limits do not hold at that corner (B22).
   * - R2.2
     - high
     - The LEF had no antenna data, so a router could not protect the small gates of ``D`` and ``CLK``.
     - lean_clock.abstract writes ``ANTENNAGATEAREA`` for inputs and ``ANTENNADIFFAREA`` for outputs, as the kit's LEF does.
     - tests/test_abstract.py compares both with the kit's LEF on sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_dfrbp_1 within 2%. tests/test_antenna.py places lc_dfxtp_tspc_1 in a small DEF and runs OpenROAD's ``check_antennas``: a 256 um Metal1 net into ``D`` (ratio 250 against the tech LEF's 200) is reported, a 154 um one is not, and the long one is not reported once ``D`` loses its ``ANTENNAGATEAREA``.
   * - R2.3
     - high
     - With D held at 0, the n-latch of the TSPC cell pulls qn down on every rising edge until the precharged node has fallen, and Q pulses. On the schematic with the first sizes the pulse reached 99.5% of VDD at ff 1.2 V 125 C with a 1 ns clock slew, and 5.5% at tt.
     - MP3 narrowed, MN2, MN3 and MN6 widened, MP4 and MP5 widened, and the n-latch stack reordered so that the device gated by y sits on the qn side. The q_glitch bench limits the movement of Q to 10% of VDD, and q_glitch_corners does the same over the tt, ss, ff, sf and fs models at 1.08 and 1.32 V and at -40 and 125 C.
     - The spec rows q_glitch_CELL (tt and ss) and q_glitch_corners_CELL of the three dynamic cells in signoff/lean_clock.toml, on the extracted netlist; tests/test_q_glitch.py checks both benches on stub cells and against a second deck. The corner rows fail at the 1.32 V and 125 C corners with the slowest clock edges and stand in signoff/pending (B20).
   * - R2.4
     - high
     - A setup or hold limit judged by Q delay alone can leave a dynamic node partly charged, which leakage then finishes.
     - The min_clock bench must switch D at the published setup and hold limits with the clock at its minimum pulse widths.
     - The min_clock bench captures with ``D`` at its published setup limit and at its published hold limit, with the other clock phase at its minimum pulse width. It found the case: the published limits do not hold together (B21), which stays open in signoff/pending.

Third round: probe of the drawn central cells
---------------------------------------------

These are the probe's findings on the extracted central cells (P1 to P5 of the plan's review). Each row says what covers it today; the open ones stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - high
     - lc_dfxtp_tspc_1 at ff 1.32 V 125 C, 300 ps clock slew, 5 fF: ``D`` rising 10 ps after the edge leaves ``Q`` near 48% of VDD for the whole low phase, which a push-out criterion does not see.
     - The characteriser's setup, hold and pulse searches require every output to stay within 10% of VDD of its rail through the high phase after the capture edge and the low phase after that, with the phases at their minimum widths (L5). Each hold trial that passes is also run from the stored value: ``Q`` already holds the value, ``D`` leaves at the same time, and ``Q`` must stay within 10% of VDD of that rail through a high and a low phase (B30). The hold_level bench drives that trial at every published hold limit.
     - tests/test_characterise.py: the probe's stimulus on the extracted lc_dfxtp_tspc_1 moves ``Q`` 41% of VDD from its stored 0 with ``D`` 10 ps late and 0.9% with ``D`` 60 ps late, and the hold search's own capture from a 1 fails at 10 ps and passes at 0.5 ns; made-up waves of a captured 0 resting at 9.9% and 10.1% of VDD pass and fail, and at 91%, 89% and 48% for a 1. The hold_level rows of the four cells at tt and ss, met with at most 3.43% (lc_mdfxtp_tspc_2b at tt) in the signoff run of commit 3759ffe in its CI pass; tests/test_hold_level.py (the bench against a hand-written deck, 32.58% against 32.77%).
   * - P2
     - high
     - With the clock stopped high at ff 1.32 V 125 C and ``D`` at the other value, ``Q`` of lc_dfxtp_etspc_1 flips after 71 ns and of lc_dfxtp_tspc_1 after 83 ns.
     - The min_clock bench at the ff models, 125 C and 1.32 V.
     - The min_clock figures ``CELL_ff_1p32v_125c_mhz``: with the clock stopped high a stored 1 of lc_dfxtp_tspc_1 lasts 68.5 ns and of lc_dfxtp_etspc_1 66.1 ns, a stored 0 of lc_mdfxtp_tspc_2b 123 ns, so the lowest rates are 7.3, 7.6 and 4.1 MHz. The datasheets carry them.
   * - P3
     - medium
     - The shared clock inverter of lc_mdfxtp_tspc_2b delays its internal clock, so its hold for a 1 is 80 ps at tt and 130 ps at ss with a 20 ps clock.
     - The characterised hold carries it.
     - The hold tables of lc_mdfxtp_tspc_2b in lib/: a falling ``D`` after a stored 1 holds 88.9 ps at tt and 144 ps at ss at the fastest slews, and signoff's arcs check simulates one point of each. The study's report of it waits for study:ranking.
   * - P4
     - medium
     - lc_dfxtp_ms_1 has a positive hold for a 0 and a longer clock-to-Q than sg13g2_dfrbp_1 at the same 29 sites.
     - The cell was re-sized and re-placed against sg13g2_dfrbpq_1 (B26 to B29): a clocked-inverter input, wider clock, slave and output devices, 27 sites. Its hold at the fastest clock slew is -25.4 and -8.5 ps at tt and -50.8 and -8.5 ps at ss, its width and CLK capacitance meet the targets, and clock-to-Q, hold at slower clocks and energy do not.
     - reports/ms_vs_kit.md from reports/kit_reference.csv (``python -m lean_clock.kit_reference --library`` and ``python -m lean_clock.ms_vs_kit`` on the working tree of 1e2113d with this change); tests/test_ms_vs_kit.py (every target just met and just missed, worst points in both orders, the committed page and pending rows against the committed figures, the library rows of the reference against the committed Liberty). The unmet targets stand in signoff/pending as study:ms_vs_kit_*.
   * - P5
     - high
     - At ff 1.32 V 125 C with a 1 ns clock slew, ``Q`` moves 30.5% of VDD on lc_dfxtp_etspc_1 and 36.8% on ``Q0`` of lc_mdfxtp_tspc_2b; the glitch rows check lc_dfxtp_tspc_1 only.
     - The glitch benches run on every dynamic cell, and each cell's sweep ends at its ``CLK`` ``max_transition`` (2507.4 ps), read from the Liberty. Both now run one clock train a cell and corner whose slew steps up through the sweep (B33).
     - The q_glitch rows of the three cells at tt and ss (at most 3.19% of VDD in the signoff run of commit 3759ffe in its CI pass) and their q_glitch_corners rows, which fail at the 1.32 V and 125 C corners and stand in signoff/pending (B20); tests/test_q_glitch.py.

Fourth round: review of the limits fix
--------------------------------------

A review of the plan's fix for B21 found four more ways in which the published limits contradict each other or cost too much (L1 to L5). L3 and L4 belong to the cheaper characterisation that comes next, and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - At tt, lc_dfxtp_tspc_1 published a setup of 41.5 ps for a rising ``D`` and a hold of -33.9 ps for a falling ``D`` at the fastest slews, so STA accepted a 1 valid for 7.7 ps between 50% points, which an 18.6 ps ramp never completes. At a 329.4 ps clock the sum was -58.6 ps, and lc_dfxtp_ms_1 at ss with a 2.5 ns clock gave -126 ps. Each search was one-sided.
     - The window job drives ``D`` at each of the nine grid points as a pulse from the setup limit of one edge to the hold limit of the other, both ways, and moves the hold later by the hold search's final bracket until the capture passes. Ramps closer together than their length give a pulse that turns back short of the rail, and it is simulated as such, in the characteriser and in the bench.
     - The limits_together rows (the min_clock bench's pulse cases at every grid point); tests/test_characterise.py (the clipped pulse of 7.7 ps, a pulse turned back before it starts, the step to a later limit); tests/test_min_clock.py. In the characterisation and signoff run of the working tree of this change, which CI repeats, the window job moved 112 of the 144 published hold entries later (10 to 18 a cell and corner), and the bench lost 2 pulse captures of lc_dfxtp_tspc_1 and 1 of lc_mdfxtp_tspc_2b at ss, which stand in signoff/pending.
   * - L2
     - high
     - lc_mdfxtp_tspc_2b at ss lost a stored 0 after a 3.6 ns high phase with ``D`` at its hold limit, against 3.3 us with ``D`` clear. A hold search judged through a phase at its minimum width does not see it, and a gate that counted only captures lost within 0.5 ns read 0.
     - The holding job finds the longest high and low phase through which a dynamic cell keeps each value with ``D`` clear. The passing end of each setup and hold search of a dynamic cell is run again through a phase of half that time, the high and then the low one, and steps one final bracket later while ``Q`` leaves its band. The long runs take the min_clock bench's step rule, with source corners every 5 ps through the short phases around the capture edge and the end of a long high phase.
     - The limits_together rows (each case with the high and then the low phase after the edge stretched to half the holding time); tests/test_characterise.py (the long phases of each state). In the same run the long phases moved 60 hold and 4 setup entries of the dynamic cells later, and the bench lost no capture of the dynamic cells at tt.
   * - L3
     - high
     - On two cores the pass of 70b5e03 took 37.3 minutes for four cells, and ten cells would take about 66. With this fix the characterisation grew further (reports/budget.md).
     - Open: the next issue budgets the benches per cell with the characterisation.
     - signoff/pending (study:characterisation_budget).
   * - L4
     - medium
     - A search publishes the passing end of a final bracket of one eighth of its first width: 8.5 ps at the fastest slews and 138 ps at the slowest.
     - Open: every search is to end with a bracket of at most 2 ps or 2% of the value.
     - signoff/pending (characterise:final_bracket).
   * - L5
     - medium
     - Every search kept the phase before the capture edge long. At tt, lc_dfxtp_tspc_1's minimum widths (72.6 ps high, 90.5 ps low) allowed a 163.1 ps period, and STA accepted ``D`` arriving 41.5 ps before the edge inside the 90.5 ps low phase. No gate case could fail on it.
     - Setup and hold are searched with the phases on both sides of the capture edge at their minimum widths, with ``D`` settled before the phase that precedes them, and the bench's cases have the phase before the edge at its minimum width. The pulse widths themselves are stepped together until a capture passes with both at their minimum widths (B34).
     - The limits_together rows; tests/test_characterise.py (the B21 stimulus judged a violation on the extracted cell and on made-up waves). With the widths stepped together, lc_dfxtp_tspc_1 at tt publishes 75.8 ps high and 107.5 ps low at the fastest clock slew, and no setup or hold case with the phase before the edge at its minimum width was lost at tt by the dynamic cells (same run).

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - high
     - The first layout of lc_dfxtp_tspc_1 failed the kit's pSD.i and pSD.j: its PMOS gates came within 0.30 um of the pSD edge and its NMOS gates within 0.30 um of the pSD over the substrate ties.
     - The assembler places the rail-side diffusion edges from the kit's rule values, taking pSD.i and pSD.j into account.
     - signoff drc of lc_dfxtp_tspc_1.
   * - B2
     - medium
     - At the generator's contact spacing (0.255 um from the gate centre) a vertical Metal1 wire beside a contact column is 0.095 um from it, under the 0.18 um Metal1 space, so the channel could not be routed.
     - The assembler places contact columns 0.34 um from the gate centre (one Metal1 width and space), widens the diffusion to match, and keeps one cut a column so that the column Metal1 stays clear of the four channel tracks.
     - signoff drc of lc_dfxtp_tspc_1; tests/test_layout.py.
   * - B3
     - medium
     - With the classic TSPC stack order (clocked device at the supply side of both n-stacks) no placement of lc_dfxtp_tspc_1 could be routed on one Metal1 layer. This was found by a one-off exhaustive search over row orders, orientations and row shifts with the project's channel router (at most two diffusion breaks in the PMOS row and three in the NMOS row, at most 18 half pitches between the outer columns); the search script was not kept. Placing the clocked device on the output side of the precharged stage routes, but it made clock-to-Q rise 162 ps at tt and 266 ps at ss on the schematic.
     - The precharged stage keeps the classic order and only the n-latch is reordered (see R2.3), which routes at 13 sites. Layout sources may name the left net of a device (``MP3/VDD``) where sharing the other side would block the route.
     - signoff drc and lvs of lc_dfxtp_tspc_1. Clock-to-Q on the schematic with 100 ps clock slew and 5 fF: 142 ps rise and 126 ps fall at tt, 213 and 185 ps at ss, against 126 and 129 ps, 182 and 189 ps for the classic order.
   * - B4
     - medium
     - A pin reached by a joined gate strip and nothing else (``D``) had a single 0.16 by 0.26 um Metal1 piece, under the kit's 0.09 um2 minimum area (M1.d).
     - The assembler adds free channel nodes to any net under the minimum area.
     - signoff drc of lc_dfxtp_tspc_1.
   * - B5
     - medium
     - A Via1 pad next to a step of its own net, such as the gate contact of ``CLK`` 0.115 um away, leaves a notch under the 0.18 um Metal1 space (M1.b counts notches). On the first layout of lc_dfxtp_tspc_1, OpenROAD's ``pin_access`` gave ``CLK`` no access point at that crossing (x 2.40, y 1.68), and the counter's router count, which follows OpenROAD's test, leaves it out for that notch alone.
     - The assembler fills every gap under the space within a pin's Metal1 after drawing its pads, facing edges first.
     - tests/test_layout.py (gaps of 0.18, 0.175 and 0.115 um); signoff drc of lc_dfxtp_tspc_1.
   * - B6
     - medium
     - Filling a notch with the box of a corner-to-corner edge pair reached 0.04 um below the pad and came within 0.14 um of the gate contact of ``CLK`` in one trial placement.
     - Facing edges are filled by projection, corner gaps only after that, and every pin's Metal1 is checked against every other net after its pads are drawn; a pin that comes too close stops the build.
     - tests/test_layout.py (a neighbour at 0.18 um passes, at 0.175 um and touching fails).
   * - B7
     - high
     - With lc_dfxtp_tspc_1's widths (1.00 um PMOS, 0.74 um NMOS), a gate pad fits on only one or two of the four channel tracks beside the wide devices: a 1.00 um PMOS closes the track at 2.10 um by 0.02 um. No placement of lc_dfxtp_etspc_1 out of 600 ranked by gate alignment routed.
     - The new cells use 0.96 um PMOS where lc_dfxtp_tspc_1 has 1.00 um, and doc/cells.rst and the README give the widths beside which each track takes a pad (NMOS 0.56 um for 1.26 um, PMOS 0.96 um for 2.10 um, PMOS 0.56 um for 2.52 um).
     - tests/test_layout.py (the track at 2.10 um is open beside the 0.96 um MP8 of lc_dfxtp_etspc_1 and closed beside the 1.00 um MP5 of lc_dfxtp_tspc_1).
   * - B8
     - high
     - Metal1 is one layer, so a clock net that runs along the channel walls in every stage output that must reach from a PMOS column to an NMOS column. Even with narrower devices, no placement of lc_dfxtp_etspc_1 routed in Metal1 alone.
     - A net may jump in poly, on its own gate strip or lone gate or at a gate position with no poly in the channel, and only where that fails in Metal2 between two Via1 pads on one track, which the LEF states as an obstruction. The assembler draws the jump's poly, contacts and Metal2.
     - tests/test_layout.py (crossing nets route on a strip of either net but not on a third net's strip, a free position takes one jump, a jump of one level fails, a Metal1 route takes no jump, a Metal2 jump routes the crossing); signoff drc, lvs and abutment of lc_dfxtp_etspc_1 (one poly jump, one Metal2 jump) and lc_mdfxtp_tspc_2b.
   * - B9
     - medium
     - The greedy router takes the shortest Metal1 path for the first net, which can wall off the second net even where a jump would free it: two crossing nets with a strip failed in both orders.
     - Jumps are tried at a low cost first, so that a net leaves Metal1 to the nets after it, and where every order fails the router negotiates, raising the price of shared nodes each round until none is shared.
     - tests/test_layout.py (the crossing nets jump on a strip; a three-net case that fails in every order and jump cost routes by negotiation).
   * - B10
     - high
     - An odd ``NMOS_SHIFT`` puts each N gate halfway between two P gates, 0.34 um from their poly. A trial placement of lc_mdfxtp_tspc_2b routed but gave 55 Gat.b errors in signoff drc and 1540 in abutment.
     - The assembler refuses an odd shift, and a layout source lines gates up with ``.`` (an empty gate position) and ``|`` (a break between neighbours on one net) instead.
     - tests/test_layout.py (a shift of one half pitch is refused).
   * - B11
     - medium
     - A Metal2 jump on a track where a pin has its claimed Via1 pad within a level takes that access point; in lc_dfxtp_etspc_1 the jump of ``x2`` takes one of the eleven crossings of ``CLK``.
     - The router fails a route in which a Metal2 jump comes within one level of a claimed pin pad on its track; other crossings of the pin may still be lost, and the access table counts what is left.
     - tests/test_layout.py (pads one level below and above the jump fail, two levels above routes); the access table and the pin_access rows of every cell.
   * - B12
     - high
     - lc_dfxtp_ms_1 does not route in the one-row channel. In each latch the input (``D`` or ``mb``), the storage node and both clock phases meet at one diffusion column, and with the clock inverters beside the latches three nets (``mb``, ``clkn``, ``clkp``) must run the length of the cell on the two inner tracks. Negotiation over hand placements and annealed ones left 14 or more channel nodes shared when poly could only jump from one track to another.
     - The router has a last stage that routes in two layers: a gate's poly may run along the channel on the track levels under the Metal1 of the contact columns and meets Metal1 through contact pads at gate positions, as the kit's own flip-flops use poly. Each gate owns its poly from its diffusion to the first level that keeps the gate end cap, a pad keeps other nets' poly off the nodes beside it and other pads off its corners, and Metal2 jumps are tried only where poly alone leaves nodes shared. The placement of lc_dfxtp_ms_1 was chosen by a scratch search over row orders, flips and empty gate positions, scored by this stage; the search script is not part of the product.
     - tests/test_layout.py (crossing nets route through a poly layer, and fail with pads one level apart; gates join in poly, and a gate of another net blocks the poly; the pad halo in both orders and against the poly space by hand; the gate end levels of 0.42, 0.84 and 0.96 um PMOS and 0.42 and 0.74 um NMOS); signoff drc, abutment, lvs, pex, lef and original of lc_dfxtp_ms_1 in CI; tests/test_pin_access.py (the cell in an OpenROAD floorplan) and tests/test_capture.py (12 edges captured by the extracted cell).
   * - B13
     - high
     - The first CDL of lc_dfxtp_ms_1 named the slave's inner node ``d`` beside the pin ``D``. SPICE reads names without case, so the schematic had 14 nets where the layout had 15, and LVS failed. A simulation of that CDL would have tied the slave to the input.
     - The inner nodes are named ``ma``, ``mb``, ``sa`` and ``sb``, and the CDL reader refuses two nets that differ only in case. The earlier session's note that this CDL simulated correctly before layout is not relied on; the capture check on the extracted cell now covers its function.
     - tests/test_cells.py (a net ``a`` beside the port ``A`` is refused); signoff lvs of lc_dfxtp_ms_1.
   * - B14
     - high
     - Leakage read at the end of a short transient carried the decaying current of nodes that an NMOS pulls up or a PMOS pulls down. lc_dfxtp_tspc_1 at tt in the state ``!CLK&!D&!Q`` drew 10.4 nW 3 ns after the edge that set it, 0.97 nW after 30 ns and 2.6 nW at its operating point.
     - Each state is held for 30 ns, with the gear method because the trapezoidal one rang on the supply current at that run's 50 ps step by up to 39 nW either way, and then solved as an operating point with every inner node set near its voltage at the end of the hold. Where the outputs keep their levels at two values of gmin and the power hardly moves between them, the DC power stands; elsewhere the transient value does. In the state ``CLK&D&Q`` the precharged node ``y`` of lc_dfxtp_tspc_1 settles at 0.70 V with ``Q`` still high, and the cell then draws 6.5 uW at tt (lc_dfxtp_etspc_1 6.3 uW in the same state), which the Liberty states: a dynamic cell must not have its clock stopped high. A state whose transient still reads below zero is stated as drawing nothing.
     - signoff arcs, the leakage items of every cell at tt and ss; tests/test_liberty.py (a state's DC value, its transient value, and a negative transient); doc/characterisation.rst.
   * - B15
     - high
     - The constraint searches first narrowed their bracket by false position. The score is flat across the passing side and steep at the threshold, so each step crept a tenth of the bracket towards it: signoff's arcs check found lc_dfxtp_etspc_1's hold of a rising ``D`` at ss stated as -68.7 ps where the cell works at -96.1 ps, and lc_mdfxtp_tspc_2b's low pulse at tt as 167 ps where it works at 117 ps.
     - The searches halve the bracket; each widening of the first bracket earns one more halving.
     - tests/test_search.py (linear and step scores, widening in both directions, the limits of the bracket); signoff arcs.
   * - B16
     - high
     - The hold tables were named by the value being held rather than by the edge of ``D``, so each held the other edge's figures. signoff's arcs check found lc_dfxtp_tspc_1's hold of a rising ``D`` at tt stated as -83.7 ps, where the cell already fails at -79.5 ps.
     - The hold of a rising ``D`` is the latest moment at which a stored 0 may leave, as Liberty names it.
     - signoff arcs, the hold items of every cell at tt and ss; tests/test_liberty.py and tests/test_verilog.py check each table's place.
   * - B17
     - high
     - The pulse-width search stored only a 1. lc_dfxtp_ms_1 needs a wider high pulse to store a 0: the table gave 116 ps at tt, and the cell fails at 122 ps storing a 0.
     - Each pulse width is the wider of storing a 1 and storing a 0.
     - signoff arcs, the pulse items of every cell.
   * - B18
     - medium
     - ngspice 45 through libngspice stopped with 'timestep too small' after a step of about 1e-24 s at a source's breakpoint: at the last point of some runs, and in the middle of a clock-to-Q run of lc_dfxtp_tspc_1 with a 1 ps step under the gear method.
     - Every run goes 20 ps past the time it needs and keeps its points where it fails at its very end; a run that fails before that is run once more with the other integration method.
     - Every characterisation job; tests/test_char_accuracy.py runs with a 1 ps step.
   * - B19
     - high
     - At the plan's 5 ps step the setup of lc_dfxtp_tspc_1 at tt (fastest slews) came out 38.7 ps with the gear method against 41.0 ps at 1 ps, and 40.5 ps with the trapezoidal method against 41.1 ps. Delays and slews agreed within 0.1 ps.
     - The trapezoidal method throughout, and a 4 ps step for the setup, hold and pulse searches, where the setup comes within 0.32 ps of the 1 ps value; delays and slews keep 5 ps.
     - tests/test_char_accuracy.py (one point of each table kind against 1 ps, within 0.5 ps).
   * - B20
     - medium
     - Every dynamic cell works up to the kit's last index point (2.5074 ns) at tt, ss, sf and fs, so the slew limit cuts no axis and ``max_transition`` of ``CLK`` is 2.5074 ns. At the 1.32 V and 125 C corners, which the plan's search leaves out, ``Q`` flips with the slowest clock edges (signoff run of 3759ffe): at ff 1.32 V 125 C and 2507.4 ps lc_dfxtp_tspc_1 and lc_dfxtp_etspc_1 read 100.6% of VDD and lc_mdfxtp_tspc_2b 99.4% on ``Q0``, and every cell moves more than 10% at 1 ns there.
     - None yet. The Liberty states what the plan's corners show; a cut of the clock axis at those corners, or a fast-corner Liberty, is left to the fast corner of the later release.
     - The q_glitch_corners rows of the three dynamic cells, open in signoff/pending with their figures.
   * - B21
     - high
     - The published setup, hold and pulse-width limits of the dynamic cells do not hold together. At tt, lc_dfxtp_tspc_1 with ``D`` arriving at its setup limit (41.5 ps) and ``CLK`` high for its minimum pulse (72.6 ps) leaves ``Q`` at 1.03 V, 86% of VDD, through the following low phase; lc_dfxtp_etspc_1 and lc_mdfxtp_tspc_2b do the same. At ss, ``D`` leaving at the hold limit does it too, and lc_mdfxtp_tspc_2b loses a stored 0 after a 3.6 ns high phase with ``D`` at its hold limit. Each limit was searched with the others relaxed, and the short judging window of the searches hides a node left partly charged.
     - The limits are searched so that they hold together: the pulse widths first and stepped until both phases at their minimum widths capture (B34), setup and hold with those phases around the capture edge and ``Q`` judged through the high and the low phase after it (L5), a dynamic cell's limits through half its holding time (L2), and each hold moved later until ``D`` passes as a pulse from the setup limit to the hold limit (L1).
     - The limits_together rows (``min_clock.CELL_lost_cases``, every grid point, both phases at their minimum widths and one stretched); tests/test_characterise.py (the B21 stimulus judged a setup violation on the extracted cell, ``Q`` at 56.6% of VDD in the low phase after, and on made-up waves at 90.1% and 89.9%). In the signoff run of the working tree of the change that also judges the low phase before the edge at 10 ns (B38), lc_dfxtp_etspc_1 and lc_mdfxtp_tspc_2b lose no capture at tt or ss and their rows are met; lc_dfxtp_tspc_1 (2 at ss) and lc_dfxtp_ms_1 (1 at tt) stand in signoff/pending with their cases. The min_clock stretch rows are met (7.30, 7.51 and 4.05 MHz, set by the hot corner with ``D`` clear).
   * - B22
     - high
     - At ff 1.32 V 125 C every dynamic cell loses a capture with ``D`` at the tt or the ss hold limit: lc_dfxtp_tspc_1 a stored 1, lc_dfxtp_etspc_1 both values, lc_mdfxtp_tspc_2b a stored 0, in either phase (a scratch run of each case with a 0.5 ns phase, not kept); at the setup limits all capture. The library has no Liberty at a fast corner, so no hold limit holds there.
     - The min_clock run at that corner keeps ``D`` 0.5 ns clear of the edge; a fast-corner Liberty belongs to the later release.
     - Open: characterise:min_clock_hot_limits and study:fast_corner in signoff/pending.
   * - B23
     - medium
     - ngspice's ``tran`` command got its stop time with six digits, so a 2 ms retention run ended at exactly 2 ms, 0.2 ns before the time the bench needs, and failed.
     - The stop time is written with ten digits; runs under 1 us, as in characterisation, end at the same time as before.
     - The retention rows at tt and ss, whose runs last 2 ms.
   * - B24
     - medium
     - With a plain 1 us maximum step, min_clock placed a flip only to within a step (lc_dfxtp_tspc_1 at tt: 19.0 us against 20.0 us at 0.1 us), and through phases of nanoseconds it let a capture reach its rail where a 5 ps step leaves ``Q`` at 86% of VDD (B21), so the first runs gave 23 MHz for that cell at tt.
     - Each hold takes at least 100 steps, and never more than 1 us.
     - tests/test_min_clock.py (the hold at the bench's step against a ten times finer one).
   * - B25
     - low
     - The clock charge of the TSPC cells depends on the stored state: at tt and the fastest slew lc_dfxtp_tspc_1 takes 4.88 fF on a rising edge with ``D`` and ``Q`` at 0 and 3.58 fF with both at 1. Compared state by state, the Liberty mean would read 15% off.
     - The Liberty states the mean of the two states and their spread as ``rise_capacitance_range`` and ``fall_capacitance_range``; the bench compares the mean over ``D`` of each edge.
     - The clock_charge rows; the capacitance ranges in lib/.
   * - B26
     - medium
     - The kit's way of buffering ``D`` (an inverter and then the master's transmission gate) does not route in 27 sites. The inverter's output column sits between the gate strip of ``D`` and the transmission gate, so no poly crossing is left for ``clkn`` and ``clkp``; scratch searches found no route for that circuit in more than 600 row orders at 27 sites with wider devices, nor in six orders with every device 0.42 um wide at 25 to 32 sites.
     - The master takes ``D`` through a clocked inverter (``D`` on the rail-side devices, the clock phases next to ``ma``). ``D`` still drives gates only and its delay keeps the hold at the fastest clock slew below zero, and the stack's inner nodes need no Metal1 column. The slave remains a transmission gate, so the cell is a static master-slave with a clocked-inverter input, and the study must name it so.
     - signoff lvs and drc of lc_dfxtp_ms_1; its hold_rising tables in lib/ (-25.4 and -8.5 ps at tt, -50.8 and -8.5 ps at ss, fastest slews).
   * - B27
     - medium
     - The channel router leaves clock-to-Q on the table. With any device of the clock inverters, the master or the slave transmission gate wider than the present sizes (0.84 and 0.96 um PMOS for the clock inverters, 0.64 um PMOS and 0.54 um NMOS for the master's inverter and the slave's gate), the placements that routed lost their route, because wide devices take the gate-pad and poly levels that the clock phases need. ``clkn`` and ``clkp`` also run from the clock inverters at the left end to the slave and carry 4.0 and 3.5 fF of wire in the extraction.
     - Not fixed: clock-to-Q is 258.2 and 255.0 ps at tt against 232.1 and 232.8 ps of sg13g2_dfrbpq_1 on the project's characteriser.
     - study:ms_vs_kit_clock_to_q_tt and _ss, study:ms_vs_kit_hold_tt and _ss, study:ms_vs_kit_setup_plus_clock_to_q_tt and study:ms_vs_kit_energy_tt and _ss in signoff/pending, with their figures.
   * - B28
     - medium
     - The layout generator accepts a PMOS wider than the N-well and pSD allow: a 1.40 um output PMOS built, routed and matched in LVS, and only the kit's DRC found NW.c, pSD.c and pSD.i at its lower edge, and NW.d with a 0.98 um NMOS. The limits in this template are 1.24 um PMOS and 0.96 um NMOS.
     - The output inverter is 1.20 um PMOS and 0.96 um NMOS. The layout generator now refuses a PMOS whose diffusion comes within NW.c of the N-well edge or within pSD.c and pSD.i of the pSD edge, and an NMOS within NW.d of the N-well, before it routes.
     - signoff drc of lc_dfxtp_ms_1; tests/test_layout.py (a 1.24 um PMOS and a 0.96 um NMOS accepted, 1.25 and 0.97 um refused). The kit's DRC was not run on a 1.24 um device; the limit is computed from the rule values.
   * - B29
     - low
     - The project's characteriser and the kit's Liberty disagree on the kit flops: at tt the project measures a clock-to-Q of 232.1 ps for sg13g2_dfrbpq_1 against the kit's 259.6 ps, a setup of 172.8 ps against 112.5 ps and a CLK capacitance of 3.32 fF against 2.97 fF (rising) and 2.54 fF (falling).
     - The targets compare lc_dfxtp_ms_1 only with the project's own figures of the kit cells; reports/ms_vs_kit.md prints the kit's Liberty beside them.
     - reports/kit_reference.csv (``kit_value`` beside every figure); tests/test_kit_reference.py.
   * - B30
     - high
     - The hold search judged each capture only from the other value. Driven at its published hold limits with ``Q`` already at the value (the hold_level bench), lc_dfxtp_tspc_1 lost a stored 1 at ss with ``D`` falling 59.3 ps before the edge at the fastest slews (``Q`` 99.8% of VDD off its rail as ``CLK`` fell), and lc_dfxtp_etspc_1 lost stored 1s at tt and ss (100%). A capture from 0 at the same time passed, because the cell's inner nodes start elsewhere.
     - Each hold trial that passes is run a second time from the stored value, and the hold passes only from both. In the falling-``D`` hold tables of the two cells, 24 of the 36 entries at tt and ss changed: 18 moved later by 4 to 81 ps, and 6 of lc_dfxtp_tspc_1 at ss moved earlier by 8 to 65 ps, because each search starts from its neighbour's result and ends anywhere in a last bracket of up to 138 ps at the slowest slews (L4). Every published entry passed both trials where it was tried.
     - The hold_level rows at tt and ss (the signoff run of commit 3759ffe in its CI pass: lc_dfxtp_tspc_1 2.27% and 2.13%, lc_dfxtp_etspc_1 2.27% and 2.17%); tests/test_hold_level.py; the tspc_hold_early fault, which publishes the hold of a falling ``D`` of lc_dfxtp_tspc_1 at tt (data 18.6 ps, clock 329.4 ps) as -100 ps where the search found -67.0 ps and must fail spec:hold_level_lc_dfxtp_tspc_1 (``Q`` flips there, 100% of VDD, in a run of the bench on the patched Liberty).
   * - B31
     - medium
     - At lc_dfxtp_tspc_1's published hold of a falling ``D`` at tt (-83.6 ps, data slew 18.6 ps, clock slew 329.4 ps), the trial from the stored value read 9.78% of VDD at the searches' 4 ps step, 11.54% at 5 ps, and 10.72%, 10.62% and 10.67% at 2, 1 and 0.5 ps. The edge of a hold is a cliff, so a step error of two points decides the trial.
     - The trial from the stored value runs at 4 ps, and again at 2 ps wherever an output ends within 3 points of VDD of the 10% limit, three times the error seen; the hold moved to -67.0 ps. The push-out trials keep 4 ps (B19).
     - tests/test_characterise.py (this point judged a failure, 10.72% after a second run; levels just inside and just outside the 3-point band taken again or not); tests/test_hold_level.py (one point against a hand-written deck at 1 ps); the hold_level rows.
   * - B32
     - medium
     - With the 2 ps step, ngspice stopped with 'timestep too small' at the end of a clock ramp (lc_dfxtp_ms_1 at tt, clock slew 2.5 ns) under both the trapezoidal and the gear method, so a characterisation job failed. A step of 1.99 or 2.1 ps ran through.
     - Where both methods fail before the end of a run, it is made once more with the first method and a maximum step 1% shorter; a third failure still fails the job.
     - tests/test_ngspice.py (each try, a failure after the stop, three failures, another error tried once); every characterisation job of CI.
   * - B33
     - medium
     - The corner glitch bench ran twelve edges at one slew for each slew of the sweep. With three cells and the sweep to 2507.4 ps it took about 90 CPU-minutes for its 20 corners, and signoff stopped it at its 30-minute limit. A train whose slew changed on the rising ramp read up to 14 points of VDD low, because the glitch of a slow rise depends on the fall before it (lc_dfxtp_etspc_1 at ff 1.32 V 125 C: 16.2% on a 1 ns rise after a 700 ps fall, 30.3% after a 1 ns fall).
     - One train a cell and corner: each value of ``D`` is loaded at 20 ps and held over three edges at 20 ps and one edge at each slew, with the slew changing on the falling ramp and one window a slew from the start of its fall. Held edges stay high for 500 ps. The two glitch benches took 16.6 CPU-minutes together, timed alone with ``signoff sim`` on 8 cores at 3759ffe (reports/budget.md).
     - A one-off comparison with the old deck on the three cells at tt and ff 1.32 V 125 C (171 of 176 figures within the larger of 0.1 points and 3%, doc/benches.rst); tests/test_q_glitch.py (a stub that reads the slope of each window's own slew, a hand-written deck within 0.01 points).

   * - B34
     - high
     - The minimum pulse widths were each searched with the other phase long. At tt, lc_dfxtp_tspc_1 published 72.6 ps high and 90.5 ps low, and a 1 captured through both widths together with ``D`` settled ended at 86.8% of VDD at a 1 ps step. Neither width is monotonic in the other: a capture of lc_mdfxtp_tspc_2b through an 80 ps high pulse passed after a 150 ps low phase and failed after a 90 ps and a 400 ps one, so searching one width with the other at its minimum did not converge.
     - Each width is searched with the other phase long, and then both step later together, each by its own final bracket, until a capture passes with both phases at their widths and with either one long.
     - The setup and hold searches, which fail where no capture passes with both phases at their minimum widths; the limits_together rows. In the characterisation and signoff run of the working tree of this change, which CI repeats: lc_dfxtp_tspc_1 75.8 and 107.5 ps at tt, lc_dfxtp_etspc_1 69.5 and 133.0 ps, lc_dfxtp_ms_1 99.0 and 230.8 ps, lc_mdfxtp_tspc_2b unchanged at 90.5 and 99.0 ps.
   * - B35
     - medium
     - With both phases at their minimum widths, the setup of lc_dfxtp_tspc_1 at tt is decided by ``Q``'s level in the low phase after the capture. The accuracy test's fine search put it at 71.58 ps at the search's 4 ps step and 73.14 ps at 1 ps, 1.56 ps on the failing side.
     - A capture whose output ends within 3 points of VDD of the 10% limit, or comes no closer to its rail than 2 to 8 points where it must come within 5, is run again at 2 ps and that run stands, as the trial from the stored value already was (B31). The accuracy test's search then gave 72.81 ps, 0.33 ps from the 1 ps value.
     - tests/test_char_accuracy.py (each table kind at the job's step against 1 ps, within 0.5 ps); tests/test_characterise.py (levels just inside and just outside the 3-point band run again or not).
   * - B36
     - high
     - ngspice 45 cuts a command of more than about 1020 characters and runs the rest without a word (1019 characters passed, 1053 lost their end), and lean_clock.ngspice wrote PWL times with seven digits, 0.1 ns at 0.5 ms, so a 31 ps ramp after a long phase was misplaced or lost. The retention and min_clock benches place edges after holds of up to 1 ms.
     - Times are written to 13 digits. A PWL list too long for one command is built element by element in a vector, which the source then takes, and any longer command fails the run.
     - tests/test_ngspice.py (201 points through a vector, a 31 ps ramp 0.5 ms into a run within 0.5 ps of its place, a 1001-character command refused).
   * - B37
     - high
     - Long holds run with a maximum step of a hundredth of the long phase took coarse steps through the capture itself. Against a uniform 1 or 5 ps step, 10 of 328 lost-case runs at tt ended more than 5 points of VDD apart, in both directions (lc_dfxtp_tspc_1, ``D`` 18.6 ps, ``CLK`` 2507.4 ps, a pulse storing 1, low phase stretched: 98% against 71%). With the corners in place, ``Q`` of lc_dfxtp_tspc_1 at tt after a 250 us high phase with a stored 0 moved 25% of VDD at the 2.5 ns falling edge that ends it, where the coarse run read 5%, while it keeps that 0 for 0.5 ms when an 18.6 ps edge ends the phase.
     - The long runs of the characteriser and of the min_clock bench give the clock source a corner every 5 ps, or every fiftieth of a slower clock ramp, through the short phases around the capture edge and through the edge that ends a long high phase. The holding time with ``D`` clear is found at each of the three constraint clock slews, and a long phase at a clock slew lasts half of that slew's holding time.
     - tests/test_min_clock.py (the paced corners lie on the wave, the B21 case against a hand-written deck); tests/test_characterise.py (each clock slew takes its own holding time).
   * - B38
     - high
     - Setup and hold were judged only with the low phase before the edge at its minimum width, kindest to a slow ``D``.
     - Each trial also runs with that phase 10 ns long, the input latch open before ``D`` moves.
     - The phase_before rows.
   * - B39
     - medium
     - The ``D`` ranges left out ``Q`` at 1: a rising ``D`` with ``CLK`` high loads lc_dfxtp_tspc_1 with 1.969 fF at tt, under 2.477 fF.
     - Each ``D`` moves alone with ``Q`` at 0 and at 1.
     - The data_charge rows.
   * - B40
     - medium
     - The job plan reused the name of the slew-limit jobs for the setup and hold jobs, so every corner after the first waited for the first corner's searches, and the chain of lc_mdfxtp_tspc_2b at ss started about 20 minutes late.
     - The setup and hold jobs have a list of their own, and the pool takes each chain's earliest ready job first.
     - tests/test_characterise.py (the ss delay and power jobs need only the slew limits).
   * - B41
     - medium
     - The datasheets gave a minimum clock rate "with D at the setup and hold limits" and a "lowest safe rate", where the bench tries each limit alone and uses nominal transistors.
     - The rows and the advice name the condition measured and say that the rate has no margin for local mismatch.
     - tests/test_datasheet.py (the words of the rows and the advice).
   * - B42
     - low
     - The stretch search stepped over the minimum-width pulse after the capture, so the ss rates read low (lc_dfxtp_tspc_1 0.185 against 0.266 MHz in the signoff run of da2c2c0).
     - Paced as the grid cases.
     - tests/test_min_clock.py (2.3 us against 1 ps corners).
