# CI budget

One CI pass builds every cell from source, runs `signoff run signoff/lean_clock.toml` whole and then the tests. The figures below come from two real passes of `.ci/run` on commit 38e0641, each in a fresh clone with an empty HOME, on the 8-core session machine. The first pass used all 8 cores; the second ran under `taskset -c 0,1`. The Makefile prints a `budget:` line for each stage with GNU time, and the table copies those lines. CPU time is user plus system time of the stage and every process it waited for.

| stage | 8 cores: wall | 8 cores: CPU | 2 cores: wall | 2 cores: CPU |
|---|---|---|---|---|
| install (venv and PyPI packages) | 9.4 s | 9.1 s | 9.7 s | 9.4 s |
| library (template, 6 devices, 3 layouts, 3 LEFs, access table, E-TSPC rule check) | 6.3 s | 8.2 s | 5.8 s | 6.6 s |
| `signoff run`, whole, with the access_blocked fault | 47.8 s | 312.0 s | 142.7 s | 274.1 s |
| project tests (334) | 50.3 s | 84.5 s | 57.8 s | 76.9 s |
| total | 113.8 s | 413.8 s (6.9 CPU-minutes) | 216.0 s | 367.0 s (6.1 CPU-minutes) |

The apt step of `.ci/run` (make, patch and time, already installed) is not timed; with it the 2-core pass took 218.6 s from start to end.

Most of the sign-off time is the corner glitch bench of lc_dfxtp_tspc_1, which runs 20 ngspice transients, one ngspice process a core; within `signoff run` on two cores, drc took 12 s and abutment 18 s for the three cells. Of the library stage, most of the time is the router on lc_mdfxtp_tspc_2b, which reaches its route only by negotiation after every greedy order has failed. The project tests now extract every cell with `signoff extract` and simulate its capture (tests/test_capture.py) and run OpenROAD's pin access on three cells in three flips.

Against the plan's budget of 100 CPU-minutes for a pass, this pass uses 6.9, with three cells, no characterisation, no block and one fault. The 2-core wall time, 3.6 minutes, leaves the 60-minute CI limit far off.
