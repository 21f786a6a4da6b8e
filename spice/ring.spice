.subckt ring VREG B0 B1 B2 B3 OSC VSS
.ends ring
