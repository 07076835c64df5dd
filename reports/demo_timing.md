# ns_demo timing at typ_1p20V_25C

Written by demo/flow/timing.tcl in `make demo` at commit 260aff2 with uncommitted changes, from build/demo/6_final.odb with the flow's own constraints and parasitics (6_final.sdc, 6_final.spef), the platform's typical Liberty and build/lib/ns_typ_1p20V_25C.lib. The figures are for information and are not a sign-off of the block.

| figure | value |
|---|---|
| die | 240.00 um by 240.00 um |
| core | 17.76 um to 222.24 um, 18.90 um to 219.24 um |
| clock period | 2.000 ns |
| worst setup slack | 0.928 ns |
| worst hold slack | 0.287 ns |
| total negative setup slack | 0.000 ns |

| cell | instances | area (um2) |
|---|---|---|
| ns_mux2_tg_1 | 124 | 2249.86 |
| ns_mux2i_gdi_1 | 84 | 762.05 |
| ns_tap_1 | 68 | 370.14 |
| ns_tinv_1 | 88 | 798.34 |
| all project cells | 364 | 4180.38 |
| sg13g2_buf_1 | 91 | 660.44 |
| sg13g2_buf_2 | 1 | 9.07 |
| sg13g2_buf_8 | 9 | 212.28 |
| sg13g2_dfrbpq_1 | 29 | 1420.68 |
| sg13g2_inv_1 | 5 | 27.22 |
| sg13g2_inv_4 | 1 | 10.89 |
| sg13g2_mux2_1 | 23 | 417.31 |
| sg13g2_nand2_1 | 1 | 7.26 |
| sg13g2_nand3_1 | 2 | 18.14 |
| sg13g2_nor3_2 | 2 | 32.66 |
| sg13g2_o21ai_1 | 1 | 9.07 |
| sg13g2_xnor2_1 | 2 | 29.03 |
| all kit cells | 167 | 2854.05 |
| sg13g2_fill_1 (filler) | 165 | 299.38 |
| sg13g2_fill_2 (filler) | 9268 | 33631.72 |

Limit violations (report_check_types -max_capacitance -max_slew -max_fanout -violators): none

## Copies under the TopMetal1 stripes

Each row cell of signoff/nest_slice.toml is fixed by demo/flow/stress_place.tcl at every site step from one cell width left of a stripe to its right edge, in the four orientations, under stripes of both nets. The offset is the cell's left edge less the stripe's.

| cell | copies | under VDD | under VSS | orientations | offsets (um) |
|---|---|---|---|---|---|
| ns_mux2_tg_1 | 120 | 60 | 60 | MX, MY, R0, R180 | -4.70 to 2.14 |
| ns_mux2i_gdi_1 | 80 | 40 | 40 | MX, MY, R0, R180 | -2.30 to 2.14 |
| ns_tap_1 | 64 | 32 | 32 | MX, MY, R0, R180 | -1.22 to 2.14 |
| ns_tinv_1 | 80 | 40 | 40 | MX, MY, R0, R180 | -2.18 to 2.14 |

## Worst path through an ns_mux2i_gdi_1

```
Startpoint: sel_gdi$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: q[0]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                     0.000    0.000   clock clk (rise edge)
                     0.000    0.000   clock source latency
   0.019    0.000    0.000    0.000 ^ clk (in)
            0.003    0.001    0.001 ^ clkbuf_0_clk/A (sg13g2_buf_8)
   0.090    0.057    0.077    0.078 ^ clkbuf_0_clk/X (sg13g2_buf_8)
            0.059    0.008    0.086 ^ clkbuf_3_6__f_clk/A (sg13g2_buf_8)
   0.019    0.025    0.082    0.168 ^ clkbuf_3_6__f_clk/X (sg13g2_buf_8)
            0.025    0.000    0.169 ^ sel_gdi$_DFFE_PN0P_/CLK (sg13g2_dfrbpq_1)
   0.019    0.065    0.199    0.368 v sel_gdi$_DFFE_PN0P_/Q (sg13g2_dfrbpq_1)
            0.065    0.001    0.369 v slice[0].u_mux_gdi/S (ns_mux2i_gdi_1)
   0.007    0.548    0.516    0.885 ^ slice[0].u_mux_gdi/Y (ns_mux2i_gdi_1)
            0.548    0.000    0.885 ^ slice[0].u_drive_gdi/u_tinv/A (ns_tinv_1)
   0.012    0.154    0.195    1.080 v slice[0].u_drive_gdi/u_tinv/Z (ns_tinv_1)
            0.154    0.000    1.080 v q[0]$_DFF_PN0_/D (sg13g2_dfrbpq_1)
                              1.080   data arrival time

                     2.000    2.000   clock clk (rise edge)
                     0.000    2.000   clock source latency
   0.019    0.000    0.000    2.000 ^ clk (in)
            0.003    0.001    2.001 ^ clkbuf_0_clk/A (sg13g2_buf_8)
   0.090    0.057    0.077    2.078 ^ clkbuf_0_clk/X (sg13g2_buf_8)
            0.059    0.008    2.086 ^ clkbuf_3_4__f_clk/A (sg13g2_buf_8)
   0.017    0.024    0.081    2.167 ^ clkbuf_3_4__f_clk/X (sg13g2_buf_8)
            0.024    0.000    2.168 ^ q[0]$_DFF_PN0_/CLK (sg13g2_dfrbpq_1)
                     0.000    2.168   clock reconvergence pessimism
                    -0.160    2.008   library setup time
                              2.008   data required time
---------------------------------------------------------------------------
                              2.008   data required time
                             -1.080   data arrival time
---------------------------------------------------------------------------
                              0.928   slack (MET)
```
