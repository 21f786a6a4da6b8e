.subckt chargepump UP UPB DN DNB T0 T1 T2 T3 T4 RANGE CP_EN IBCP VCALM VOUT VDD VSS
.ends chargepump
