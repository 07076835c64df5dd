// written by char/verilog.tcl from build/lib/ns_typ_1p20V_25C.lib (min and typ) and build/lib/ns_slow_1p08V_125C.lib (max)
// specify delays in ns at input transition 0.0966 ns and load 0.0234 pF, N times that for a drive-N cell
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
        (TE_B => Z) = (0.203638:0.203638:0.306465, 0.170519:0.170519:0.264212, 0.0609996:0.0609996:0.0871194, 0.203638:0.203638:0.306465, 0.0182644:0.0182644:0.0249795, 0.170519:0.170519:0.264212);
    endspecify
endmodule
`endcelldefine

`celldefine
module ns_tap_1 ();
endmodule
`endcelldefine

`celldefine
module ns_tinv_2 (Z, A, TE_B);
    output Z;
    input A, TE_B;

    notif0 (Z, A, TE_B);

    specify
        (A => Z) = (0.203586:0.203586:0.302301, 0.145892:0.145892:0.217639);
        (TE_B => Z) = (0.201917:0.201917:0.302528, 0.176089:0.176089:0.271794, 0.068756:0.068756:0.0955351, 0.201917:0.201917:0.302528, 0.0244701:0.0244701:0.0383553, 0.176089:0.176089:0.271794);
    endspecify
endmodule
`endcelldefine

`celldefine
module ns_tinv_4 (Z, A, TE_B);
    output Z;
    input A, TE_B;

    notif0 (Z, A, TE_B);

    specify
        (A => Z) = (0.203694:0.203694:0.302497, 0.145767:0.145767:0.217435);
        (TE_B => Z) = (0.201338:0.201338:0.301749, 0.190265:0.190265:0.290753, 0.0735598:0.0735598:0.100757, 0.201338:0.201338:0.301749, 0.0239205:0.0239205:0.0372581, 0.190265:0.190265:0.290753);
    endspecify
endmodule
`endcelldefine

`celldefine
module ns_tbuf_2 (Z, A, TE_B);
    output Z;
    input A, TE_B;

    bufif0 (Z, A, TE_B);

    specify
        (A => Z) = (0.259134:0.259134:0.389969, 0.195523:0.195523:0.295768);
        (TE_B => Z) = (0.204571:0.204571:0.307674, 0.17621:0.17621:0.273394, 0.0757558:0.0757558:0.104825, 0.204571:0.204571:0.307674, 0.0235166:0.0235166:0.036093, 0.17621:0.17621:0.273394);
    endspecify
endmodule
`endcelldefine
