# CI budget

One CI pass builds every cell from source, runs `signoff run signoff/lean_clock.toml` whole and then the tests. The figures below come from two real passes of `.ci/run` on commit 26dcbe0, each in a fresh clone with an empty HOME, on the 8-core session machine. The first pass used all 8 cores; the second ran under `taskset -c 0,1`. The Makefile prints a `budget:` line for each stage with GNU time, and the table copies those lines. CPU time is user plus system time of the stage and every process it waited for.

| stage | 8 cores: wall | 8 cores: CPU | 2 cores: wall | 2 cores: CPU |
|---|---|---|---|---|
| install (venv and PyPI packages) | 14.7 s | 14.4 s | 17.4 s | 17.0 s |
| library (template, 5 devices, 1 layout, 1 LEF) | 1.4 s | 3.6 s | 2.0 s | 3.3 s |
| `signoff run`, whole | 84.0 s | 577.7 s | 324.2 s | 634.9 s |
| project tests (98) | 43.4 s | 74.4 s | 72.2 s | 94.2 s |
| total | 143.4 s | 670.1 s (11.2 CPU-minutes) | 415.8 s | 749.4 s (12.5 CPU-minutes) |

The apt step of `.ci/run` (make, patch and time, already installed) is not timed.

Most of the sign-off time is the corner glitch bench, which runs 20 ngspice transients of about 25 s each, one ngspice process a core. Within `signoff run` on two cores, drc took 50 s, abutment 58 s and the spec group 323 s. The project tests spend most of their time on the same bench run on stub cells (20 corners twice).

Against the plan's budget of 100 CPU-minutes for a pass, this pass uses 12.5, with one cell, no characterisation, no block and no faults. The 2-core wall time, 7 minutes, leaves the 60-minute CI limit far off.
