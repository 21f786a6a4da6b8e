* regstrobe clock pll, block level
.subckt regstrobe REF CLK_OUT FB PHASE_OK D0 D1 D2 D3 D4 D5 D6 L0 L1 L2 L3
+ B0 B1 B2 B3 T0 T1 T2 T3 T4 RANGE P0 P1 P2 P3 E RESETB
+ CP_EN CAL_EN S0 S1 LDO_EN BIAS_EN VDD VSS

xbias BIAS_EN ibcp ibldo ibdtc VDD VSS bias
xdtc REF refd D0 D1 D2 D3 D4 D5 D6 L0 L1 L2 L3 ibdtc VDD VSS dtc
xpfd refd FB up upb dn dnb PHASE_OK VDD VSS pfd
xcp up upb dn dnb T0 T1 T2 T3 T4 RANGE CP_EN ibcp vcalm vctrl VDD VSS chargepump
xlf vctrl CAL_EN S0 S1 vcalm ibldo VDD VSS loopfilter
xldo vctrl vreg ibldo LDO_EN VDD VSS ldo
xring vreg B0 B1 B2 B3 osc VSS ring
xbuf osc vreg CLK_OUT VDD VSS outbuf
xdiv CLK_OUT P0 P1 P2 P3 E FB RESETB VDD VSS divider

* estimated wire loads, except on the DTC's nets, which come from its extracted layout
cw_fb FB VSS 12f
cw_up up VSS 4f
cw_upb upb VSS 4f
cw_dn dn VSS 4f
cw_dnb dnb VSS 4f
cw_vctrl vctrl VSS 25f
cw_vcalm vcalm VSS 20f
cw_vreg vreg VSS 40f
cw_osc osc VSS 10f
cw_clk CLK_OUT VSS 30f
cw_ibcp ibcp VSS 15f
cw_ibldo ibldo VSS 25f
.ends regstrobe
