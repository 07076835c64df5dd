# ns_demo timing at typ_1p20V_25C

Written by demo/flow/timing.tcl in `make demo` at commit 61a06bd, from build/demo/6_final.odb with the flow's own constraints and parasitics (6_final.sdc, 6_final.spef), the platform's typical Liberty and build/lib/ns_typ_1p20V_25C.lib. The figures are for information and are not a sign-off of the block.

| figure | value |
|---|---|
| die | 320.00 um by 400.00 um |
| core | 17.76 um to 302.40 um, 18.90 um to 381.78 um |
| clock period | 2.000 ns |
| worst setup slack | 0.831 ns |
| worst hold slack | 0.310 ns |
| total negative setup slack | 0.000 ns |

| cell | instances | area (um2) |
|---|---|---|
| ns_mux2_tg_1 | 124 | 2249.86 |
| ns_mux2i_gdi_1 | 84 | 762.05 |
| ns_tap_1 | 68 | 370.14 |
| ns_tbuf_2 | 116 | 1894.23 |
| ns_tinv_1 | 84 | 762.05 |
| ns_tinv_2 | 108 | 1567.64 |
| ns_tinv_4 | 140 | 3048.19 |
| all project cells | 724 | 10654.16 |
| sg13g2_antennanp | 6 | 32.66 |
| sg13g2_buf_1 | 155 | 1124.93 |
| sg13g2_buf_16 | 9 | 408.24 |
| sg13g2_dfrbpq_1 | 34 | 1665.62 |
| sg13g2_inv_1 | 9 | 48.99 |
| sg13g2_inv_4 | 1 | 10.89 |
| sg13g2_mux2_1 | 23 | 417.31 |
| sg13g2_nand2_1 | 2 | 14.52 |
| sg13g2_nand3_1 | 2 | 18.14 |
| sg13g2_nor3_2 | 2 | 32.66 |
| sg13g2_o21ai_1 | 2 | 18.14 |
| sg13g2_xnor2_1 | 4 | 58.06 |
| sg13g2_xor2_1 | 1 | 14.52 |
| all kit cells | 250 | 3864.67 |
| sg13g2_fill_1 (filler) | 266 | 482.63 |
| sg13g2_fill_2 (filler) | 24330 | 88288.70 |

Limit violations (report_check_types -max_capacitance -max_slew -max_fanout -violators): none

## Copies under the TopMetal1 stripes

Each row cell of signoff/nest_slice.toml is fixed by demo/flow/stress_place.tcl at every site step from one cell width left of a stripe to its right edge, in the four orientations, under stripes of both nets. The offset is the cell's left edge less the stripe's.

| cell | copies | under VDD | under VSS | orientations | offsets (um) |
|---|---|---|---|---|---|
| ns_mux2_tg_1 | 120 | 60 | 60 | MX, MY, R0, R180 | -4.70 to 2.14 |
| ns_mux2i_gdi_1 | 80 | 40 | 40 | MX, MY, R0, R180 | -2.30 to 2.14 |
| ns_tap_1 | 64 | 32 | 32 | MX, MY, R0, R180 | -1.34 to 2.14 |
| ns_tbuf_2 | 112 | 56 | 56 | MX, MY, R0, R180 | -4.10 to 2.14 |
| ns_tinv_1 | 80 | 40 | 40 | MX, MY, R0, R180 | -2.30 to 2.14 |
| ns_tinv_2 | 104 | 52 | 52 | MX, MY, R0, R180 | -3.74 to 2.14 |
| ns_tinv_4 | 136 | 68 | 68 | MX, MY, R0, R180 | -5.54 to 2.14 |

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
   0.027    0.000    0.000    0.000 ^ clk (in)
            0.006    0.003    0.003 ^ clkbuf_0_clk/A (sg13g2_buf_16)
   0.162    0.053    0.074    0.077 ^ clkbuf_0_clk/X (sg13g2_buf_16)
            0.056    0.010    0.087 ^ clkbuf_3_7__f_clk/A (sg13g2_buf_16)
   0.021    0.021    0.078    0.165 ^ clkbuf_3_7__f_clk/X (sg13g2_buf_16)
            0.021    0.003    0.167 ^ sel_gdi$_DFFE_PN0P_/CLK (sg13g2_dfrbpq_1)
   0.027    0.088    0.216    0.384 v sel_gdi$_DFFE_PN0P_/Q (sg13g2_dfrbpq_1)
            0.088    0.002    0.386 v slice[0].u_mux_gdi/S (ns_mux2i_gdi_1)
   0.006    0.523    0.507    0.893 ^ slice[0].u_mux_gdi/Y (ns_mux2i_gdi_1)
            0.523    0.001    0.894 ^ place315/A (sg13g2_buf_1)
   0.018    0.089    0.212    1.106 ^ place315/X (sg13g2_buf_1)
            0.089    0.001    1.107 ^ slice[0].u_drive_gdi/u_driver/A (ns_tinv_1)
   0.010    0.074    0.089    1.197 v slice[0].u_drive_gdi/u_driver/Z (ns_tinv_1)
            0.093    0.000    1.197 v q[0]$_DFF_PN0_/D (sg13g2_dfrbpq_1)
                              1.197   data arrival time

                     2.000    2.000   clock clk (rise edge)
                     0.000    2.000   clock source latency
   0.027    0.000    0.000    2.000 ^ clk (in)
            0.006    0.003    2.003 ^ clkbuf_0_clk/A (sg13g2_buf_16)
   0.162    0.053    0.074    2.077 ^ clkbuf_0_clk/X (sg13g2_buf_16)
            0.057    0.011    2.088 ^ clkbuf_3_3__f_clk/A (sg13g2_buf_16)
   0.019    0.021    0.078    2.166 ^ clkbuf_3_3__f_clk/X (sg13g2_buf_16)
            0.021    0.000    2.166 ^ q[0]$_DFF_PN0_/CLK (sg13g2_dfrbpq_1)
                     0.000    2.166   clock reconvergence pessimism
                    -0.139    2.027   library setup time
                              2.027   data required time
---------------------------------------------------------------------------
                              2.027   data required time
                             -1.197   data arrival time
---------------------------------------------------------------------------
                              0.831   slack (MET)
```
