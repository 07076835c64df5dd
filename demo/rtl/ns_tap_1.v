// synthesis only: ns_tap_1 has no cell in the project's Liberty, so yosys
// gets it from this empty module
(* blackbox *)
module ns_tap_1 ();
endmodule
