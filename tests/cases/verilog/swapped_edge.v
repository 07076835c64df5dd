`timescale 1ns/1ps

module ns_tinv_1 (Z, A, TE_B);
    output Z;
    input A, TE_B;

    notif0 (Z, A, TE_B);

    specify
        (A => Z) = (0.151:0.151:0.226, 0.211:0.211:0.314);
        (TE_B => Z) = (0.205:0.205:0.308, 0.172:0.172:0.265, 0.061:0.061:0.087, 0.205:0.205:0.308, 0.018:0.018:0.025, 0.172:0.172:0.265);
    endspecify
endmodule

module ns_tap_1 ();
endmodule
