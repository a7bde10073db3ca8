# CI budget

One CI pass builds every cell from source, characterises it, runs `signoff run signoff/lean_clock.toml` whole and then the tests. The Makefile prints a `budget:` line for each stage with GNU time, and the tables copy those lines. CPU time is user plus system time of the stage and every process it waited for.

## Setup and hold after a 10 ns low phase

The characterisation run of the working tree of this change, on the 8-core session machine with the kit reference run on two more workers beside it, took 2890 s and 162.5 CPU-minutes in its 72 jobs (build/char/jobs.csv): delay 11.5, power 4.6, pulse 6.9, holding 9.9, setup 33.4, hold 74.2, window 21.5 and slew limits 0.4. Each setup and hold offset and each window pulse is now judged after a 10 ns low phase as well as after the minimum one, which about doubled the setup and hold groups against 4d2f467 (15.7 and 33.6 CPU-minutes). The delay group, whose code did not change, read 11.5 against 10.7 CPU-minutes, so about 7% of the growth is the load of the runs beside it. That run still started the chain of each corner after the first corner's setup and hold jobs; the fix to the job plan came after it, so its wall time is not that of the current flow.

A pass of `.ci/run` on commit ff9d92f, in a fresh clone with an empty HOME on the 8-core session machine with nothing else running, ended with SIGNOFF OPEN and 964 tests passed; the one failure was the committed datasheets, which the next commit regenerates from this pass. It took 2886.6 s (48.1 minutes) and 15740.4 CPU-s (262.3 CPU-minutes). No pass on two cores was made; at these CPU figures one would take well over the 60-minute limit.

| stage | 8 cores: wall | 8 cores: CPU |
|---|---|---|
| install (venv and PyPI packages) | 41.3 s | 40.6 s |
| layouts | 17.5 s | 23.8 s |
| extraction | 2.4 s | 5.1 s |
| characterisation (72 jobs) | 1358.6 s | 9265.5 s |
| Liberty and Verilog | 2.4 s | 3.7 s |
| `signoff run`, whole, with the five faults | 1086.8 s | 5938.2 s |
| project tests | 377.7 s | 463.5 s |
| total | 2886.6 s (48.1 minutes) | 15740.4 s (262.3 CPU-minutes) |

## Commit 4d2f467: limits that hold together

Two passes of `.ci/run` on commit 4d2f467 ran at the same time, each in a fresh clone with an empty HOME, on the 8-core session machine: one under `taskset -c 2-7` (6 cores) and one under `taskset -c 0,1` (2 cores). No pass on all 8 cores was made for this commit, because the session had time for only one round of passes. Both passes ended with SIGNOFF OPEN and 899 of 900 tests passed; the one failure was the committed datasheets' verdict row, which read `SIGNOFF FAIL` from a run made before the arcs rows were listed in signoff/pending, and which commit fbb0a15 regenerates from the 6-core pass. A pass of fbb0a15 under `taskset -c 2-7`, beside the end of the 2-core pass, ended with exit 0, SIGNOFF OPEN and 900 tests passed in 2383.1 s (39.7 minutes) and 9442.1 CPU-s (157.4 CPU-minutes): characterisation 1343.0 s and 5429.8 CPU-s, `signoff run` 717.7 s and 3611.7 CPU-s, tests 258.9 s and 328.9 CPU-s.

| stage | 6 cores: wall | 6 cores: CPU | 2 cores: wall | 2 cores: CPU |
|---|---|---|---|---|
| install (venv and PyPI packages) | 46.5 s | 45.8 s | 43.1 s | 42.4 s |
| layouts | 18.1 s | 25.1 s | 21.8 s | 24.7 s |
| extraction (`signoff extract`, 4 cells) | 2.3 s | 5.2 s | 3.8 s | 5.2 s |
| characterisation (72 jobs) | 1394.2 s | 5584.4 s | 2874.8 s | 5343.0 s |
| Liberty and Verilog | 1.9 s | 3.1 s | 2.4 s | 2.6 s |
| `signoff run`, whole, with the four faults | 777.0 s | 3912.0 s | 1806.8 s | 3576.0 s |
| project tests (900) | 250.7 s | 324.9 s | 262.3 s | 304.3 s |
| total | 2490.7 s (41.5 minutes) | 9900.5 s (165.0 CPU-minutes) | 5015.0 s (83.6 minutes) | 9298.2 s (155.0 CPU-minutes) |

The characterisation grew from 44.1 to 92.1 CPU-minutes in its jobs (3759ffe on 8 cores against 4d2f467 on 6, with the 2-core pass beside it), and the `signoff run` stage from 35.8 to 65.2 CPU-minutes. By group: delay 10.7 CPU-minutes, power 4.3, pulse 6.0, holding 8.5, setup 15.7, hold 33.6, window 12.9 and slew limits 0.4. The new parts are the holding job, the long-phase trials of each setup and hold end, the window job, the stepping of the pulse widths, and, in `signoff run`, the min_clock bench's 108 capture cases a cell and corner with the holding times at three clock slews. Two runs of that bench, at tt and at ss side by side on the 8 cores with the Liberty of an earlier characterisation of this change, took 161.2 to 285.7 CPU-s a cell and corner (`signoff sim ... min_clock`), against 265 CPU-s for the whole bench at both corners at 538e4ba.

The pass does not fit the plan: 165 CPU-minutes against 100, and 83.6 minutes on two cores against the 60-minute CI limit. The next issue (a CI pass with room for ten cells) is to cut both; signoff/pending says so under study:characterisation_budget.

| cell | corner | ngspice runs | 6 cores: CPU-minutes | 6 cores: wall |
|---|---|---|---|---|
| lc_dfxtp_tspc_1 | slew limits | 6 | 0.09 | 6 s |
| lc_dfxtp_tspc_1 | tt | 837 | 7.09 | 438 s |
| lc_dfxtp_tspc_1 | ss | 985 | 8.61 | 518 s |
| lc_dfxtp_etspc_1 | slew limits | 6 | 0.13 | 8 s |
| lc_dfxtp_etspc_1 | tt | 912 | 10.93 | 670 s |
| lc_dfxtp_etspc_1 | ss | 1016 | 12.11 | 728 s |
| lc_mdfxtp_tspc_2b | slew limits | 6 | 0.18 | 11 s |
| lc_mdfxtp_tspc_2b | tt | 828 | 15.61 | 949 s |
| lc_mdfxtp_tspc_2b | ss | 979 | 15.99 | 961 s |
| lc_dfxtp_ms_1 | tt | 542 | 9.93 | 607 s |
| lc_dfxtp_ms_1 | ss | 585 | 11.46 | 689 s |
| all | | 6702 | 92.1 | |

The chain of jobs of one cell and corner (delay, pulse, holding, setup and hold, window) now sets the wall time of the characterisation: lc_mdfxtp_tspc_2b at ss ended 1393 s into the 6-core pass.

## Commit 3759ffe: before the limits held together

The figures below come from two real passes of `.ci/run` on commit 3759ffe, each in a fresh clone with an empty HOME, on the 8-core session machine with nothing else running. The first pass used all 8 cores; the second ran under `taskset -c 0,1`. Both ended with exit 0, SIGNOFF OPEN and 821 tests passed. The Makefile prints a `budget:` line for each stage with GNU time, and the table copies those lines. CPU time is user plus system time of the stage and every process it waited for.

| stage | 8 cores: wall | 8 cores: CPU | 2 cores: wall | 2 cores: CPU |
|---|---|---|---|---|
| install (venv and PyPI packages) | 29.6 s | 29.0 s | 48.4 s | 47.1 s |
| layouts (template, devices, 4 layouts, 4 LEFs, access table, E-TSPC rule check) | 11.7 s | 17.3 s | 22.9 s | 26.6 s |
| extraction (`signoff extract`, 4 cells) | 2.0 s | 4.5 s | 3.2 s | 4.3 s |
| characterisation (58 jobs) | 374.1 s | 2682.6 s | 1614.3 s | 3218.5 s |
| Liberty and Verilog | 2.4 s | 3.8 s | 2.3 s | 2.4 s |
| `signoff run`, whole, with the access_blocked, tspc_d_clk_swap, ms_feedback_cut and tspc_hold_early faults | 298.1 s | 2145.0 s | 1099.5 s | 2146.5 s |
| project tests (821) | 269.6 s | 353.5 s | 303.8 s | 343.9 s |
| total | 987.4 s (16.5 minutes) | 5235.6 s (87.3 CPU-minutes) | 3094.2 s (51.6 minutes) | 5789.2 s (96.5 CPU-minutes) |

The apt step of `.ci/run` (make, patch and time, already installed) is not timed; the totals are the stages' sums, and the whole `.ci/run` took 991 s and 3101 s of wall time. The same CPU seconds of work took longer under `taskset -c 0,1`: 52.9 CPU-minutes of characterisation jobs against 44.1 on 8 cores.

Against the pass of 70b5e03 (70.6 CPU-minutes on 8 cores, 37.3 minutes on two), the pass grew by the hold search's trial from the stored value (the hold jobs went from 11.6 to 17.5 CPU-minutes on 8 cores) and by the new benches. On two cores the pass now takes 51.6 of its 60 minutes.

Each new bench, timed alone with `signoff sim` (which also extracts the cells) on the 8 cores of the same machine in the clone of 3759ffe:

| bench | corners | wall | CPU |
|---|---|---|---|
| hold_level, four cells | tt | 41.5 s | 106.8 s |
| hold_level, four cells | ss | 40.4 s | 110.7 s |
| q_glitch, three dynamic cells | tt | 28.2 s | 49.9 s |
| q_glitch, three dynamic cells | ss | 27.0 s | 50.6 s |
| q_glitch_corners, three dynamic cells | 20 own corners | 135.5 s | 893.4 s |

Together they take 20.2 CPU-minutes of the `signoff run` stage. `signoff run --only spec` in the same clone, which runs every bench of the spec rows and nothing else, took 227.7 s and 1610.5 CPU-s (26.8 CPU-minutes) on 8 cores, against 968 CPU-s at commit 692db9c. Before the glitch benches ran on one clock train a cell and corner, their 20 corners alone took about 90 CPU-minutes for the three cells (design review B33). The three benches of doc/benches.rst timed at commit 538e4ba took clock_charge 65 s, retention 15 s and min_clock 265 s of CPU at tt and ss together.

`make kit-reference`, which characterises sg13g2_dfrbpq_1 and sg13g2_dfrbp_1 for reports/kit_reference.csv, is not part of CI. Its one run on four workers took 38.6 CPU-minutes and 10.3 minutes of wall time; a rerun with `--reuse --library` after a change of lc_dfxtp_ms_1 takes about 80 s. A full run with the hold search of efd7e62 (the trial from the stored value, at a 2 ps step throughout), on four workers with other work on the machine, took 48.7 CPU-minutes and 12.7 minutes, and gave a table equal to the committed one in every row. The search of 3759ffe, which gave lc_dfxtp_ms_1 and every other library cell the same tables as that of efd7e62, was not run on the kit cells.

### Characterisation by cell and corner

Each row sums the jobs of one cell at one corner (delay, setup, hold, pulse and power) from build/char/jobs.csv of the two passes on commit 3759ffe; the slew-limit jobs of each dynamic cell run at six corners (tt, ss, and sf and fs at the supply and temperature of each) and have a row of their own. Wall time is the jobs' own, added up; the pool runs them side by side.

| cell | corner | ngspice runs | 8 cores: CPU-minutes | 8 cores: wall | 2 cores: CPU-minutes | 2 cores: wall |
|---|---|---|---|---|---|---|
| lc_dfxtp_tspc_1 | slew limits | 6 | 0.08 | 5 s | 0.10 | 6 s |
| lc_dfxtp_tspc_1 | tt | 384 | 2.92 | 176 s | 3.84 | 230 s |
| lc_dfxtp_tspc_1 | ss | 381 | 3.17 | 191 s | 3.88 | 233 s |
| lc_dfxtp_etspc_1 | slew limits | 6 | 0.11 | 6 s | 0.13 | 8 s |
| lc_dfxtp_etspc_1 | tt | 388 | 3.83 | 230 s | 5.66 | 340 s |
| lc_dfxtp_etspc_1 | ss | 399 | 4.35 | 261 s | 6.05 | 364 s |
| lc_mdfxtp_tspc_2b | slew limits | 6 | 0.14 | 9 s | 0.20 | 12 s |
| lc_mdfxtp_tspc_2b | tt | 396 | 7.67 | 463 s | 7.41 | 445 s |
| lc_mdfxtp_tspc_2b | ss | 389 | 7.58 | 459 s | 7.48 | 449 s |
| lc_dfxtp_ms_1 | tt | 391 | 7.03 | 423 s | 9.03 | 542 s |
| lc_dfxtp_ms_1 | ss | 391 | 7.18 | 431 s | 9.14 | 550 s |
| all | | 3137 | 44.1 | | 52.9 | |

By group, on 8 cores: delay 8.0 CPU-minutes, setup 9.3, hold 17.5, pulse 4.8, power 4.1 and slew limits 0.3. Every slew-limit search ends after one run, because every dynamic cell works at the kit's last slew index point.

### Against the plan

The whole pass uses 87.3 CPU-minutes on 8 cores and 96.5 on two against the plan's 100, and 51.6 minutes of wall time on two cores against the 60-minute CI limit. The plan gives extraction and characterisation of all ten cells 40 CPU-minutes and the project's own benches 25; the four central cells already take 44 to 53 for characterisation, and the benches of the spec stage about 27, so the second group of cells needs a cheaper characterisation and cheaper benches before it is started, and signoff/pending says so.

The faults check took 58 s on 8 cores with the four faults; each fault's build draws one cell again in a few seconds or none, ms_feedback_cut simulates the retention row alone and tspc_hold_early the hold_level row alone.
