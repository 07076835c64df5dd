* slice end and tap, no devices
.subckt ns_tap_1 VDD VSS
.ends ns_tap_1
