<!-- written by benches/bench.tcl (make bench) -->

# Bench of CI's steps

Run on 2026-12-21 03:39 UTC at commit 260aff2, from a clean build under `taskset -c 0,1` with NS_JOBS=2, and the characterisation as `make -j2 lib verilog` with NS_JOBS=1.

| step | minutes | budget (minutes) |
|---|---|---|
| install check and `make cells` | 0.1 | 3 |
| signoff extract of every cell | 0.1 | 1 |
| characterisation at both corners, merge and Verilog | 3.5 | 15 |
| ns_demo (OpenROAD-flow-scripts) | 3.6 | 6 |
| signoff run, faults included | 2.6 | 25 |
| project tests | 0.6 | 3 |
| total | 10.5 | 53, within CI's 60 |

## Characterisation by cell

Each run's own seconds on one core; two runs go at once, so they add up to about twice the step's time.

| cell | slow_1p08V_125C (s) | typ_1p20V_25C (s) | area (um2) | max_capacitance (pF) |
|---|---|---|---|---|
| ns_mux2i_gdi_1 | 99.3 | 83.9 | 9.072 | 0.029728 |
| ns_mux2_tg_1 | 71.0 | 74.3 | 18.144 | 0.3 |
| ns_tinv_1 | 40.5 | 33.2 | 9.072 | 0.17446 |

## Outcome

Tests: 516 passed, 0 failed

signoff: SIGNOFF OPEN nest_slice (not signed off): 12 passed; open: arcs, spec, goals
