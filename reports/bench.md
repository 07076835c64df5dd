<!-- written by benches/bench.tcl (make bench) -->

# Bench of CI's steps

Run on 2026-12-20 21:44 UTC at commit a6ac6b9, from a clean build under `taskset -c 0,1` with NS_JOBS=2.

| step | minutes | budget (minutes) |
|---|---|---|
| install check and `make cells` | 0.0 | 3 |
| signoff extract of every cell | 0.1 | 1 |
| characterisation at both corners, merge and Verilog | 9.3 | 15 |
| ns_demo (OpenROAD-flow-scripts) | not built yet | 6 |
| signoff run, faults included | 1.6 | 25 |
| project tests | 0.5 | 3 |
| total | 11.5 | 53, within CI's 60 |

## Characterisation by cell

| cell | slow_1p08V_125C (s) | typ_1p20V_25C (s) | area (um2) | max_capacitance (pF) |
|---|---|---|---|---|
| ns_mux2i_gdi_1 | 90.9 | 85.0 | 9.072 | 0.029728 |
| ns_mux2_tg_1 | 119.4 | 198.6 | 18.144 | 0.3 |
| ns_tinv_1 | 34.0 | 29.8 | 9.072 | 0.17446 |

## Outcome

Tests: 355 passed, 0 failed

signoff: SIGNOFF OPEN nest_slice (not signed off): 11 passed; open: routed, arcs, spec, goals
