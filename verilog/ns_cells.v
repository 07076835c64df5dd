// written by char/verilog.tcl from build/lib/ns_typ_1p20V_25C.lib (min and typ) and build/lib/ns_slow_1p08V_125C.lib (max)
// specify delays in ns at input transition 0.0966 ns and load 0.0234 pF
`timescale 1ns/1ps

`celldefine
module ns_mux2i_gdi_1 (Y, A0, A1, S);
    output Y;
    input A0, A1, S;

    assign Y = ~((~S&A0)|(S&A1));

    specify
        (A0 => Y) = (0.968049:0.968049:1.83518, 0.134337:0.134337:0.190303);
        (A1 => Y) = (0.170872:0.170872:0.246688, 0.577335:0.577335:1.11942);
        if (A0 == 1'b0 && A1 == 1'b1) (S => Y) = (1.02216:1.02216:1.88998, 0.63664:0.63664:1.17301);
        if (A0 == 1'b1 && A1 == 1'b0) (S => Y) = (0.164815:0.164815:0.244954, 0.1335:0.1335:0.195552);
    endspecify
endmodule
`endcelldefine

`celldefine
module ns_mux2_tg_1 (X, A0, A1, S);
    output X;
    input A0, A1, S;

    assign X = (~S&A0)|(S&A1);

    specify
        (A0 => X) = (0.166517:0.166517:0.242239, 0.157322:0.157322:0.232472);
        (A1 => X) = (0.168063:0.168063:0.245007, 0.156008:0.156008:0.229751);
        if (A0 == 1'b0 && A1 == 1'b1) (S => X) = (0.196226:0.196226:0.292032, 0.189936:0.189936:0.28539);
        if (A0 == 1'b1 && A1 == 1'b0) (S => X) = (0.173027:0.173027:0.256056, 0.160728:0.160728:0.241315);
    endspecify
endmodule
`endcelldefine

`celldefine
module ns_tinv_1 (Z, A, TE_B);
    output Z;
    input A, TE_B;

    notif0 (Z, A, TE_B);

    specify
        (A => Z) = (0.210379:0.210379:0.314063, 0.150172:0.150172:0.225404);
        (TE_B => Z) = (0.205208:0.205208:0.308424, 0.172689:0.172689:0.265001, 0.0611101:0.0611101:0.0870602, 0.205208:0.205208:0.308424, 0.0183872:0.0183872:0.0251108, 0.172689:0.172689:0.265001);
    endspecify
endmodule
`endcelldefine

`celldefine
module ns_tap_1 ();
endmodule
`endcelldefine
