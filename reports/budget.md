# CI budget

One CI pass builds every cell from source, runs `signoff run signoff/lean_clock.toml` whole and then the tests. The figures below come from two real passes of `.ci/run` on commit 2ab0330, each in a fresh clone with an empty HOME, on the 8-core session machine. The first pass used all 8 cores; the second ran under `taskset -c 0,1`. The Makefile prints a `budget:` line for each stage with GNU time, and the table copies those lines. CPU time is user plus system time of the stage and every process it waited for.

| stage | 8 cores: wall | 8 cores: CPU | 2 cores: wall | 2 cores: CPU |
|---|---|---|---|---|
| install (venv and PyPI packages) | 14.7 s | 14.2 s | 15.1 s | 14.6 s |
| library (template, 5 devices, 1 layout, 1 LEF, access table) | 1.1 s | 2.9 s | 1.8 s | 2.8 s |
| `signoff run`, whole, with the access_blocked fault | 77.5 s | 499.2 s | 235.1 s | 463.2 s |
| project tests (184) | 58.7 s | 102.0 s | 72.1 s | 98.1 s |
| total | 152.0 s | 618.3 s (10.3 CPU-minutes) | 324.0 s | 578.7 s (9.6 CPU-minutes) |

The apt step of `.ci/run` (make, patch and time, already installed) is not timed.

Most of the sign-off time is the corner glitch bench, which runs 20 ngspice transients, one ngspice process a core. Within `signoff run` on two cores, drc took 12 s, abutment 45 s, the spec group 232 s and the access_blocked fault 2 s. The project tests spend most of their time on the same bench run on stub cells (20 corners twice); the OpenROAD pin access tests (tests/test_pin_access.py, 26 tests) took 14 s when run alone on 8 cores.

Against the plan's budget of 100 CPU-minutes for a pass, this pass uses 10.3, with one cell, no characterisation, no block and one fault. The 2-core wall time, 5.4 minutes, leaves the 60-minute CI limit far off.
