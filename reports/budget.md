# CI budget

One CI pass builds every cell from source, runs `signoff run signoff/lean_clock.toml` whole and then the tests. The figures below come from two real passes of `.ci/run` on commit 74ab7d8, each in a fresh clone with an empty HOME, on the 8-core session machine. The first pass used all 8 cores; the second ran under `taskset -c 0,1`. The Makefile prints a `budget:` line for each stage with GNU time, and the table copies those lines. CPU time is user plus system time of the stage and every process it waited for.

| stage | 8 cores: wall | 8 cores: CPU | 2 cores: wall | 2 cores: CPU |
|---|---|---|---|---|
| install (venv and PyPI packages) | 19.6 s | 19.0 s | 22.5 s | 21.9 s |
| library (template, 7 devices, 4 layouts, 4 LEFs, access table, E-TSPC rule check) | 25.7 s | 29.5 s | 27.5 s | 29.8 s |
| `signoff run`, whole, with the access_blocked fault | 121.7 s | 800.6 s | 467.2 s | 907.9 s |
| project tests (362) | 134.9 s | 216.5 s | 168.2 s | 221.3 s |
| total | 301.9 s | 1065.7 s (17.8 CPU-minutes) | 685.4 s | 1180.9 s (19.7 CPU-minutes) |

The apt step of `.ci/run` (make, patch and time, already installed) is not timed.

Most of the sign-off time is the spec check, which runs the glitch benches of lc_dfxtp_tspc_1 (the corner bench alone is 20 ngspice transients, one ngspice process a core): it took 116 s of the 8-core pass and 461 s of the 2-core one. Within `signoff run` on two cores, drc took 34 s and abutment 52 s for the four cells. The glitch benches have not changed since the previous table (commit 38e0641), in which the whole `signoff run` took 312 CPU-seconds on 8 cores; why the spec check now takes about two and a half times the CPU was not found. Of the library stage, most of the time is the router on lc_dfxtp_ms_1 (about 14 s), which reaches its route only in the last stage, with poly as a second layer, after every greedy order and both negotiations on one layer have failed. The project tests extract every cell with `signoff extract` and simulate its capture (tests/test_capture.py) and run OpenROAD's pin access on four cells in three flips.

Against the plan's budget of 100 CPU-minutes for a pass, this pass uses 17.8, with four cells, no characterisation, no block and one fault. The 2-core wall time, 11.4 minutes, keeps within the 60-minute CI limit.
