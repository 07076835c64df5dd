# ns_demo timing at typ_1p20V_25C

Written by demo/flow/timing.tcl in `make demo` at commit 0fa7f34, from build/demo/6_final.odb with the flow's own constraints and parasitics (6_final.sdc, 6_final.spef), the platform's typical Liberty and build/lib/ns_typ_1p20V_25C.lib. The figures are for information and are not a sign-off of the block.

| figure | value |
|---|---|
| die | 150.00 um by 150.00 um |
| core | 17.76 um to 132.48 um, 18.90 um to 132.30 um |
| clock period | 2.000 ns |
| worst setup slack | 1.001 ns |
| worst hold slack | 0.293 ns |
| total negative setup slack | 0.000 ns |

| cell | instances | area (um2) |
|---|---|---|
| ns_mux2_tg_1 | 4 | 72.58 |
| ns_mux2i_gdi_1 | 4 | 36.29 |
| ns_tap_1 | 4 | 21.77 |
| ns_tinv_1 | 8 | 72.58 |
| all project cells | 20 | 203.21 |
| sg13g2_buf_1 | 19 | 137.89 |
| sg13g2_buf_4 | 5 | 72.58 |
| sg13g2_dfrbpq_1 | 23 | 1126.74 |
| sg13g2_inv_1 | 3 | 16.33 |
| sg13g2_inv_4 | 1 | 10.89 |
| sg13g2_mux2_1 | 18 | 326.59 |
| sg13g2_nand2_1 | 1 | 7.26 |
| sg13g2_nand3_1 | 2 | 18.14 |
| sg13g2_nor3_2 | 2 | 32.66 |
| sg13g2_o21ai_1 | 1 | 9.07 |
| all kit cells | 75 | 1758.15 |
| sg13g2_fill_1 (filler) | 57 | 103.42 |
| sg13g2_fill_2 (filler) | 3016 | 10944.46 |

Limit violations (report_check_types -max_capacitance -max_slew -max_fanout -violators): none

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
   0.011    0.000    0.000    0.000 ^ clk (in)
            0.001    0.000    0.000 ^ clkbuf_0_clk/A (sg13g2_buf_4)
   0.027    0.042    0.082    0.082 ^ clkbuf_0_clk/X (sg13g2_buf_4)
            0.042    0.001    0.083 ^ clkbuf_2_1__f_clk/A (sg13g2_buf_4)
   0.024    0.040    0.102    0.185 ^ clkbuf_2_1__f_clk/X (sg13g2_buf_4)
            0.041    0.001    0.186 ^ sel_gdi$_DFFE_PN0P_/CLK (sg13g2_dfrbpq_1)
   0.025    0.084    0.223    0.409 v sel_gdi$_DFFE_PN0P_/Q (sg13g2_dfrbpq_1)
            0.084    0.002    0.411 v slice[0].u_mux_gdi/S (ns_mux2i_gdi_1)
   0.005    0.484    0.472    0.882 ^ slice[0].u_mux_gdi/Y (ns_mux2i_gdi_1)
            0.484    0.000    0.883 ^ slice[0].u_drive_gdi/u_tinv/A (ns_tinv_1)
   0.009    0.123    0.158    1.040 v slice[0].u_drive_gdi/u_tinv/Z (ns_tinv_1)
            0.123    0.000    1.041 v q[0]$_DFF_PN0_/D (sg13g2_dfrbpq_1)
                              1.041   data arrival time

                     2.000    2.000   clock clk (rise edge)
                     0.000    2.000   clock source latency
   0.011    0.000    0.000    2.000 ^ clk (in)
            0.001    0.000    2.000 ^ clkbuf_0_clk/A (sg13g2_buf_4)
   0.027    0.042    0.082    2.082 ^ clkbuf_0_clk/X (sg13g2_buf_4)
            0.042    0.001    2.083 ^ clkbuf_2_1__f_clk/A (sg13g2_buf_4)
   0.024    0.040    0.102    2.185 ^ clkbuf_2_1__f_clk/X (sg13g2_buf_4)
            0.041    0.001    2.186 ^ q[0]$_DFF_PN0_/CLK (sg13g2_dfrbpq_1)
                     0.000    2.186   clock reconvergence pessimism
                    -0.144    2.042   library setup time
                              2.042   data required time
---------------------------------------------------------------------------
                              2.042   data required time
                             -1.041   data arrival time
---------------------------------------------------------------------------
                              1.001   slack (MET)
```
