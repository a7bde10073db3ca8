Benches
=======

Besides the tables of the Liberty, each cell is measured by the project's own benches, which ``signoff`` runs as ``[[bench]]`` commands at tt (1.20 V, 25 C) and ss (1.08 V, 125 C) on its own extraction of the cells. Each bench prints its figures as ``name = number``; the spec rows of the locked specification judge some of them, and the datasheets and the study read the others. You run one bench while you work with::

    signoff sim signoff/lean_clock.toml clock_charge --corner tt

The benches below run in the project's virtual environment with one ngspice thread for each cell and corner and one process a core. Each prints its progress on stderr and exits non-zero when a simulation fails.

.. list-table::
   :header-rows: 1
   :widths: 14 14 40 32

   * - Bench
     - Cells
     - What it does
     - Spec row
   * - clock_charge
     - all
     - clocks the cell at a 2 ns period and a 96.6 ps clock slew (the kit's second index point) with ``D`` held at 0 and then at 1, and integrates the clock source current over each edge apart
     - ``clock_charge.CELL_error_pct`` at most 10
   * - retention
     - static
     - captures a value, moves ``D`` to the other value, and stops the clock 1 ms high and then 1 ms low
     - ``retention.CELL_droop_pct`` at most 10% of VDD
   * - min_clock
     - all
     - stretches one clock phase at a time by bisection until a dynamic cell loses its state, and captures with ``D`` at the published limits at every point of the constraint grid, both clock phases at their minimum widths and then one stretched
     - ``min_clock.CELL_mhz`` at most 100 (stretch, printed only, dynamic cells); ``min_clock.CELL_lost_cases`` 0 (limits_together)
   * - hold_level
     - all
     - stores a value and moves ``D`` away from it at the Liberty hold limit of every point of the hold tables
     - ``hold_level.CELL_worst_pct`` at most 10% of VDD
   * - phase_before
     - all
     - captures with ``D`` at the published setup or hold limit of every point of the constraint grid after ``CLK`` has stood low for its minimum pulse width, 0.5, 2 and 10 ns
     - ``phase_before.CELL_failed_cases`` 0
   * - data_charge
     - all
     - moves each data pin away from its stored bit and back while ``CLK`` is high and while it is low, for every stored value, and integrates the data source current over each edge
     - ``data_charge.CELL_outside_pct`` at most 1
   * - q_glitch
     - dynamic
     - holds ``D`` at 0 and at 1 and sweeps the clock slew up to the ``CLK`` ``max_transition``
     - ``q_glitch.q_glitch_CELL_pct`` at most 10% of VDD
   * - q_glitch_corners
     - dynamic
     - the same at 20 process, supply and temperature corners
     - ``q_glitch_corners.q_glitch_corners_CELL_pct`` at most 10% of VDD

Clock charge
------------

The charge that the clock source gives on a rising edge returns on the falling one, so the bench integrates each edge from the start of its ramp to the start of the next and never over a whole cycle. The charge of each edge over VDD, taken as the mean of ``D`` held at 0 and at 1, is compared with ``rise_capacitance`` and ``fall_capacitance`` of ``CLK`` in lib/lean_clock_CORNER.lib, and ``CELL_error_pct`` is the larger of the two differences. The Liberty values are measured by the characteriser at the fastest slew, so the bench is a second measurement with its own stimulus and slew.

The energy of one clock cycle with ``D`` held is VDD times the supply charge over the cycle plus VDD times the clock charge of the rising edge, so that the clock pin's own C V\ :sup:`2` counts for every cell (``CELL_energy_d0_fj`` and ``CELL_energy_d1_fj``).

Every run also clocks a 5 fF capacitor from a source of the same shape and fails unless each edge reads C times VDD within 1%. tests/test_clock_charge.py repeats that at tt, checks the energy of the capacitor against C VDD\ :sup:`2`, and compares the energy of lc_dfxtp_tspc_1 with a hand-written deck (tests/cases/clock_charge/energy.sp): 14.690 fJ from the bench against 14.681 fJ from the deck at tt with ``D`` at 0.

The clock charge of a TSPC cell depends on its state. At tt and the fastest slew, lc_dfxtp_tspc_1 takes 4.88 fF on a rising edge with ``D`` and ``Q`` at 0 and 3.58 fF with both at 1. The Liberty states their mean, and ``rise_capacitance_range`` gives the spread.

.. list-table:: Figures of the signoff run on the tree of this change (build/signoff/lean_clock/spec/clock_charge)
   :header-rows: 1

   * - Cell
     - Error tt (%)
     - Error ss (%)
     - Energy, D at 0, tt (fJ)
     - Energy, D at 1, tt (fJ)
   * - lc_dfxtp_tspc_1
     - 1.48
     - 1.37
     - 14.69
     - 5.21
   * - lc_dfxtp_etspc_1
     - 0.90
     - 0.87
     - 17.12
     - 7.34
   * - lc_mdfxtp_tspc_2b
     - 0.014
     - 0.017
     - 21.40
     - 42.92
   * - lc_dfxtp_ms_1
     - 0.014
     - 0.020
     - 27.21
     - 27.26

Data charge
-----------

A data pin loads its net differently in each state of the cell. The bench captures a value, then moves one data pin away from its stored bit and back, 0.5 and 1.2 ns after the rising clock edge and again after the falling one, with every other data pin held at its stored bit. It does so for each data pin and each stored value, which covers every state of ``CLK`` and ``Q`` that ``D`` can meet, because while ``CLK`` is high ``D`` can only leave the captured value and come back. Each edge is an 18.6 ps ramp, the kit's fastest slew, at which the characteriser measures pin capacitance, and its source charge over 0.7 ns from the start of the ramp is divided by VDD. ``CELL_outside_pct`` is the largest distance of any of these figures outside the pin's ``rise_capacitance_range`` or ``fall_capacitance_range`` in lib/lean_clock_CORNER.lib, in percent of the nearer end. The 1% that the spec row allows covers the different timing of the characteriser's own stimulus.

Every run also drives a 5 fF capacitor and fails unless each edge reads C within 1%. tests/test_data_charge.py repeats that at tt and compares the rising ``D`` of lc_dfxtp_tspc_1 with ``CLK`` high and a 1 stored with a hand-written deck (tests/cases/data_charge/charge.sp): 1.969 fF from the bench and from the deck at tt.

In a TSPC cell the rising ``D`` with ``CLK`` high and a 1 stored loads the pin least, 1.969 fF for lc_dfxtp_tspc_1 at tt against 2.767 fF with ``CLK`` low. The fault tests/faults/tspc_d_range_q0.patch publishes the rising range of that cell from the states with ``Q`` at 0 alone, 2.477 to 2.770 fF, and the row reads 20.5%.

.. list-table:: Figures of the signoff run on the tree of this change (build/signoff/lean_clock/spec/data_charge)
   :header-rows: 1

   * - Cell
     - Outside tt (%)
     - Outside ss (%)
     - Rising ``D``, ``CLK`` high, 1 stored, tt (fF)
     - Liberty rising range, tt (fF)
   * - lc_dfxtp_tspc_1
     - 0.06
     - 0.10
     - 1.969
     - 1.969 to 2.770
   * - lc_dfxtp_etspc_1
     - 0.01
     - 0.03
     - 2.994
     - 2.705 to 2.994
   * - lc_mdfxtp_tspc_2b
     - 0.05
     - 0.09
     - 2.248 (``D0``), 2.236 (``D1``)
     - 2.249 to 3.009 (``D0``), 2.237 to 2.942 (``D1``)
   * - lc_dfxtp_ms_1
     - 0.06
     - 0.10
     - 1.508
     - 1.509 to 1.829

Retention
---------

The bench stores the other value first, captures the value on a clock edge, and moves ``D`` back 0.5 ns later. The clock then stands 1 ms high and 1 ms low. ``CELL_droop_pct`` is the largest distance of ``Q`` from the captured rail over both holds, from 0.5 ns after the capture edge, so an output that never takes the value counts as its whole swing. Because ``D`` stands at the other value, a master whose feedback is cut leaks towards it and does not hold by accident.

The holds run with the gear method and a 1 us maximum step; the source corners place a breakpoint at every clock and data edge. lc_dfxtp_ms_1 moves at most 0.0071% of VDD at tt and 0.17% at ss in the same signoff run.

The fault tests/faults/ms_feedback_cut.patch takes the two output devices of the master's clocked feedback inverter (MP6 and MN6) out of the CDL, the sizing table and the layout source of lc_dfxtp_ms_1. Renaming their drains to a net of their own was tried first, and the channel router found no route for it. The patched cell passes signoff's LVS against its patched CDL (22 devices and 5 ports, checked once with the patch applied to the working tree and the cell rebuilt; it is 29 sites wide, because each removed device leaves an empty gate position that breaks its row's diffusion), and its master node leaks to the other value within the 1 ms high hold, so the retention row reads 100% of VDD at both corners and the fault is caught.

Minimum clock rate
------------------

A dynamic cell holds its state as charge, so a clock that stands still too long loses it. A 1 ns preset pulse stores the other value, and ``CLK`` then stands low for 1 ns plus the data arrival before the capture edge. The bench captures a value and then stretches one clock phase to a length L, with the other phase at its minimum pulse width from the Liberty and ``D`` at the other value through the long phase. A shorter low phase before the capture edge keeps the state for less time. The cell keeps its state when every output stays within 10% of VDD of its rail from the capture edge to the next rising edge. L is bisected on a log scale between 0.5 ns and 1 ms in 12 steps after the two end points, for a stored 0 and 1 and for each phase stretched.

The capture itself is done three ways: with ``D`` arriving at its published setup limit, with ``D`` leaving at its published hold limit (each with the other side 0.5 ns clear of the edge, as the characteriser measured the limits), and with ``D`` 0.5 ns clear of the edge on both sides. The limits are those of the table's fastest slews (18.6 ps). The bench runs at the signoff corner and again with the ff models at 1.32 V and 125 C, where leakage is highest. There the published limits of tt and ss do not hold (every dynamic cell loses a capture at them), so that run keeps ``D`` clear of the edge.

The rate of a case is that of a clock with even phases of the longest length that holds, 1 / (2 L). The bench prints ``CELL_CORNER_mhz`` for the published limits, ``CELL_CORNER_clear_mhz`` with ``D`` clear, ``CELL_ff_1p32v_125c_mhz``, and ``CELL_mhz``, the highest rate of all; a case lost even through 0.5 ns reads 1000 MHz.

Long holds use a maximum step of 1 us and at least 100 steps a hold, because a flip is placed only to within one step, with breakpoints at every edge. The clock source also has a corner every 5 ps, or every fiftieth of a slower clock ramp, from the edge that ends the preset pulse through a cycle at the minimum widths and 2 ns beyond, and through the edge that ends a long high phase, so that the capture through a minimum-width pulse is fully integrated. tests/test_min_clock.py bisects one hold of lc_dfxtp_tspc_1 at tt (a stored 1 through a high phase) at the bench's step and at a ten times finer one: 19.9 us against 20.0 us. It also runs a stored 1 of lc_dfxtp_tspc_1 at ss, with ``D`` at its setup limit, ``CLK`` high for its minimum width and then low for 2.3 us, against the same run with a corner every 1 ps through the capture, and both must lose the 1.

.. list-table:: Lowest clock rates in the signoff run of da2c2c0, in MHz
   :header-rows: 1

   * - Cell
     - tt, limits
     - tt, clear
     - ss, limits
     - ss, clear
     - ff 1.32 V 125 C, clear (with the tt and the ss widths)
   * - lc_dfxtp_tspc_1
     - 0.031
     - 0.028
     - 0.27
     - 0.26
     - 7.46, 7.46
   * - lc_dfxtp_etspc_1
     - 0.037
     - 0.025
     - 0.26
     - 0.20
     - 7.46, 7.46
   * - lc_mdfxtp_tspc_2b
     - 0.014
     - 0.013
     - 0.34
     - 0.26
     - 3.76, 3.76

Every rate is set by the hot fast corner with ``D`` clear of the edge, so with nominal transistors the single-bit dynamic cells need 7.5 MHz and the 2-bit cell 3.8 MHz. The bench leaves local mismatch out, so these rates carry no margin for it. The figure is printed and gates nothing.

Captures at the published limits
--------------------------------

The same bench checks that the published setup, hold and pulse widths hold together, for every cell of the library. It takes every point of the constraint grid in the corner's Liberty (three data slews by three clock slews) and a stored 1 and 0. A preset clock pulse first stores the other value, and ``D`` stands at it until the low phase before the capture edge. The bench then captures the value with ``D`` moved in one of three ways, with every ``D`` edge at the point's data slew and every clock edge at its clock slew. The setup limit is that of the ``D`` edge that brings the value, and the hold limit is that of the edge that takes it away.

.. list-table::
   :header-rows: 1

   * - Way
     - ``D`` arrives before the edge
     - ``D`` leaves after the edge
   * - setup
     - setup limit
     - 0.5 ns after the hold limit, or after the edge if the limit is negative
   * - hold
     - 0.5 ns before the setup limit, or before the edge if the limit is negative
     - hold limit
   * - pulse
     - setup limit
     - hold limit

The low phase before the capture edge lasts its minimum pulse width. Each case runs twice: once with the high phase after the edge stretched and the low one after it at its minimum width, and once with the high phase at its minimum width and the low one stretched. The stretched phase lasts half the time for which the cell keeps the same value through the same phase with ``D`` 0.5 ns clear of the edge (the clear way), found by the same bisection at the point's clock slew, because a slow clock edge at the end of a long phase can upset a node that a fast one leaves alone. For lc_dfxtp_ms_1 it lasts 0.5 ms, half of the retention bench's hold. A capture is lost when an output does not settle within 10% of VDD of the value between the capture edge and the start of the next rising clock ramp. Every bit of the 2-bit cell is judged. Where a slow ``D`` would not reach its rail on the side not tried, that side moves out until ``D`` stands at its rail for 0.5 ns. A pulse whose 50% points are closer than one data ramp turns back before it reaches the rail, and it is run as it is, as the characteriser does.

The runs take the step rule of long holds, and the clock source has a corner every 5 ps, or every fiftieth of a slower clock ramp, from the stored value through a cycle at the minimum widths and 2 ns beyond, and through the edge that ends a long high phase, so that ngspice takes fine steps where the capture happens. Without these corners, 10 of 328 cases at tt ended more than 5 points of VDD away from a run at a uniform 1 or 5 ps step. ngspice 45 cuts a command of about 1020 characters without a word, so lean_clock.ngspice builds a longer source in a vector, element by element, and writes every time to 13 digits (design review B36).

You get one line a case, 108 for each cell and corner, and ``CELL_lost_cases`` is counted from those lines as printed. A missing, repeated or unreadable line fails the bench. The limits_together rows require 0 at tt and at ss.

.. list-table:: Lost captures in the signoff run of the working tree of this change, which CI repeats
   :header-rows: 1

   * - Cell
     - tt
     - ss
   * - lc_dfxtp_tspc_1
     - 0
     - 2
   * - lc_dfxtp_etspc_1
     - 0
     - 0
   * - lc_mdfxtp_tspc_2b
     - 0
     - 0
   * - lc_dfxtp_ms_1
     - 1
     - 0

With the Liberty of commit b12077b, before the limits were searched together, a first form of the bench, which counted a pulse shorter than its ramp as lost without a run and had no paced corners, lost 43 to 60 of the 108 captures of every cell at each corner. The cases still lost stand in signoff/pending with their figures.

tests/test_min_clock.py runs the B21 case on the extracted lc_dfxtp_tspc_1 at tt, with the Liberty of commit b12077b kept in tests/cases/min_clock/b21_tt.lib, and compares it with a hand-written deck (tests/cases/min_clock/b21_check.sp).

Hold level
----------

A TSPC cell has no regenerative stage, so a ``D`` that leaves too early can leave ``Q`` at a mid level for nanoseconds, and a push-out criterion does not see it. The bench reads the ``hold_rising`` tables of lib/lean_clock_CORNER.lib and tries every point of the 3 by 3 table whose clock slew is at most the ``CLK`` ``max_transition`` (else ``default_max_transition``), for a stored 0 (``rise_constraint``) and a stored 1 (``fall_constraint``).

A fast clock pulse first stores the value with ``D`` at it. The capture edge comes with the point's clock slew, and ``D`` moves to the other value with the point's data slew, its 50% point exactly the Liberty hold limit after the clock's, or before it where the limit is negative. ``CLK`` then stays high for one phase and low for one phase, each as long as the clock ramp (slew / 0.6) plus 1 ns. Every output carries 1 fF, the lightest load of the tables, and the run takes a 4 ps maximum step; where an output ends within 3 points of VDD of the 10% limit, the run is made again at 2 ps and that one stands. The figure is the largest distance of an output from the stored rail, from the capture edge's 50% point to the start of the next rising ramp. Both bits of lc_mdfxtp_tspc_2b move in the same capture, each at its own pin's limit.

This is the trial from the stored value that the characteriser's hold search also runs (doc/characterisation.rst), so the bench checks that the published tables hold what the search found, point by point and after the Liberty has been written and read back.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``CELL_worst_pct``
     - largest movement over every case, in % of VDD
   * - ``CELL_d0_worst_pct``, ``CELL_d1_worst_pct``
     - the same for a stored 0 and a stored 1

A Liberty without the cell, without a ``hold_rising`` arc, with an unreadable value, with axes other than 3 by 3, or without a ``max_transition`` fails the bench, as does a failed run. tests/test_hold_level.py compares one point of lc_dfxtp_tspc_1 (its schematic at tt, a stored 0, 2.5074 ns slews, ``D`` 120 ps after the edge) with a hand-written deck at a 1 ps step (tests/cases/hold_level/tspc_hold_check.sp): 32.58% of VDD from the bench against 32.77% from the deck.

.. list-table:: Worst movement in the signoff run of commit 3759ffe in its CI pass, in % of VDD
   :header-rows: 1

   * - Cell
     - tt
     - ss
   * - lc_dfxtp_tspc_1
     - 2.27
     - 2.13
   * - lc_dfxtp_etspc_1
     - 2.27
     - 2.17
   * - lc_mdfxtp_tspc_2b
     - 3.43
     - 3.27
   * - lc_dfxtp_ms_1
     - 0.12
     - 0.10

Low phase before the capture
----------------------------

The input latch of a TSPC cell is transparent while ``CLK`` is low, so a slow ``D`` edge that crosses mid-rail while the latch is open can leave the latch at a ratioed level when ``CLK`` rises. A capture at a published limit must therefore hold for any low phase before the edge, not only for the minimum width. The phase_before bench captures at the published limits after low phases of different lengths and judges each capture by its level and its clock-to-Q.

The bench takes every point of the constraint grid in lib/lean_clock_CORNER.lib (three data slews by three clock slews), a stored 1 and 0, and two ways of moving ``D``, with every ``D`` edge at the point's data slew and every clock edge at its clock slew. Both bits of lc_mdfxtp_tspc_2b move together, each at its own pin's limit.

.. list-table::
   :header-rows: 1

   * - Way
     - ``D`` arrives before the edge
     - ``D`` leaves after the edge
   * - setup
     - setup limit
     - 0.5 ns after the hold limit, or after the edge if the limit is negative
   * - hold
     - 0.5 ns before the setup limit, or before the edge if the limit is negative
     - hold limit

A preset clock pulse first stores the other value with ``D`` at it, and ``D`` stands still for 1 ns after that pulse's rising ramp. ``CLK`` then stays low before the capture edge for its minimum pulse width at the point's clock slew, and again for 0.5, 2 and 10 ns. A length shorter than the minimum width is not run, and the bench prints which (0.5 ns at a 329.4 ps clock slew and 0.5 and 2 ns at 2507.4 ps, where the minimum low widths are 0.55 and 4.18 ns), so you get 108 cases for each cell and corner. After the capture edge the high phase lasts its minimum width, and the low phase after it lasts the clock ramp and 0.4 ns or twice the slowest Liberty clock-to-Q more, as in the characteriser's trials, so that an output still moving when a minimum-width high phase ends can settle. The run ends where the next rising ramp would start. Every output carries 1 fF.

A case is lost when an output does not come within 5% of VDD of the captured rail after the start of the capture ramp, or leaves it by more than 10% before the end. Otherwise each output's clock-to-Q is taken from the 50% point of the capture edge to the output's last 50% crossing before it reaches the rail, and the case is late when that is more than 10% over the Liberty value. The Liberty value is the entry of the output's ``rising_edge`` arc (``cell_rise`` for a captured 1, ``cell_fall`` for a 0) at the point's clock slew and 0.001 pF, read and never interpolated. A table whose index lacks that slew or load, a missing table, an unreadable value and an output that was not at the other value before the capture all fail the bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``CELL_failed_cases``
     - lost and late cases, judged by the spec row ``phase_before_CELL`` (at most 0)
   * - ``CELL_worst_push_pct``
     - largest clock-to-Q over the Liberty value of any output measured, in %, printed only

The runs use the gear method and a maximum step of 10 ps. The clock source has a corner every 5 ps, or every fiftieth of a slower clock ramp, from the falling edge that opens the low phase to 0.5 ns past it, and from one minimum low phase before the capture edge to the end. With the phases after the edge at their minimum widths, each of the 108 cases of lc_dfxtp_tspc_1 at tt and ss and of lc_mdfxtp_tspc_2b at tt was run again at a uniform 2 ps step. Every verdict was the same, the end levels agreed within 0.6 points of VDD, and clock-to-Q agreed within 0.5 ps at clock slews up to 329.4 ps and within 1.4% (7.9 ps) at 2507.4 ps. At tt, a 50 ps maximum step put clock-to-Q of lc_dfxtp_tspc_1 up to 4.3 ps off, and a uniform 5 ps step without the corners turned two of its verdicts.

tests/test_phase_before.py runs fixed cases on the extracted cells at tt with their own limits (tests/cases/phase_before/issue.toml), compares a paced run with a uniform 2 ps one, and compares clock-to-Q with the committed tt Liberty. With ``D`` clear of the edge and the fastest slews, lc_dfxtp_tspc_1 reads 87.68 ps against 84.67 ps for a 1 and 82.67 ps against 84.24 ps for a 0 after its minimum low phase. lc_mdfxtp_tspc_2b with ``CLK`` 2 ns low and 1 ns high, as in the characteriser's delay runs, reads 162.15 ps against 162.17 ps (``Q0`` rising) and 115.08 ps against 115.04 ps (``Q0`` falling). After its 99 ps minimum low phase it rises in 145.0 and 149.5 ps, 10.6% under the table, because the table is measured after a long low phase. That case stays in the test as an expected failure.

.. list-table:: Failed cases, worst clock-to-Q over the Liberty value and CPU time in the signoff run of the working tree of this change
   :header-rows: 1

   * - Cell
     - tt
     - ss
     - worst clock-to-Q tt, ss (%)
     - CPU tt, ss (s)
   * - lc_dfxtp_tspc_1
     - 0
     - 0
     - 9.6, 9.8
     - 69, 69
   * - lc_dfxtp_etspc_1
     - 0
     - 0
     - 8.4, 9.7
     - 97, 102
   * - lc_mdfxtp_tspc_2b
     - 0
     - 0
     - 9.8, 10.0
     - 153, 162
   * - lc_dfxtp_ms_1
     - 0
     - 0
     - 10.0, 10.0
     - 159, 174

The worst clock-to-Q of every cell lies just under the 10% limit, because the characteriser's searches stop on the passing side of that same limit. The fault tests/faults/tspc2b_setup_early.patch publishes the setup of a falling ``D0`` of lc_mdfxtp_tspc_2b at tt, at the slowest data slew and the fastest clock slew, as 1 ps, where the characteriser now publishes 237.4 ps, and the bench then fails 3 cases of the cell at tt.

Q glitch
--------

A TSPC n-latch can let ``Q`` dip on a rising clock edge while its precharged node is still falling, and a slow clock edge turns the clocked P and N devices on together, so a dynamic cell is judged with ``D`` held. The q_glitch bench (``python -m lean_clock.q_glitch``) renders lean_clock/templates/q_glitch.sp.j2 for every dynamic cell from its pins in cells/cells.toml and runs one transient a cell and corner with ``ngspice -b``. Every data input gets the same waveform and every output carries 2 fF.

The clock is one train whose slew steps up through the sweep: 20, 50, 100, 200, 300, 500, 700, 1000, 1500 and 2000 ps, cut below the largest ``CLK`` ``max_transition`` of the cell in lib/lean_clock_*.lib and ending exactly at it (2507.4 ps today). For each value of ``D``, one edge at 20 ps loads the value, three held edges at 20 ps follow, and then one held edge at each slew. The slew changes on the falling ramp, so every rising ramp follows a fall of its own slew: a slow rise glitches differently after a faster fall (lc_dfxtp_etspc_1 at ff 1.32 V 125 C reads 16.2% of VDD on a 1 ns rise after a 700 ps fall and 30.3% after a 1 ns one). Each window runs from the start of the fall at its slew to the start of the next fall and gives the largest movement of each output from its rail, in % of VDD; the first one opens 1 ns after the loading ramp, so it holds four held edges. A held edge stays high for 500 ps and every edge stays low for 2 ns, and the run takes a 5 ps maximum step. The deck in the bench's run folder lists every edge with its slews.

q_glitch_corners (``--corners``) runs the same deck at tt, ss, ff, sf and fs, at 1.08 and 1.32 V and at -40 and 125 C, one ngspice run a core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``q_glitch_CELL_pct``
     - worst over outputs, both values of ``D`` and every slew
   * - ``q_glitch_CELL_d0_pct``, ``q_glitch_CELL_d1_pct``
     - worst with ``D`` held at 0 or at 1
   * - ``q_glitch_CELL_d0_s20ps_pct`` and the like
     - each slew, named in whole picoseconds
   * - ``q_glitch_CELL_q0_pct`` and the like
     - each output of a multi-bit cell
   * - ``q_glitch_CELL_worst_slew_ps``
     - the slew of the worst
   * - ``q_glitch_corners_CELL_CORNER_pct``
     - each corner, for example ``ff_1p32v_125c``
   * - ``q_glitch_corners_CELL_pct``
     - worst over the corners, with ``_worst_at_CORNER_pct`` and ``_worst_slew_ps``

The train replaced a deck that ran twelve edges at one slew for each slew of the sweep and cost about 90 CPU-minutes for the 20 corners of three cells. In a one-off comparison run when the train was written (its scripts are not kept), on all three extracted cells at tt 1.20 V 25 C and ff 1.32 V 125 C, 171 of the 176 figures of each slew, value and output agree with that deck within the larger of 0.1 points and 3% of the value, and every figure above 3.3% within 0.11% of its value. The five others are lc_dfxtp_tspc_1 with ``D`` at 1 at 50 to 300 ps, where the old deck read 0.15 to 0.37% on the first held edge after a load at that slew and the train reads the steady 0.03 to 0.15%; the cell's worst with ``D`` at 1 (0.605% at 20 ps) is the same in both. tests/test_q_glitch.py runs the bench on stub cells, one of which couples ``Q`` to ``CLK`` through 1 fF so that each window must read the slope of its own slew, and compares two slews of lc_dfxtp_tspc_1's schematic at tt with a hand-written deck (tests/cases/q_glitch_check.sp) within 0.01 points.

In the signoff run of commit 3759ffe in its CI pass, every dynamic cell stays within 3.2% of VDD at tt and ss (lc_mdfxtp_tspc_2b 3.19% at tt and 3.05% at ss, the single-bit cells 2.0 to 2.1%). At the 1.32 V and 125 C corners, and at ff 1.08 V 125 C and ff 1.32 V -40 C, ``Q`` flips with the slowest clock edges: the ``CLK`` ``max_transition`` of 2.5074 ns comes from the slew-limit search at tt, ss, sf and fs only (design review B20), and these rows stay open in signoff/pending.

