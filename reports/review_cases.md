# Second review cases

The second review of the plan raised four cases against ns_keep_1, ns_tbuf_2 and ns_mux2_gdifb_1 before any of them is drawn. Each case was checked with one short ngspice run on trial schematics written from the topology in the specification's Cells section. The sizes below are trial sizes chosen for these runs and carry no sizing decision. There are no parasitics, and every load is an ideal capacitor.

| trial cell | devices | W (um) | L (um) |
|---|---|---|---|
| ns_keep_1 | forward inverter N, P | 0.30, 0.45 | 0.13 |
| ns_keep_1 | feedback inverter N, P (as sg13g2_sighold) | 0.30, 0.30 | 0.70 |
| keeper_too_strong | feedback inverter N, P | 0.30, 0.30 | 0.13 |
| ns_tbuf_2 | input and enable inverters N, P | 0.64, 1.00 | 0.13 |
| ns_tbuf_2 | stack N, P, two fingers (as sg13g2_ebufn_2) | 1.48, 2.24 | 0.13 |
| ns_mux2_gdifb_1 | data complement inverters N, P | 0.55, 0.84 | 0.13 |
| ns_mux2_gdifb_1 | GDI pass devices N, P | 0.74, 1.12 | 0.13 |
| ns_mux2_gdifb_1 | cross-coupled feedback pairs N, P | 0.30, 0.30 | 0.13 |

Cases 1 to 3 were run at slow_1p08V_125C (mos_ss, 1.08 V, 125 C) and case 4 at typ_1p20V_25C (mos_tt, 1.2 V, 25 C). Input edges are straight ramps with a 20% to 80% slew of 96.6 ps, the kit's second index point. Every figure below comes from `tclsh benches/review/run.tcl`, run from the repository root on 2026-12-20 with ngspice-45 on one core.

## Keeper strength at vdd/2

The line Z is held at vdd/2 by a source, and the current that the keeper pushes into it is compared with the opposing ns_tbuf_2 stack current at the same point. The ns_tbuf_2 pull-up stack gives 111.4 uA and the pull-down stack 151.6 uA. With the loop closed, the forward inverter switches above vdd/2 and its output sits at 0.679 V, so both feedback devices are partly on and only their difference is seen.

| keeper | loop closed (uA) | ratio | gate at VDD, pull-down (uA) | ratio | gate at VSS, pull-up (uA) | ratio |
|---|---|---|---|---|---|---|
| ns_keep_1 trial | 6.94 down | 0.062 | 23.2 | 0.209 | 7.42 | 0.049 |
| keeper_too_strong | 7.72 down | 0.069 | 52.6 | 0.473 | 30.3 | 0.200 |

The case holds. With the loop closed the fault reads 0.069, under the bound of 0.1, so keeper_too_strong cannot fail the row. Forcing the feedback gate to each rail separates the fault (0.473) but also fails the trial keeper in the pull-down direction (0.209), because sg13g2_sighold's feedback NMOS is about three times as strong as its PMOS. Under the forced definition, the feedback NMOS must carry less than 11.1 uA at this point (0.1 of the pull-up drive).

## X delay against the load on X_N

S is 0, A1 is 0 and A0 falls, with 10 fF on X. X is pulled down through the GDI PMOS, which passes a weak 0, and it completes its fall only after X_N has risen and turned on the feedback NMOS.

| load on X_N (fF) | A0 fall to X_N rise (ps) | A0 fall to X fall (ps) |
|---|---|---|
| 1 | 130.8 | 215.8 |
| 50 | 703.2 | 799.7 |

The case holds. The A0 to X delay grows by 271% when X_N goes from 1 fF to 50 fF, and X crosses 50% 85 ps and 97 ps after X_N. No table of X sees this load.

## Select delay with driven data pins

A0 is held at 1 and A1 at 0, first by ideal sources and then each by its own sg13g2_buf_1, and S falls. X rises through the buffer's PMOS in series with the GDI pass PMOS. The load on X_N is 1 fF.

| load on X (fF) | S fall to X rise, ideal data (ps) | S fall to X rise, sg13g2_buf_1 data (ps) | error (%) |
|---|---|---|---|
| 10 | 116.0 | 188.3 | 62.3 |
| 50 | 294.0 | 574.5 | 95.4 |

The case holds. The buffer output on A0 sags to 0.890 V during the 50 fF edge. A select arc from ideal data sources understates the delay by far more than the 10% that the driven rows allow, and those rows switch only the data pins.

## Energy through the data pins

A0 is held at 1 and A1 at 0 by ideal sources, S falls, and X rises into 20 fF (CV^2 is 28.8 fJ at 1.2 V). Energy is integrated from 0.9 ns to 6 ns around the edge at 1 ns. The VSS source sits at 0 V and delivers none.

| source | energy (fJ) |
|---|---|
| VDD | 5.69 |
| A0 | 37.48 |
| A1 | 0.00 |
| S | -3.36 |
| VDD and VSS less CV^2 | -23.11 |
| every source less CV^2 | 11.01 |

The case holds. The charge for X comes from the A0 driver, so the supply-only figure is negative.
