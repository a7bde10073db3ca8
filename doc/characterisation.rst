Characterisation
================

Every cell is characterised on the netlist that ``signoff extract`` writes (build/extracted/NAME.spice), with the kit's ngspice models at the corners of the specification: tt at 1.20 V and 25 C, and ss at 1.08 V and 125 C. Liberty and Verilog are written from the results, and ``signoff`` simulates them again in its logic, liberty and arcs checks.

You run the three steps after the layouts are built and extracted::

    python -m lean_clock.characterise     # build/char/CELL/CORNER/GROUP/result.json
    python -m lean_clock.liberty          # build/lib/lean_clock_tt.lib, build/lib/lean_clock_ss.lib
    python -m lean_clock.verilog          # build/verilog/CELL.v

``make`` runs them in that order. The committed copies in lib/ and verilog/ must equal the built ones, which ``signoff`` checks through ``[[rebuilt]]``. ``python -m lean_clock.characterise CELL --corner tt --reuse`` runs one cell at one corner and keeps every result whose inputs (the job, the netlist and the characteriser's sources) have not changed.

Jobs and the pool
-----------------

A job is one cell, one corner and one group of tables, run in a process of its own that opens one ngspice session through libngspice with one thread. The session reads the cell's deck once (build/char/CELL/CORNER/GROUP/deck.sp) and then reshapes the input sources and the loads with ``alter`` before each transient, so that model files are read once a job.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Group
     - Tables
     - Needs
   * - slew_limit
     - the largest clock slew at which the cell works (dynamic cells)
     - nothing
   * - delay
     - clock-to-Q delay, output slew and internal energy on 7 clock slews by 7 loads
     - every slew_limit job of the cell
   * - pulse
     - narrowest high and low clock pulse at 3 clock slews
     - the delay job of the cell and corner
   * - holding
     - the longest high and low phase through which a dynamic cell keeps a 0 and a 1 with ``D`` clear
     - the delay and pulse jobs
   * - setup, hold
     - 3 data slews by 3 clock slews, for a rising and a falling ``D``
     - the delay, pulse and holding jobs
   * - window
     - the published hold tables, each entry moved later where a ``D`` pulse from the setup limit to the hold limit is lost
     - the setup and hold jobs
   * - power
     - pin capacitance, internal energy of ``CLK`` and ``D`` with no output change, leakage of every state
     - every slew_limit job of the cell

The pool runs one worker a core, from the cores that the process may use. It starts the ready jobs of central cells first and, among those, the jobs earliest in the chain of their cell and corner (slew limits, clock-to-Q, pulse width, holding time, hold, setup, data window, and power last, which needs only the slew limits), the lower supply first, so that the longest chain, the hold job of lc_mdfxtp_tspc_2b at ss, starts as early as it can. It stops at the first failure of a central cell. A failed job names the cell, the corner, the group and its deck; a deck that does not load, a run that does not converge, an output that does not capture or settle and a missing crossing all fail the job. Every search stops after a fixed count of trials.

Stimulus and measurements
-------------------------

Every input edge is a straight ramp whose 20 to 80% time is the table's slew, so it lasts slew/0.6. Delays are taken at 50% of VDD and slews from 20 to 80%, as in the kit's Liberty. Runs use the trapezoidal method with a maximum time step of 5 ps, and 4 ps in the setup, hold and pulse searches, whose races are the most sensitive to the step (design review B19).

The index points are read from the delay template of the kit's typical Liberty: slews of 18.6 ps to 2.5074 ns and loads of 1 fF to 300 fF. The constraint tables take the first, fourth and seventh of these. A dynamic cell's clock axis is cut at its slew limit less 20%, ending at that value and refilled with geometric midpoints above the second point; the cut value is also ``max_transition`` of ``CLK``.

Clock-to-Q
   A preset clock pulse stores 0. ``D`` rises in the low phase, a clock edge at the table's slew stores 1, ``D`` falls and the next edge stores 0. Each high phase lasts until the output has settled within 2% of its rail, and twice as long again where it has not. Every bit of a multi-bit cell switches in the same transient.

Capture cycle
   Every setup, hold, pulse width and holding trial is one capture cycle from a preset state, at the lightest load. A fast clock edge with ``D`` at the old value stores it, and the high phase that follows lasts until the outputs have settled. Then come the low phase before the capture edge, the high phase after it and the low phase after that, each at a given length between 50% points, and the run stops where the next rising ramp would start. Every clock edge of the cycle has the table's clock slew. A capture passes when every output takes its new value, its clock-to-Q delay is at most 10% above the delay at the same clock slew in the delay table, and it stays within 10% of VDD of its rail to the end of the run. A dynamic cell with no regenerative stage leaves ``Q`` at mid-level after a late ``D`` or a short phase, which a push-out criterion never sees, and a slow falling clock edge can still pass a late ``D`` to ``Q`` after the high phase, so the run goes on through the low phase after the capture.

Pulse width
   The narrowest high pulse that stores a new value and the narrowest low pulse before a capture, each the wider of storing a 1 and a 0. ``D`` has settled at the new value before the phase that precedes the pulse. At each clock slew the low pulse is searched first with a long high phase after it, then the high pulse with the low phase before it at that width, then the low pulse again with the high phase after it at the high pulse's width, so that a clock with both phases at their minimum widths still captures. Searched one at a time with the other phase long, lc_dfxtp_tspc_1 at tt gave 72.6 ps high and 90.5 ps low, and a 1 captured through both widths together with ``D`` clear ended at 87 to 90% of VDD. A pulse is never narrower than its two ramps. The pulse widths are searched before setup and hold, whose trials use them.

Setup and hold
   The high phase after the capture edge is at the published minimum width of the table's clock slew, and the low phase after it lasts the clock ramp and 0.4 ns or twice the clock-to-Q delay more. Each offset is judged twice, and the later limit of the two is the one found: with the low phase before the edge at its minimum width, and with that phase 10 ns long, which opens the input latch well before any ``D`` edge of the grid starts to move. An input latch that is open while a slow ``D`` crosses mid-rail is left at a ratioed level when ``CLK`` rises. lc_mdfxtp_tspc_2b at tt captures a 0 that ``D`` brings 1 ps before the edge in a 2.5 ns ramp through its 99 ps minimum low phase, and loses it when that phase lasts 0.5, 2 or 10 ns. For setup, ``D`` moves from the old value to the new one at the trial's offset before the edge. For hold, ``D`` takes the new value before the low phase that precedes the edge and leaves it at the trial's offset after the edge. Liberty names a constraint by the edge of ``D``: the setup of a rising ``D`` brings a 1 in, the hold of a rising ``D`` is the latest moment at which a 0 can leave.

   A hold trial that passes is run a second time from the stored value: the preset stores the new value, and ``D`` leaves it at the same offset. Every output must then stay within 10% of VDD of the stored rail from the edge to the end of the run. The edge of a hold is a cliff, where the level read at a 4 ps step was 0.9 points of VDD below the one at 1 ps, so a trial whose level ends within 3 points of the limit is run again at 2 ps (design review B31). A TSPC cell that already holds the value can lose it to a ``D`` that leaves earlier than one it has to capture from the other value: before this second trial, lc_dfxtp_tspc_1 published a hold of -59.3 ps for a falling ``D`` at ss, where the stored 1 fell to 0 as ``CLK`` fell.

Long phases
   A dynamic cell loses a value faster when ``D`` sits at the other value near the edge. The passing end of each setup and hold search of a dynamic cell is therefore run again with the high phase after the edge stretched to half the holding time of the new value, and once more with the low phase stretched, and for hold both from the other value and from the stored one. These trials keep the low phase before the edge at its minimum width. Where an output leaves its band, the limit steps one final bracket of its search later and both the short and the long trials are run again, up to 32 times. The long runs take the step rule of the min_clock bench: gear, a maximum step of 1 us or a hundredth of the long phase, a breakpoint at every edge, and a corner of the clock source every 5 ps, or every fiftieth of a slower clock ramp, from the stored value through a cycle at the minimum widths and 1 ns beyond and through the edge that ends a long high phase, so that the capture itself gets fine steps (design review B37). The holding job finds each holding time first, at each of the three constraint clock slews, because a slow edge at the end of a long phase can upset a node that a fast one leaves alone: with ``D`` taking the value before the phase that precedes the edge and leaving it 0.5 ns after the clock ramp has ended, the longest high and low phase through which the value stays in its band, halved twelve times in log space between the phase's minimum width (0.5 ns at least) and 1 ms. The static cell has no holding time and is not run through long phases.

Data window
   Setup and hold are each searched with ``D`` clear of the edge on the other side, so their sum can be a window that no ``D`` can pass through. At each of the nine grid points, the window job drives ``D`` as a pulse that reaches the new value at the setup limit of its edge and leaves it at the hold limit of the other edge, for a 1 and for a 0, with the same criteria and long phases. Where the capture fails, the hold of the leaving edge moves later by its search's final bracket until it passes, up to 64 times. Ramps closer together than their length make a pulse that turns back before it reaches the rail, and it is simulated as such. The window job's hold tables are the ones that Liberty publishes.

Search
   A search tries the neighbouring grid point's result less and plus a width, widens that bracket until it holds the threshold, and then halves it four times; each widening earns one more halving, so every result lies within an eighth of the first width of the threshold, on the passing side. False position was tried first and crept along the flat passing side of the score (see design review B15).

Slew limit
   A train of six clock edges at one slew holds ``D`` over some edges and changes it before others. The cell works at that slew when each changed value arrives and stays within 10% of VDD of its rail and each held value never leaves it by more. The search runs at tt, at ss, and with the sf and fs models at the supply and temperature of each, from the first index point to the last, halving in log space six times.

Capacitance and energy
   Pin capacitance is the source charge over one edge divided by VDD, at the fastest slew. For ``CLK`` it is the mean of ``D`` and ``Q`` held at 0 and at 1, and the rising range adds the edge that switches the output. For a data pin it is the mean of four states, ``CLK`` low and high with ``Q`` at 0 and at 1, in each of which the pin leaves the stored value and comes back while the other data pins stay, and each range spans the four. Internal energy is the supply energy over the phase after an edge, less the leakage at the phase's end, and, on a rising output, less the charge that VDD puts on the load (its capacitance times the output's swing in that phase). A multi-bit cell's energy is shared among its bits. The internal energy of a ``D`` edge comes from every data pin moving together with ``Q`` at 0.

Leakage
   Each state of ``CLK``, every ``D`` and every stored value is set by a transient and held for 30 ns. The standing power then comes from an operating point of the cell with its inputs held and every inner node set near its voltage at the end of the hold. Where that operating point keeps every output within 10% of its rail at the default gmin and at 1e-15 and its power hardly moves between the two, the state has settled and its DC power stands; elsewhere a dynamic node is drifting and the power at the end of the transient stands. The end of a short transient alone was far too high: 3 ns after a clock edge, lc_dfxtp_tspc_1 still drew 10 nW at tt as a node pulled up by an NMOS crept towards its final level, against 0.98 nW after 30 ns (design review B14). The hold runs with the gear method, because the trapezoidal method rang on the supply current at the hold's 50 ps step by tens of nW either way. A state whose transient still reads below zero, a node discharging into VDD, is taken as drawing nothing.

Liberty and Verilog
-------------------

lean_clock.liberty writes one library a corner in the kit's units (ns, pF, pJ for internal energy, pW for leakage) and thresholds. Each cell has one ``ff`` group a bit: for lc_mdfxtp_tspc_2b, OpenSTA and Yosys read one ``ff`` group a bit and an ``ff_bank`` with bus pins equally cleanly (tests/test_multibit_form.py), so the scalar pins of the kit's style were kept. Yosys's dfflibmap maps neither form, so a design uses the two-bit cell by a mapping step of its own.

lean_clock.verilog reads the typical library back with liberty-parser and writes one behavioural model a cell. Its ``specify`` block takes the delays at the kit's second slew and load index points, and setup, hold and pulse width at the fastest slews.
