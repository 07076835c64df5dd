<!-- written by benches/bench.tcl (make bench) -->

# Bench of CI's steps

Run on 2026-12-21 00:56 UTC at commit 814a82a, from a clean build under `taskset -c 0,1` with NS_JOBS=2, and the characterisation as `make -j2 lib verilog` with NS_JOBS=1.

| step | minutes | budget (minutes) |
|---|---|---|
| install check and `make cells` | 0.1 | 3 |
| signoff extract of every cell | 0.1 | 1 |
| characterisation at both corners, merge and Verilog | 4.5 | 15 |
| ns_demo (OpenROAD-flow-scripts) | 5.6 | 6 |
| signoff run, faults included | 2.6 | 25 |
| project tests | 0.6 | 3 |
| total | 13.5 | 53, within CI's 60 |

## Characterisation by cell

Each run's own seconds on one core; two runs go at once, so they add up to about twice the step's time.

| cell | slow_1p08V_125C (s) | typ_1p20V_25C (s) | area (um2) | max_capacitance (pF) |
|---|---|---|---|---|
| ns_mux2i_gdi_1 | 112.0 | 106.8 | 9.072 | 0.029728 |
| ns_mux2_tg_1 | 112.5 | 100.7 | 18.144 | 0.3 |
| ns_tinv_1 | 43.8 | 37.3 | 9.072 | 0.17439 |

## Outcome

Tests: 477 passed, 0 failed

signoff: SIGNOFF OPEN nest_slice (not signed off): 11 passed; open: arcs, spec, goals; not applicable: lock
