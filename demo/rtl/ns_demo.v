module ns_demo (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       we,
    input  wire [1:0] waddr,
    input  wire [3:0] din,
    input  wire       cwe,
    input  wire [2:0] ctl,
    output reg  [3:0] q
);

    reg  [3:0] word0, word1, word2, word3;
    reg        sel_gdi, sel_tg, drive_tg;
    wire       drive_gdi_b;
    wire [3:0] mux_gdi_n, mux_tg, line;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            word0 <= 4'b0;
            word1 <= 4'b0;
            word2 <= 4'b0;
            word3 <= 4'b0;
        end else if (we) begin
            case (waddr)
                2'd0: word0 <= din;
                2'd1: word1 <= din;
                2'd2: word2 <= din;
                2'd3: word3 <= din;
            endcase
        end

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            {drive_tg, sel_tg, sel_gdi} <= 3'b0;
        else if (cwe)
            {drive_tg, sel_tg, sel_gdi} <= ctl;

    // exactly one driver of each line is on
    assign drive_gdi_b = ~drive_tg;

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : slice
            ns_mux2i_gdi_1 u_mux_gdi (
                .A0(word0[i]), .A1(word1[i]), .S(sel_gdi), .Y(mux_gdi_n[i])
            );
            ns_mux2_tg_1 u_mux_tg (
                .A0(word2[i]), .A1(word3[i]), .S(sel_tg), .X(mux_tg[i])
            );
            ns_demo_driver u_drive_gdi (
                .a(mux_gdi_n[i]), .enable_b(drive_tg), .line(line[i])
            );
            ns_demo_driver u_drive_tg (
                .a(mux_tg[i]), .enable_b(drive_gdi_b), .line(line[i])
            );
            (* keep *) ns_tap_1 u_tap ();
        end
    endgenerate

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            q <= 4'b0;
        else
            q <= line;

endmodule

// one driver of a shared line, kept as a module of its own with an inout
// port, because yosys's check counts two cell outputs on one wire as a
// conflict and the flow stops on it
module ns_demo_driver (
    input  wire a,
    input  wire enable_b,
    inout  wire line
);

    ns_tinv_1 u_tinv (.A(a), .TE_B(enable_b), .Z(line));

endmodule
