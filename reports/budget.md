# CI budget

One CI pass builds every cell from source, characterises it, runs `signoff run signoff/lean_clock.toml` whole and then the tests. The figures below come from two real passes of `.ci/run` on commit 70b5e03, each in a fresh clone with an empty HOME, on the 8-core session machine with nothing else running. The first pass used all 8 cores; the second ran under `taskset -c 0,1`. Both ended with exit 0, SIGNOFF OPEN and 716 tests passed. The Makefile prints a `budget:` line for each stage with GNU time, and the table copies those lines. CPU time is user plus system time of the stage and every process it waited for.

| stage | 8 cores: wall | 8 cores: CPU | 2 cores: wall | 2 cores: CPU |
|---|---|---|---|---|
| install (venv and PyPI packages) | 45.1 s | 44.0 s | 44.8 s | 43.7 s |
| layouts (template, devices, 4 layouts, 4 LEFs, access table, E-TSPC rule check) | 19.8 s | 26.3 s | 19.5 s | 23.1 s |
| extraction (`signoff extract`, 4 cells) | 2.3 s | 5.2 s | 2.8 s | 3.8 s |
| characterisation (58 jobs) | 346.8 s | 2555.0 s | 1243.7 s | 2481.5 s |
| Liberty and Verilog | 1.9 s | 3.6 s | 2.2 s | 2.3 s |
| `signoff run`, whole, with the access_blocked, tspc_d_clk_swap and ms_feedback_cut faults | 196.6 s | 1287.8 s | 655.0 s | 1270.5 s |
| project tests (716) | 227.5 s | 316.3 s | 268.8 s | 319.2 s |
| total | 839.9 s (14.0 minutes) | 4238.1 s (70.6 CPU-minutes) | 2236.8 s (37.3 minutes) | 4144.2 s (69.1 CPU-minutes) |

The apt step of `.ci/run` (make, patch and time, already installed) is not timed; the totals are the stages' sums, and the whole `.ci/run` took 845 s and 2242 s of wall time.

The three benches of doc/benches.rst, timed alone with `signoff sim` (which also extracts the cells) on four cores of the same machine at commit 538e4ba, take these CPU times at tt and ss together: clock_charge 65 s, retention 15 s and min_clock 265 s, about 5.8 CPU-minutes of the `signoff run` stage.

`make kit-reference`, which characterises sg13g2_dfrbpq_1 and sg13g2_dfrbp_1 for reports/kit_reference.csv, is not part of CI. Its one run on four workers took 38.6 CPU-minutes and 10.3 minutes of wall time; a rerun with `--reuse --library` after a change of lc_dfxtp_ms_1 takes about 80 s.

## Characterisation by cell and corner

Each row sums the jobs of one cell at one corner (delay, setup, hold, pulse and power) from build/char/jobs.csv of the two passes on commit 70b5e03; the slew-limit jobs of each dynamic cell run at four corners and have a row of their own. Wall time is the jobs' own, added up; the pool runs them side by side.

| cell | corner | ngspice runs | 8 cores: CPU-minutes | 8 cores: wall | 2 cores: CPU-minutes | 2 cores: wall |
|---|---|---|---|---|---|---|
| lc_dfxtp_tspc_1 | slew limits | 4 | 0.06 | 4 s | 0.05 | 3 s |
| lc_dfxtp_tspc_1 | tt | 330 | 2.88 | 174 s | 2.66 | 160 s |
| lc_dfxtp_tspc_1 | ss | 326 | 3.11 | 188 s | 2.78 | 167 s |
| lc_dfxtp_etspc_1 | slew limits | 4 | 0.08 | 5 s | 0.07 | 4 s |
| lc_dfxtp_etspc_1 | tt | 338 | 4.28 | 259 s | 4.20 | 252 s |
| lc_dfxtp_etspc_1 | ss | 334 | 4.61 | 278 s | 4.32 | 260 s |
| lc_mdfxtp_tspc_2b | slew limits | 4 | 0.12 | 8 s | 0.09 | 5 s |
| lc_mdfxtp_tspc_2b | tt | 340 | 6.52 | 393 s | 6.79 | 408 s |
| lc_mdfxtp_tspc_2b | ss | 340 | 6.84 | 412 s | 6.75 | 405 s |
| lc_dfxtp_ms_1 | tt | 329 | 6.31 | 382 s | 6.13 | 368 s |
| lc_dfxtp_ms_1 | ss | 335 | 7.01 | 423 s | 6.90 | 414 s |
| all | | 2684 | 41.8 | | 40.7 | |

By group, on 8 cores: delay 10.7 CPU-minutes, setup 10.8, hold 11.6, pulse 4.3, power 4.0 and slew limits 0.4. Every slew-limit search ends after one run, because every dynamic cell works at the kit's last slew index point.

## Against the plan

The whole pass uses 70.6 CPU-minutes on 8 cores and 69.1 on two against the plan's 100, and 37.3 minutes of wall time on two cores against the 60-minute CI limit. The plan gives extraction and characterisation of all ten cells 45 CPU-minutes; the four central cells already take 41 to 42, so the second group of cells needs a cheaper characterisation before it is started, and signoff/pending says so.

The faults check took 26 s on 8 cores and 38 s on two with the three faults; each fault's build draws one cell again in a few seconds, and the ms_feedback_cut fault simulates the retention row alone.
