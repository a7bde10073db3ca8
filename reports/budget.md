# CI budget

One CI pass builds every cell from source, characterises it, runs `signoff run signoff/lean_clock.toml` whole and then the tests. The figures below come from two real passes of `.ci/run` on commit c1f068e, each in a fresh clone with an empty HOME, on the 8-core session machine. The first pass used all 8 cores; the second ran under `taskset -c 0,1`. Both ended with exit 0, SIGNOFF OPEN and 616 tests passed. The Makefile prints a `budget:` line for each stage with GNU time, and the table copies those lines. CPU time is user plus system time of the stage and every process it waited for.

| stage | 8 cores: wall | 8 cores: CPU | 2 cores: wall | 2 cores: CPU |
|---|---|---|---|---|
| install (venv and PyPI packages) | 37.8 s | 36.9 s | 51.0 s | 47.3 s |
| layouts (template, 7 devices, 4 layouts, 4 LEFs, access table, E-TSPC rule check) | 22.1 s | 25.6 s | 30.9 s | 31.5 s |
| extraction (`signoff extract`, 4 cells) | 2.4 s | 5.2 s | 3.9 s | 4.5 s |
| characterisation (58 jobs) | 351.4 s | 2576.5 s | 1481.5 s | 2921.8 s |
| Liberty and Verilog | 2.2 s | 3.9 s | 2.6 s | 2.5 s |
| `signoff run`, whole, with the access_blocked, tspc_d_clk_swap and ms_feedback_cut faults | 213.3 s | 1394.0 s | 749.8 s | 1466.0 s |
| project tests (616) | 222.0 s | 317.3 s | 260.6 s | 318.6 s |
| total | 851.2 s (14.2 minutes) | 4359.4 s (72.7 CPU-minutes) | 2580.3 s (43.0 minutes) | 4792.2 s (79.9 CPU-minutes) |

The apt step of `.ci/run` (make, patch and time, already installed) is not timed; the totals are the stages' sums, and `time .ci/run` gave 14.3 and 43.1 minutes of wall time.

The three benches of doc/benches.rst, timed alone with `signoff sim` (which also extracts the cells) on four cores of the same machine, take these CPU times at tt and ss together: clock_charge 65 s, retention 15 s and min_clock 265 s, about 5.8 CPU-minutes of the `signoff run` stage. Their spec rows run side by side with the others, so on two cores the stage grew from 500 s (commit 41c1b54) to 750 s.

## Characterisation by cell and corner

Each row sums the jobs of one cell at one corner (delay, setup, hold, pulse and power) from build/char/jobs.csv of the two passes on commit 41c1b54, before the leakage holds moved to the gear method (review B14); the slew-limit jobs of each dynamic cell run at six corners and have a row of their own. Wall time is the jobs' own, added up; the pool runs them side by side.

| cell | corner | ngspice runs | 8 cores: CPU-minutes | 8 cores: wall | 2 cores: CPU-minutes | 2 cores: wall |
|---|---|---|---|---|---|---|
| lc_dfxtp_tspc_1 | slew limits | 6 | 0.10 | 6 s | 0.10 | 6 s |
| lc_dfxtp_tspc_1 | tt | 329 | 3.30 | 202 s | 3.51 | 211 s |
| lc_dfxtp_tspc_1 | ss | 325 | 3.38 | 207 s | 3.71 | 223 s |
| lc_dfxtp_etspc_1 | slew limits | 6 | 0.13 | 8 s | 0.13 | 8 s |
| lc_dfxtp_etspc_1 | tt | 337 | 4.71 | 292 s | 4.78 | 287 s |
| lc_dfxtp_etspc_1 | ss | 333 | 5.11 | 317 s | 5.07 | 305 s |
| lc_mdfxtp_tspc_2b | slew limits | 6 | 0.19 | 12 s | 0.16 | 10 s |
| lc_mdfxtp_tspc_2b | tt | 339 | 7.36 | 454 s | 7.17 | 430 s |
| lc_mdfxtp_tspc_2b | ss | 339 | 7.88 | 484 s | 7.68 | 462 s |
| lc_dfxtp_ms_1 | tt | 327 | 6.78 | 416 s | 6.43 | 386 s |
| lc_dfxtp_ms_1 | ss | 333 | 7.42 | 459 s | 7.11 | 427 s |
| all | | 2680 | 46.4 | | 45.9 | |

By group, on 8 cores: delay 12.0 CPU-minutes, setup 11.9, hold 12.7, pulse 4.8, power 4.5 and slew limits 0.4. Every slew-limit search ends after one run, because every dynamic cell works at the kit's last slew index point.

## Against the plan

The whole pass uses 72.7 CPU-minutes on 8 cores and 79.9 on two against the plan's 100, and 43.1 minutes of wall time on two cores against the 60-minute CI limit. The plan gives extraction and characterisation of all ten cells 45 CPU-minutes; the four central cells already take 43 to 49, depending on the run. The second group of cells therefore needs a cheaper characterisation before it is started, and signoff/pending says so.

The faults check took 26 s on 8 cores and 39 s on two with the three faults; each fault's build draws one cell again in a few seconds, and the ms_feedback_cut fault simulates the retention row alone.
