.subckt outbuf IN VREG OUT VDD VSS
.ends outbuf
