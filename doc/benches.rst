Benches
=======

Besides the tables of the Liberty, each cell is measured by the project's own benches, which ``signoff`` runs as ``[[bench]]`` commands at tt (1.20 V, 25 C) and ss (1.08 V, 125 C) on its own extraction of the cells. Each bench prints its figures as ``name = number``; the spec rows of the locked specification judge some of them, and the datasheets and the study read the others. You run one bench while you work with::

    signoff sim signoff/lean_clock.toml clock_charge --corner tt

The three benches below simulate through libngspice in the project's virtual environment, one process and one ngspice thread for each cell and corner, one process a core. Each prints its progress on stderr and exits non-zero when a simulation fails.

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
     - dynamic
     - stretches one clock phase at a time by bisection until the cell loses its state
     - ``min_clock.CELL_mhz`` at most 100 (stretch, printed only)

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

Retention
---------

The bench stores the other value first, captures the value on a clock edge, and moves ``D`` back 0.5 ns later. The clock then stands 1 ms high and 1 ms low. ``CELL_droop_pct`` is the largest distance of ``Q`` from the captured rail over both holds, from 0.5 ns after the capture edge, so an output that never takes the value counts as its whole swing. Because ``D`` stands at the other value, a master whose feedback is cut leaks towards it and does not hold by accident.

The holds run with the gear method and a 1 us maximum step; the source corners place a breakpoint at every clock and data edge. lc_dfxtp_ms_1 moves at most 0.0071% of VDD at tt and 0.17% at ss in the same signoff run.

The fault tests/faults/ms_feedback_cut.patch takes the two output devices of the master's clocked feedback inverter (MP6 and MN6) out of the CDL, the sizing table and the layout source of lc_dfxtp_ms_1. Renaming their drains to a net of their own was tried first, and the channel router found no route for it. The patched cell passes signoff's LVS against its patched CDL (22 devices and 5 ports, checked once with the patch applied to the working tree and the cell rebuilt; it is 29 sites wide, because each removed device leaves an empty gate position that breaks its row's diffusion), and its master node leaks to the other value within the 1 ms high hold, so the retention row reads 100% of VDD at both corners and the fault is caught.

Minimum clock rate
------------------

A dynamic cell holds its state as charge, so a clock that stands still too long loses it. The bench captures a value and then stretches one clock phase to a length L, with the other phase at its minimum pulse width from the Liberty and ``D`` at the other value through the long phase. The cell keeps its state when every output stays within 10% of VDD of its rail from the capture edge to the next rising edge. L is bisected on a log scale between 0.5 ns and 1 ms in 12 steps after the two end points, for a stored 0 and 1 and for each phase stretched.

The capture itself is done three ways: with ``D`` arriving at its published setup limit, with ``D`` leaving at its published hold limit (each with the other side 0.5 ns clear of the edge, as the characteriser measured the limits), and with ``D`` 0.5 ns clear of the edge on both sides. The limits are those of the table's fastest slews (18.6 ps). The bench runs at the signoff corner and again with the ff models at 1.32 V and 125 C, where leakage is highest. There the published limits of tt and ss do not hold (every dynamic cell loses a capture at them), so that run keeps ``D`` clear of the edge.

The rate of a case is that of a clock with even phases of the longest length that holds, 1 / (2 L). The bench prints ``CELL_CORNER_mhz`` for the published limits, ``CELL_CORNER_clear_mhz`` with ``D`` clear, ``CELL_ff_1p32v_125c_mhz``, the count of cases that lose their state even through 0.5 ns (``CELL_CORNER_lost_cases``, whose rate then reads 1000 MHz), and ``CELL_mhz``, the highest rate of all.

Long holds use a maximum step of 1 us and at least 100 steps a hold, because a flip is placed only to within one step, with breakpoints at every edge. tests/test_min_clock.py bisects one hold of lc_dfxtp_tspc_1 at tt (a stored 1 through a high phase) at the bench's step and at a ten times finer one: 19.9 us against 20.0 us.

.. list-table:: Lowest clock rates of the signoff run on the tree of this change, in MHz
   :header-rows: 1

   * - Cell
     - tt, limits
     - tt, clear
     - ss, limits
     - ss, clear
     - ff 1.32 V 125 C, clear
   * - lc_dfxtp_tspc_1
     - lost
     - 0.024
     - lost
     - 0.24
     - 7.30
   * - lc_dfxtp_etspc_1
     - lost
     - 0.025
     - lost
     - 0.20
     - 7.56
   * - lc_mdfxtp_tspc_2b
     - lost
     - 0.013
     - 140.5
     - 0.15
     - 4.05

"lost" means that a stored 1 is lost even through a 0.5 ns phase. With ``D`` at its setup limit and ``CLK`` high for only its minimum pulse width, lc_dfxtp_tspc_1 at tt leaves ``Q`` at 1.03 V (86% of VDD) for the whole low phase; at ss ``D`` at its hold limit does the same. The published setup, hold and pulse widths are each searched with the others relaxed, and the bench shows that they do not hold together. The figure is printed and gates nothing, and signoff/pending keeps each cell's case until the characteriser's limits hold together. With ``D`` clear of the edge the single-bit dynamic cells need 7.3 to 7.6 MHz at the hot fast corner, and the 2-bit cell 4.1 MHz.
