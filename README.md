# lean-clock

lean-clock is a library of flip-flop cells for IHP SG13G2 and the Python flow that builds them. Every cell is generated from source on each run: a hand-written CDL, its rows in the sizing table and a short layout source become a GDS, a LEF, a Liberty file for each corner and a Verilog model. The kit's own Magic generators draw the transistors, and the assembler places them in a PMOS and an NMOS row on the kit's CoreSite, with the rails, ties, NWell and pSD of the kit's own cells, so that every cell abuts the kit's. The project's own characteriser simulates the netlist that `signoff extract` writes of each cell at tt (1.20 V, 25 C) and ss (1.08 V, 125 C).

| cell | circuit | storage | size |
|---|---|---|---|
| lc_dfxtp_tspc_1 | TSPC rising-edge D flip-flop: p-latch, n-precharged stage, n-latch, output inverter | dynamic | 13 sites, 6.24 x 3.78 um |
| lc_dfxtp_etspc_1 | E-TSPC rising-edge D flip-flop: input inverter, two p-latches, n-precharged stage, n-latch, output inverter | dynamic | 19 sites, 9.12 x 3.78 um |
| lc_mdfxtp_tspc_2b | two TSPC bits on one clock inverter, rising edge on `CLK` | dynamic | 29 sites, 13.92 x 3.78 um |
| lc_dfxtp_ms_1 | static master-slave D flip-flop: local clock inverters, a clocked-inverter input to the master, a transmission gate into the slave, a clocked-inverter feedback in each latch, two output stages | static | 27 sites, 12.96 x 3.78 um |

doc/cells.rst describes each circuit and the E-TSPC rule check, doc/characterisation.rst how the tables are measured, and doc/benches.rst the benches that measure clock charge, retention and the minimum clock rate. reports/datasheets holds a one-page datasheet for each cell. The other cells of the plan are listed in signoff/pending until they are drawn.

## Set-up

You need a Debian machine with Python 3.11, Magic 8.3, KLayout 0.30, ngspice 45 with its shared library libngspice, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` and the sign-off command `signoff` on the PATH. `signoff` judges the cells; its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, and `SIGNOFF FAIL` stops CI.

Two commands do all the set-up. The first builds the library with its Liberty and Verilog, the second builds it, signs it off and runs the tests:

    make
    make test

Both create a virtual environment in build/venv and install the package with its dependencies from PyPI. `make test` ends by printing signoff/pending, the list of everything that is not met or not built yet. Characterisation takes most of the time, 162.5 CPU-minutes in its jobs for the four cells in the characterisation run of this change on the 8-core session machine, with other runs beside it; reports/budget.md gives the figures of each stage.

## Build flow

| step | command | output |
|---|---|---|
| template | `python -m lean_clock.template` | build/template.json: site, rails, NWell, pSD, ties and tracks read from the kit |
| devices | `python -m lean_clock.devices` | build/devices/*.gds, one Magic run for each distinct device of cells/sizing.csv |
| layout | `python -m lean_clock.layout` | build/gds/CELL.gds |
| abstract | `python -m lean_clock.abstract` | build/lef/CELL.lef |
| access | `python -m lean_clock.access` | build/access/access.csv: Metal1 track crossings, legal Metal2 points, Metal2 tracks and the router's count for every signal pin |
| rules | `python -m lean_clock.etspc` | build/etspc/CELL.txt: the E-TSPC composition rules that each dynamic cell keeps |
| extraction | `signoff extract signoff/lean_clock.toml` | build/extracted/CELL.spice, the netlist that signoff simulates |
| characterisation | `python -m lean_clock.characterise` | build/char/CELL/CORNER/GROUP/result.json for every job, build/char/CELL/axis.json and build/char/jobs.csv |
| Liberty | `python -m lean_clock.liberty` | build/lib/lean_clock_tt.lib and lean_clock_ss.lib |
| Verilog | `python -m lean_clock.verilog` | build/verilog/CELL.v, from the typical Liberty |
| datasheets | `make datasheets`, after `make signoff` | reports/datasheets/CELL.md and CELL.png, from the Liberty, the LEF and the bench figures of the last signoff run |

`python -m lean_clock build` runs the first six, and fails when a dynamic cell breaks a rule that its cells/CELL/blocks.toml says it keeps. `python -m lean_clock build --reuse CELL` draws one cell again from the template and devices already built, writes its LEF and counts the access points of every cell, which is what a fault's build does; it skips the rule check. The committed LEF in lef/, the Liberty in lib/, the Verilog in verilog/ and the access table in reports/access.csv must equal the built ones, which `signoff` checks; `make` runs every step in order.

## Adding a cell

A cell needs an entry in cells/cells.toml (name and pins), one row a transistor in cells/sizing.csv, a CDL in cells/CELL/CELL.cdl whose devices carry the same names and sizes (a test holds the two equal), and a layout source cells/CELL/layout.py. A dynamic cell also needs its block graph in cells/CELL/blocks.toml. The layout source lists the PMOS and NMOS rows from left to right and may shift the NMOS row by an even number of half pitches (`NMOS_SHIFT`) so that gates on one net line up. In a row, `.` leaves one gate position empty and `|` breaks the diffusion between two neighbours that share a net. The assembler then:

- orients each device so that neighbours on a common net share a contact column, and breaks the diffusion elsewhere (write `MP3/VDD` to put the VDD side of MP3 on its left);
- draws each contact column on one grid from the rail side, sized to the narrower of the two diffusions that share it;
- joins a PMOS and an NMOS gate on one net in the same column with a poly strip;
- routes the remaining nets in Metal1 on the kit's horizontal tracks between the rows (1.26, 1.68, 2.10 and 2.52 um), and places gate contacts where their pads keep clear of the diffusion;
- gives every signal pin Via1 pads (0.29 by 0.21 um) at crossings of the Metal2 tracks (x = k * 0.48 um from the cell origin) with those levels, on at least two Metal2 tracks, so that a router lands its vias inside the pin. The router reserves the Metal1 around each pad, every crossing that a pin's wiring already covers gets a pad too, and gaps under the Metal1 space between a pad and its own net are filled.

A layout source may name a pin's crossings, in um, for example `PADS = {"D": [(0.96, 2.10), (1.44, 2.10)]}`; they must lie on two Metal2 tracks at least.

Metal1 is the routing layer inside a cell, so two nets can cross only where one of them leaves it. The router first tries Metal1 alone in many net orders. Where that fails, a net may jump in poly from one track to another at least two up, on a gate strip or lone gate of its own net or at a gate position with no poly in the channel; only where that fails too may it jump in Metal2 between two Via1 pads on one Metal2 track, which the LEF states as an obstruction. Then the router negotiates: it routes every net at once and raises the price of shared nodes each round until none is shared. Last, it negotiates again with poly as a second layer under the Metal1: a gate's poly may run along the channel on the track levels, so that a clock can pass under the contact columns of a latch, and it meets Metal1 through contact pads at gate positions. A pad keeps every other net's poly off the nodes beside it and every other pad off its corners, and poly keeps the poly space to the diffusion and the gate end cap. lc_dfxtp_ms_1 is routed this way. When nothing works the router stops and names the nets. Reorder the rows, flip a device with `NAME/NET`, add a `.` or a `|`, shift the NMOS row, and build again. A wider cell (`SITES = N`) lets the channel run on to the new side.

Gate contacts and jump pads keep the poly space to the diffusion beside them, so wide devices take channel tracks away: a pad at 1.26 um fits only beside NMOS of 0.56 um or less, at 2.10 um beside PMOS of 0.96 um or less and at 2.52 um beside PMOS of 0.56 um or less.

The assembler reads the kit's rule values (contact size and spacing, enclosures, pSD spacing to the gates) from the kit's DRC rule file, and the row template from the kit's cells, so no rule or template value is typed into the flow.

## Sign-off

`make signoff` runs `signoff run signoff/lean_clock.toml` on what was just built. signoff/lean_clock.toml includes the locked specification signoff/lean_clock.limits.toml, which is a copy of the shared one and must not be edited. While you work, `signoff run signoff/lean_clock.toml --only drc,lvs` runs a part.

The project adds benches of its own, which signoff runs on its extraction of the cells (doc/benches.rst). q_glitch (`python -m lean_clock.q_glitch`) holds `D` at 0 and at 1 on each dynamic cell, sweeps the clock slew from 20 ps up to the cell's `CLK` `max_transition` with 2 fF on each output, and limits the movement of every output from its rail to 10% of VDD at the two signed-off corners. q_glitch_corners (`--corners`) does the same over the tt, ss, ff, sf and fs models at 1.08 and 1.32 V and at -40 and 125 C. A TSPC n-latch can let its output dip on every rising clock edge while the precharged node is still falling, which a delay measurement never shows. hold_level (`python -m lean_clock.hold_level`) stores a value in each cell and moves `D` away from it at the Liberty hold limit of every point of the hold tables, and limits the movement of `Q` from the stored rail to 10% of VDD through the following high and low phase. The fault tests/faults/tspc_hold_early.patch publishes one hold of lc_dfxtp_tspc_1 at tt as -100 ps, earlier than the characteriser found it, and must fail the cell's hold_level row. phase_before (`python -m lean_clock.phase_before`) captures at the Liberty setup and hold limits of every point of the constraint grid after `CLK` has stood low for its minimum pulse width and for 0.5, 2 and 10 ns, and fails a capture that is lost or whose clock-to-Q is more than 10% over the Liberty value at 1 fF; its rows allow no failed case. The fault tests/faults/tspc2b_setup_early.patch publishes the setup of a falling `D0` of lc_mdfxtp_tspc_2b at tt, at the slowest data slew and the fastest clock slew, as 1 ps and must fail the cell's phase_before row. data_charge (`python -m lean_clock.data_charge`) captures every stored value, moves each data pin away from its bit and back while `CLK` is high and while it is low, and limits the charge over VDD of every such edge to 1% outside the pin's Liberty `rise_capacitance_range` or `fall_capacitance_range`. The fault tests/faults/tspc_d_range_q0.patch publishes the rising range of `D` of lc_dfxtp_tspc_1 at tt from the states with `Q` at 0 alone and must fail the cell's data_charge row.

The access bench, benches/access.py, reads build/access/access.csv and prints `CELL_min_m2_points`, the fewest Metal2 tracks with a legal access point on any signal pin of the cell, and every crossing that is not a legal point. A legal point is a Metal1 and Metal2 track crossing where a Via1 of the kit's technology LEF fits with its Metal1 inside the pin and its Metal2 clear of every Metal2 of the cell. The router's count, also in the table, lets the Via1's Metal1 leave the pin as long as it keeps the Metal1 space, as OpenROAD does, and is the only one of the two that may be compared with OpenROAD. The fault tests/faults/access_blocked.patch draws Metal2 over all but one legal point of the pin with the fewest and must fail the cell's pin_access row.

Three more benches run as commands in the project's virtual environment. clock_charge integrates the clock source current over each edge apart with `D` held, compares the charge with the Liberty `rise_capacitance` and `fall_capacitance` of `CLK`, checks itself on a 5 fF capacitor in every run, and prints the energy per clock cycle with `D` held at 0 and at 1. retention stores each value in lc_dfxtp_ms_1, moves `D` to the other value and stops the clock 1 ms high and 1 ms low. min_clock stretches one clock phase of each dynamic cell by bisection, with the other phase at its minimum pulse width: at the signoff corner with `D` at its published setup or hold limit and with `D` clear of the edge, and with the ff models at 1.32 V and 125 C with `D` clear of the edge. Those rows are stretch rows that are printed and gate nothing. The same bench captures in every cell, at every point of the constraint grid, with `D` at the published setup limit, at the hold limit and as a pulse from one to the other, the clock phases around the edge at their minimum widths and then one stretched to half the time for which the cell holds that state with `D` clear; its limits_together rows allow no lost capture. The fault tests/faults/ms_feedback_cut.patch takes the master's feedback devices out of lc_dfxtp_ms_1 and must fail the retention row.

## Datasheets

`make datasheets` writes reports/datasheets/CELL.md for each cell, with a layout picture rendered by KLayout, from the committed Liberty and LEF and the bench figures of the last `signoff run` (build/signoff/lean_clock). Each figure names the run that made it. Regenerate and commit them after a change that moves a figure; tests/test_datasheet.py compares the committed pages with the ones the current build gives.

## Characterisation

`python -m lean_clock.characterise` runs one job for each cell, corner and group of tables (clock slew limit, clock-to-Q, pulse width, holding time, setup, hold, data window, and capacitance, energy and leakage) on a pool of one worker a core; each job is a process with one ngspice session on one thread. Give cell names and `--corner tt` to run a part, and `--reuse` to keep the results whose inputs have not changed. A job that cannot finish, an output that does not capture or settle and a measurement that is missing fail the run with the cell, the corner and the deck named.

The tables follow the kit's Liberty: 7 clock slews by 7 loads for clock-to-Q, 3 data slews by 3 clock slews for setup and hold, delays at 50% and slews from 20 to 80% of VDD. Setup, hold and pulse width are the limits at which the clock-to-Q delay grows by 10% or the output leaves its rail by more than 10% of VDD before the next clock edge, and they hold together: the pulse widths are searched first and stepped until a clock with both phases at their minimum widths captures, setup and hold are searched with the phases on both sides of the capture edge at those widths and again with the low phase before the edge 10 ns long, a dynamic cell's setup and hold are judged once more through a phase of half the time for which it keeps the value with `D` clear, and each hold moves later until `D` can pass as a pulse from the setup limit of one edge to the hold limit of the other. A hold must also pass with the output already at the value: `D` leaves it at the same time, and the output must stay within 10% of VDD of its rail to the next rising clock edge. doc/characterisation.rst gives the method. Every dynamic cell works up to the kit's last slew index point (2.5074 ns) at tt, ss, sf and fs, so `max_transition` of `CLK` is 2.5074 ns and no axis is cut. lc_mdfxtp_tspc_2b has one `ff` group a bit. tests/test_char_accuracy.py compares one point of each table kind with a 1 ps step and the clock-to-Q of lc_dfxtp_tspc_1 at both corners with a hand-written deck.

The fault tests/faults/tspc_d_clk_swap.patch exchanges `D` and `CLK` in the CDL of lc_dfxtp_tspc_1; its build draws that cell again, and signoff's logic check must fail it against the committed Liberty and Verilog.

## Kit reference

lc_dfxtp_ms_1 is sized against the kit's sg13g2_dfrbpq_1, and its CLK capacitance and energy are compared with sg13g2_dfrbp_1. `make kit-reference` (`python -m lean_clock.kit_reference`) extracts both kit cells with `signoff extract` into build/kit/extracted and wraps each in a subcircuit on the library's pins, with RESET_B tied to VDD and Q_N left open (kit_dfrbpq_1 and kit_dfrbp_1 in build/kit/netlists). The characteriser runs on the wrappers at tt and ss into build/kit/char, as on a static library cell, and the clock_charge measurement gives the CLK charge of each edge and the energy per cycle with D held at 0 and at 1.

reports/kit_reference.csv holds one row for each cell, corner and figure, under the kit's own cell names, with the kit's Liberty value at the same point beside it:

| measure | unit | point |
|---|---|---|
| clock_to_q_rise, clock_to_q_fall | ps | second clock slew and load index points (96.6 ps, 23.4 fF) |
| setup_rise, setup_fall, hold_rise, hold_fall | ps | every data slew (data_slew_ns) and clock slew (clock_slew_ns) of the 3 by 3 constraint grid |
| min_pulse_high, min_pulse_low | ps | every clock slew of the constraint grid |
| clk_rise_capacitance, clk_fall_capacitance | fF | as the Liberty writer takes them, at the fastest clock slew |
| charge_rise_capacitance, charge_fall_capacitance | fF | clock_charge bench, clock slew 96.6 ps |
| energy_d0, energy_d1 | fJ | clock_charge bench, clock slew 96.6 ps; the kit has no such figure |

The kit's constraint and pulse width tables are indexed at 18.6, 516.36, 1263 and 2507.4 ps, so the value at the middle constraint point (329.4 ps) is interpolated bilinearly and its kit_from column reads `interpolated`; a value read at an index point reads `liberty`. Give `--jobs N` to limit the workers, `--reuse` to keep the job results whose inputs have not changed, and `--library` to add the rows of lc_dfxtp_ms_1, read from its own characterisation in build/char and measured on build/extracted, so that run it after `make library`. A run of the two kit cells took 38 CPU-minutes, or 10 minutes on four workers; with `--reuse` and `--library` after that, 80 s.

`make ms-vs-kit` (`python -m lean_clock.ms_vs_kit`) judges lc_dfxtp_ms_1 against the kit cells from that table and writes reports/ms_vs_kit.md: clock-to-Q, hold and setup plus clock-to-Q against sg13g2_dfrbpq_1, CLK capacitance and energy per cycle against sg13g2_dfrbp_1, and the width against sg13g2_dfrbpq_1 in the kit's LEF, at tt and ss. Every unmet target needs a row `study:ms_vs_kit_TARGET_CORNER` in signoff/pending; `--check` fails on an unmet target without a row and on a row of a met one, and tests/test_ms_vs_kit.py runs that check on the committed files.

## Capture after extraction

`python -m lean_clock.capture NETLIST CELL` drives an extracted cell at the tt models and 1.2 V with a 2 ns clock and 2 fF on each output. Every data input takes a fixed pseudo-random bit 0.8 ns before each of 12 rising edges and turns to the other value 0.4 ns after the edge, while `CLK` is still high. Every output is read 0.9 ns after each edge, late in the high phase, and again 0.9 ns after the falling edge, when the inputs already hold the next bit. Both reads must give the bit of the last rising edge, so a latch that is open while `CLK` is high or low fails. A value between 20 and 80 % of VDD and a missing value fail too. tests/test_capture.py extracts every cell of the library with `signoff extract` and runs the check on it, and also on schematic stubs that invert the output, capture on the falling edge, swap two bits, or are a latch open in either clock phase, all of which must fail.

## Routability

A cell that is clean in DRC and LVS can still stop the detailed router. `python -m lean_clock.pin_access` places every cell of the library in R0, MX and MY between kit cells in a small OpenROAD floorplan, with every signal pin on a net of its own and the tracks of block/flow/make_tracks.tcl (Metal2 every 0.48 um and Metal1 every 0.42 um from the row origin, so that they meet the site grid). It runs `pin_access` and fails on any signal pin without an access point, also a pin left open, which OpenROAD skips without a word. tests/test_pin_access.py runs it in CI, and reports/access.md compares the router's count with OpenROAD's on-track points on lc_dfxtp_tspc_1.
