// written by char/verilog.tcl from build/lib/ns_typ_1p20V_25C.lib (min and typ) and build/lib/ns_slow_1p08V_125C.lib (max)
// specify delays in ns at input transition 0.0966 ns and load 0.0234 pF
`timescale 1ns/1ps

`celldefine
module ns_mux2i_gdi_1 (Y, A0, A1, S);
    output Y;
    input A0, A1, S;

    assign Y = ~((~S&A0)|(S&A1));

    specify
        (A0 => Y) = (0.967413:0.967413:1.83411, 0.133975:0.133975:0.189604);
        (A1 => Y) = (0.169531:0.169531:0.244907, 0.575334:0.575334:1.11696);
        if (A0 == 1'b0 && A1 == 1'b1) (S => Y) = (1.0201:1.0201:1.88783, 0.634712:0.634712:1.17091);
        if (A0 == 1'b1 && A1 == 1'b0) (S => Y) = (0.164788:0.164788:0.244052, 0.13336:0.13336:0.195302);
    endspecify
endmodule
`endcelldefine

`celldefine
module ns_mux2_tg_1 (X, A0, A1, S);
    output X;
    input A0, A1, S;

    assign X = (~S&A0)|(S&A1);

    specify
        (A0 => X) = (0.166719:0.166719:0.242059, 0.157358:0.157358:0.23205);
        (A1 => X) = (0.168302:0.168302:0.244843, 0.156051:0.156051:0.229296);
        if (A0 == 1'b0 && A1 == 1'b1) (S => X) = (0.196951:0.196951:0.292707, 0.190749:0.190749:0.286038);
        if (A0 == 1'b1 && A1 == 1'b0) (S => X) = (0.173395:0.173395:0.256392, 0.160969:0.160969:0.241251);
    endspecify
endmodule
`endcelldefine

`celldefine
module ns_tinv_1 (Z, A, TE_B);
    output Z;
    input A, TE_B;

    notif0 (Z, A, TE_B);

    specify
        (A => Z) = (0.209681:0.209681:0.313199, 0.149341:0.149341:0.224429);
        (TE_B => Z) = (0.204645:0.204645:0.307749, 0.171962:0.171962:0.264792, 0.0610115:0.0610115:0.0871154, 0.204645:0.204645:0.307749, 0.018491:0.018491:0.0252736, 0.171962:0.171962:0.264792);
    endspecify
endmodule
`endcelldefine

`celldefine
module ns_tap_1 ();
endmodule
`endcelldefine
