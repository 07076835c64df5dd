// written by char/verilog.tcl from build/lib/ns_typ_1p20V_25C.lib (min and typ) and build/lib/ns_slow_1p08V_125C.lib (max)
// specify delays in ns at input transition 0.0966 ns and load 0.0234 pF
`timescale 1ns/1ps

`celldefine
module ns_mux2i_gdi_1 (Y, A0, A1, S);
    output Y;
    input A0, A1, S;

    assign Y = ~((~S&A0)|(S&A1));

    specify
        (A0 => Y) = (0.967413:0.967413:1.83426, 0.133975:0.133975:0.189829);
        (A1 => Y) = (0.170043:0.170043:0.245902, 0.575993:0.575993:1.11836);
        if (A0 == 1'b0 && A1 == 1'b1) (S => Y) = (1.0201:1.0201:1.88783, 0.634712:0.634712:1.17091);
        if (A0 == 1'b1 && A1 == 1'b0) (S => Y) = (0.164701:0.164701:0.244004, 0.133434:0.133434:0.195306);
    endspecify
endmodule
`endcelldefine

`celldefine
module ns_mux2_tg_1 (X, A0, A1, S);
    output X;
    input A0, A1, S;

    assign X = (~S&A0)|(S&A1);

    specify
        (A0 => X) = (0.166429:0.166429:0.242242, 0.157282:0.157282:0.232668);
        (A1 => X) = (0.167928:0.167928:0.245046, 0.155978:0.155978:0.229915);
        if (A0 == 1'b0 && A1 == 1'b1) (S => X) = (0.195865:0.195865:0.292707, 0.189609:0.189609:0.286038);
        if (A0 == 1'b1 && A1 == 1'b0) (S => X) = (0.172817:0.172817:0.255913, 0.16057:0.16057:0.241481);
    endspecify
endmodule
`endcelldefine

`celldefine
module ns_tinv_1 (Z, A, TE_B);
    output Z;
    input A, TE_B;

    notif0 (Z, A, TE_B);

    specify
        (A => Z) = (0.210467:0.210467:0.314128, 0.150232:0.150232:0.225465);
        (TE_B => Z) = (0.2049:0.2049:0.308094, 0.171962:0.171962:0.265112, 0.0610115:0.0610115:0.0871154, 0.2049:0.2049:0.308094, 0.018491:0.018491:0.0250147, 0.171962:0.171962:0.265112);
    endspecify
endmodule
`endcelldefine

`celldefine
module ns_tap_1 ();
endmodule
`endcelldefine
