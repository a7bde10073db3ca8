Cells
=====

Every cell is a rising-edge D flip-flop on the kit's CoreSite, built from ``sg13_lv_nmos`` and ``sg13_lv_pmos`` devices at 1.2 V. The CDL, the rows of cells/sizing.csv and the layout source in cells/NAME/ are the whole design; the GDS and LEF are generated from them on every build. The circuits follow the thesis Techniques for the Design of High-Speed CMOS ASICs (in translation), which is the source of every section number below.

.. list-table::
   :header-rows: 1
   :widths: 22 38 10 30

   * - Cell
     - Circuit
     - Storage
     - Size
   * - lc_dfxtp_tspc_1
     - TSPC: p-latch, n-precharged stage, n-latch, output inverter
     - dynamic
     - 13 sites, 6.24 x 3.78 um
   * - lc_dfxtp_etspc_1
     - E-TSPC: input inverter, two p-latches, n-precharged stage, n-latch, output inverter
     - dynamic
     - 19 sites, 9.12 x 3.78 um
   * - lc_mdfxtp_tspc_2b
     - two TSPC bits on one clock inverter
     - dynamic
     - 29 sites, 13.92 x 3.78 um
   * - lc_dfxtp_ms_1
     - master-slave: clocked-inverter input, transmission-gate slave, clocked-inverter feedback in both latches
     - static
     - 27 sites, 12.96 x 3.78 um

Pins follow the kit: ``CLK``, ``D``, ``Q`` and the supplies ``VDD`` and ``VSS``; the two-bit cell has ``D0``, ``D1``, ``Q0`` and ``Q1``.

lc_dfxtp_tspc_1
---------------

The classic TSPC flip-flop of Figure 17 (section 2.2.3.2). A p-latch takes ``D`` while ``CLK`` is low, the n-precharged stage evaluates it on the rising edge, and an n-latch holds the result while ``CLK`` is high. An output inverter drives ``Q``. The clocked device of the n-latch sits next to ``VSS`` so that its inner node stays charged while the clock is low, which keeps the n-latch output from dipping on the rising edge.

Its p-data chain is the one p-latch, which breaks r5. The cell passes the rules only under the exception rule rE, as the thesis says of Figure 17 (section 2.3.5).

lc_dfxtp_etspc_1
----------------

This cell keeps every rule of section 2.3.2.2.1 without recourse to rE. The p-data chain holds an input inverter and two p-latches in a row, so it keeps r5 by r5b (two latches with no block between them). The second p-latch holds ``x2`` for the whole of the high clock phase, because the first p-latch can only pull ``x1`` low while it holds and a p-latch in hold ignores a falling input. The n-precharged stage therefore evaluates a node that the second latch holds. This is meant to remove the hold race of Figure 17, where ``D`` rising just after the edge can pull the p-latch output down while the precharged stage is still evaluating; the hold time itself is measured when the cell is characterised.

The composition was chosen for that reason. rE depends on a delay condition that no composition check can show (section 2.3.5 ends by advising it only for Figure 17), and a library cell that a synthesis tool may place anywhere should not rely on it. The input inverter restores the polarity that the second latch inverts and gives ``D`` one small inverter gate to drive. The thesis's Figure 16, the TSPC connection diagram of [La95], survives in the transcript only as its labels. Section 2.3.6 says that [La95] puts static gates only after certain latch points; whether its diagram admits a p-latch feeding a p-latch could not be read from the transcript.

The price is five devices and one clocked device more than lc_dfxtp_tspc_1, and a longer path from ``D`` to the precharged stage, which is expected to lengthen the setup time.

lc_mdfxtp_tspc_2b
-----------------

Two flip-flops share one clock inverter, so ``CLK`` sees one inverter gate (0.96 um PMOS, 0.74 um NMOS) for both bits. Each bit runs on the inverted clock ``clkb`` as a falling-edge TSPC stage: an n-latch takes ``Dk`` while ``clkb`` is high, a p-precharged stage evaluates it when ``clkb`` falls, a p-latch holds the result and an output inverter drives ``Qk``. The cell captures on the rising edge of ``CLK``.

Each bit's n-data chain is the one n-latch, which breaks r5; it passes under rE with Table 4 (Bi a p-dynamic block, BF an n-latch, no block between). The graph's clock is ``clkb``, and the shared inverter is not a block of it.

lc_dfxtp_ms_1
-------------

The static master-slave flip-flop of section 2.2.2.1, sized and placed against the kit's sg13g2_dfrbpq_1. A local inverter pair makes ``clkn`` and ``clkp`` from ``CLK``. The master takes ``D`` through a clocked inverter, so that ``D`` drives two gates only and its own delay keeps the hold at the fastest clock slew below zero; ``ma`` is ``!D`` while ``CLK`` is low. The master's inverter drives ``mb``, and while ``CLK`` is high the master's clocked inverter feeds ``mb`` back to ``ma`` and the slave's transmission gate passes ``mb`` to ``sa``. The slave holds ``sa`` through its clocked inverter from ``sb`` while ``CLK`` is low. ``sb`` also drives the output inverter, so ``Q`` is two stages after ``sa``, as in the kit's flop. Both latches are static, so the cell keeps its state with the clock stopped in either phase.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Devices
     - PMOS (um)
     - NMOS (um)
   * - clock inverter on ``CLK`` (MP1, MN1)
     - 0.84
     - 0.74
   * - clock inverter on ``clkn`` (MP2, MN2)
     - 0.96
     - 0.54
   * - master input, data and clocked devices (MP12, MN12, MP3, MN3)
     - 0.36, 0.42
     - 0.42
   * - master inverter (MP4, MN4) and slave transmission gate (MP7, MN7)
     - 0.64
     - 0.54
   * - slave inverter (MP8, MN8)
     - 0.84
     - 0.64
   * - output inverter (MP11, MN11)
     - 1.20
     - 0.96
   * - feedback stacks (MP5, MP6, MN5, MN6, MP9, MP10, MN9, MN10)
     - 0.42
     - 0.42

In each clocked inverter the clocked devices sit next to the storage node and the data devices next to the rails, which keeps the inner stack node off the storage node while the stage is off. The narrow data PMOS of the input slows a falling ``D`` into ``ma``, which is the hold that the late ``clkp`` sets. The output inverter is close to the widest that the template allows, 1.24 um PMOS and 0.96 um NMOS: a wider PMOS breaks the N-well and pSD enclosures at its lower edge (NW.c, pSD.c, pSD.i), and a wider NMOS the N-well space (NW.d).

The kit buffers ``D`` with a gate and then passes it through a transmission gate. That circuit does not route in 27 sites here, because the buffer's output column lies between the gate strip of ``D`` and the transmission gate and leaves the clock phases no poly to cross it in. The clocked-inverter input has no such column.

The cell is 27 sites wide, the width of sg13g2_dfrbpq_1. The N row sits one gate position to the left of the P row (``NMOS_SHIFT = -2``), so that the clocked gates of the two rows lie at different positions and leave poly room where the clock phases cross the contact columns of the latches. The router runs the clock phases and parts of ``ma``, ``mb``, ``sa`` and ``sb`` in poly, and joins ``ma`` and ``mb`` across the channel with two Metal2 jumps, on the Metal2 tracks at 4.8 and 6.24 um. The placement was chosen by a scratch hill-climb over row orders, device flips and empty gate positions, scored by the router's remaining clashes and then by the clock-to-Q of the extracted cell; the search script is not kept. With any device of the clock inverters, the master or the slave wider than above, none of the placements found routed, and this is what limits the clock-to-Q (reports/ms_vs_kit.md).

Poly is a resistive wire. The longest poly of the cell is that of ``clkn``, 8.8 um of wire (68 squares), which is at most 543 ohm at the kit's highest sheet resistance of silicided poly (7.98 ohm per square, the rsil corner models). With about 6 fF of gate and wire load on ``clkn`` that adds an RC of some 3 ps, small beside the clock inverter's own output resistance. The figure is a hand calculation from the router's wire lengths, not an extraction: the netlists that ``signoff extract`` writes carry capacitance only.

E-TSPC rule check
-----------------

Every dynamic cell states its block graph in cells/NAME/blocks.toml: the clock, what the cell is meant to keep, and for each block its kind, input nets and output net.

.. code-block:: toml

   clock = "CLK"
   keeps = ["r1", "r2", "r3", "rE"]

   [[block]]
   name = "BL1"
   kind = "p-latch"
   inputs = ["D"]
   output = "x"

The kinds are ``static``, ``n-dynamic``, ``p-dynamic``, ``n-latch``, ``p-latch``, ``PH`` and ``PL``. A data-precharged block lists its ``pc_inputs`` and may give its ``phase``; an N-MOS-like block carries ``nmos_like = true``. ``python -m lean_clock.etspc`` checks every cell with a graph: it fails when a net of the graph is missing from the CDL or a block input is no gate there, derives the data chains (Definitions 9 and 10, procedure 2), checks r1 to r5 on each and, where a chain breaks r4 or r5, the composition part of rE with Table 4. It prints every chain with each rule and why, then the cell's verdict, and writes the text to build/etspc/NAME.txt for the datasheet. A cell that breaks a rule listed in ``keeps`` fails the build.

A chain that ends at a cell output has no block after it inside the cell, so rE cannot be shown for it and the check counts rE as broken. The delay condition of rE, that the chain's output stays fixed at the start of its hold until the next blocks have evaluated, is a timing fact and is not checked here.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Cell
     - Verdict
     - Meant to keep
   * - lc_dfxtp_tspc_1
     - keeps r1-r3 and rE (p-data chain breaks r5)
     - r1, r2, r3, rE
   * - lc_dfxtp_etspc_1
     - keeps r1-r5
     - r1 to r5
   * - lc_mdfxtp_tspc_2b
     - keeps r1-r3 and rE (each n-data chain breaks r5)
     - r1, r2, r3, rE

Layout
------

The assembler places one PMOS and one NMOS row and routes the nets in Metal1 on the horizontal tracks between them. Metal1 is one layer, so two nets can only cross where one of them leaves it. The router first tries Metal1 alone, in many net orders. Where that fails, a net may jump from one track to another at least two levels away in poly: on a gate strip or a lone gate of its own net, or at a gate position that has no poly in the channel. Only where poly finds no route either may a net jump in Metal2, on a Metal2 track between two Via1 pads. The abstract states every Metal2 jump as an obstruction, and no jump may come within a level of a pin's claimed Via1 pad on the same track. When every greedy order fails, the router negotiates: it routes all nets at once, lets them share nodes at a price that grows each round, and takes the first round in which nothing is shared.

The build draws these jumps in the two new cells. lc_dfxtp_etspc_1 takes ``y`` from 1.26 to 2.10 um on its own gate strip and ``x2`` from 1.26 to 2.52 um in Metal2 on the track at x = 4.80 um. lc_mdfxtp_tspc_2b takes ``a1`` from 1.26 to 2.10 um in poly at a free gate position and ``a0`` from 1.26 to 2.52 um in Metal2 on the track at x = 4.32 um. lc_dfxtp_tspc_1 routes in Metal1 alone.

Where negotiation with jumps leaves nodes shared, the router negotiates once more with poly as a second routing layer. The poly grid has the nodes of the Metal1 grid. Each gate owns its poly from its diffusion to the first level at which its end keeps the end cap (Gat.c), which is level 4 (2.52 um) beside a 0.42 or 0.56 um PMOS and level 3 beside a wider one. A poly wire may run along a level or between levels wherever it keeps Gat.d to every diffusion, and it meets Metal1 through a contact pad at a gate position. Poly wires on neighbouring nodes keep the poly space (0.21 um across positions, 0.29 um across levels), but a 0.30 um pad does not, so a pad keeps other nets' poly off the two nodes beside it and other nets' pads off its four corners. The build checks these distances from the kit's rule values before it routes. Metal2 jumps are allowed in this stage only where poly alone leaves nodes shared.

A gate contact or jump pad needs the poly space to the diffusion next to it, which depends on the widths nearby. At 3.78 um the channel holds the Metal1 tracks at 1.26, 1.68, 2.10 and 2.52 um. A pad at 1.26 um fits only beside NMOS of 0.56 um or less, one at 2.10 um only beside PMOS of 0.96 um or less, and one at 2.52 um only beside PMOS of 0.56 um or less. The new cells therefore use 0.96 um where lc_dfxtp_tspc_1 uses 1.00 um PMOS.

``NMOS_SHIFT`` must be even: an odd shift puts each N gate between two P gates, where a gate's pad comes within the poly space of its neighbour.
