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
