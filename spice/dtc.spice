.subckt dtc IN OUT D0 D1 D2 D3 D4 D5 D6 L0 L1 L2 L3 IBDTC VDD VSS
.ends dtc
