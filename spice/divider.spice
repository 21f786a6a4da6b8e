.subckt divider CLK P0 P1 P2 P3 E FB RESETB VDD VSS
.ends divider
