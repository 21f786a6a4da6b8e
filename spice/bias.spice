.subckt bias BIAS_EN IBCP IBLDO IBDTC VDD VSS
.ends bias
