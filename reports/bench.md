<!-- written by benches/bench.tcl (make bench) -->

# Bench of CI's steps

Run on 2026-12-21 05:30 UTC at commit 61a06bd, from a clean build under `taskset -c 0,1` with NS_JOBS=2, and the characterisation as `make -j2 lib verilog` with NS_JOBS=1.

| step | minutes | budget (minutes) |
|---|---|---|
| install check and `make cells` | 0.1 | 3 |
| signoff extract of every cell | 0.2 | 1 |
| characterisation at both corners, merge and Verilog | 9.0 | 15 |
| ns_demo (OpenROAD-flow-scripts) | 10.5 | 6 |
| signoff run, faults included | 4.1 | 25 |
| project tests | 0.7 | 3 |
| total | 24.6 | 53, within CI's 60 |

## Characterisation by cell

Each run's own seconds on one core; two runs go at once, so they add up to about twice the step's time.

| cell | slow_1p08V_125C (s) | typ_1p20V_25C (s) | area (um2) | max_capacitance (pF) |
|---|---|---|---|---|
| ns_mux2i_gdi_1 | 99.8 | 91.8 | 9.072 | 0.029728 |
| ns_mux2_tg_1 | 87.6 | 82.0 | 18.144 | 0.3 |
| ns_tinv_1 | 38.8 | 40.7 | 9.072 | 0.17446 |
| ns_tinv_2 | 89.6 | 77.5 | 14.515 | 0.35071 |
| ns_tinv_4 | 134.0 | 140.4 | 21.773 | 0.70152 |
| ns_tbuf_2 | 92.4 | 93.3 | 16.330 | 0.3506 |

## Outcome

Tests: 581 passed, 0 failed

signoff: SIGNOFF OPEN nest_slice (not signed off): 12 passed; open: arcs, spec, goals
