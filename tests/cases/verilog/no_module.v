`timescale 1ns/1ps

module ns_tap_1 ();
endmodule
