.subckt loopfilter VCTRL CAL_EN S0 S1 VCALM IBLDO VDD VSS
.ends loopfilter
