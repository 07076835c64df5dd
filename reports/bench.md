<!-- written by benches/bench.tcl (make bench) -->

# Bench of CI's steps

Run on 2026-12-21 01:38 UTC at commit 030598c, from a clean build under `taskset -c 0,1` with NS_JOBS=2, and the characterisation as `make -j2 lib verilog` with NS_JOBS=1.

| step | minutes | budget (minutes) |
|---|---|---|
| install check and `make cells` | 0.0 | 3 |
| signoff extract of every cell | 0.1 | 1 |
| characterisation at both corners, merge and Verilog | 4.3 | 15 |
| ns_demo (OpenROAD-flow-scripts) | 3.7 | 6 |
| signoff run, faults included | 3.6 | 25 |
| project tests | 0.8 | 3 |
| total | 12.6 | 53, within CI's 60 |

## Characterisation by cell

Each run's own seconds on one core; two runs go at once, so they add up to about twice the step's time.

| cell | slow_1p08V_125C (s) | typ_1p20V_25C (s) | area (um2) | max_capacitance (pF) |
|---|---|---|---|---|
| ns_mux2i_gdi_1 | 96.3 | 91.2 | 9.072 | 0.029729 |
| ns_mux2_tg_1 | 107.6 | 113.2 | 18.144 | 0.3 |
| ns_tinv_1 | 52.3 | 51.4 | 9.072 | 0.1744 |

## Outcome

Tests: 477 passed, 0 failed

signoff: SIGNOFF OPEN nest_slice (not signed off): 11 passed; open: arcs, spec, goals; not applicable: lock
