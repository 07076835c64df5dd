// written by char/verilog.tcl from build/lib/ns_typ_1p20V_25C.lib (min and typ) and build/lib/ns_slow_1p08V_125C.lib (max)
// specify delays in ns at input transition 0.0966 ns and load 0.0234 pF
`timescale 1ns/1ps

`celldefine
module ns_mux2i_gdi_1 (Y, A0, A1, S);
    output Y;
    input A0, A1, S;

    assign Y = ~((~S&A0)|(S&A1));

    specify
        (A0 => Y) = (0.968239:0.968239:1.83558, 0.134427:0.134427:0.190616);
        (A1 => Y) = (0.171116:0.171116:0.247267, 0.577937:0.577937:1.12014);
        if (A0 == 1'b0 && A1 == 1'b1) (S => Y) = (1.02178:1.02178:1.88954, 0.636312:0.636312:1.17259);
        if (A0 == 1'b1 && A1 == 1'b0) (S => Y) = (0.164686:0.164686:0.245051, 0.133425:0.133425:0.195647);
    endspecify
endmodule
`endcelldefine

`celldefine
module ns_mux2_tg_1 (X, A0, A1, S);
    output X;
    input A0, A1, S;

    assign X = (~S&A0)|(S&A1);

    specify
        (A0 => X) = (0.166434:0.166434:0.242248, 0.157285:0.157285:0.232673);
        (A1 => X) = (0.167931:0.167931:0.24505, 0.155979:0.155979:0.22992);
        if (A0 == 1'b0 && A1 == 1'b1) (S => X) = (0.19583:0.19583:0.291756, 0.189577:0.189577:0.28512);
        if (A0 == 1'b1 && A1 == 1'b0) (S => X) = (0.172805:0.172805:0.255901, 0.16056:0.16056:0.241476);
    endspecify
endmodule
`endcelldefine

`celldefine
module ns_tinv_1 (Z, A, TE_B);
    output Z;
    input A, TE_B;

    notif0 (Z, A, TE_B);

    specify
        (A => Z) = (0.21055:0.21055:0.31428, 0.15033:0.15033:0.225637);
        (TE_B => Z) = (0.205183:0.205183:0.308495, 0.172376:0.172376:0.264991, 0.0610625:0.0610625:0.0870469, 0.205183:0.205183:0.308495, 0.0181869:0.0181869:0.0254942, 0.172376:0.172376:0.264991);
    endspecify
endmodule
`endcelldefine

`celldefine
module ns_tap_1 ();
endmodule
`endcelldefine
