.subckt ldo VCTRL VREG IBLDO LDO_EN VDD VSS

* enable inverter
XMENP enb LDO_EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENN enb LDO_EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* error amplifier, first stage
XMT tail IBLDO tsw VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTS tsw LDO_EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 d1 VCTRL tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 n1 VREG tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 n1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* lag-lead compensation
XRZ n1 z VSS sky130_fd_pr__res_high_po_0p35 L=8
XCZ z VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* second stage and pass mirror
XM5 gate n1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8 gate gate VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMX gate quiet VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XRF gate quiet VSS sky130_fd_pr__res_xhigh_po_0p35 L=88
XCF quiet VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XM9 VREG gate VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=16

* bleed
XMB VREG IBLDO bsw VSS sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMBS bsw LDO_EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* disable
XMOFFG gate LDO_EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOFFN n1 enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFR VREG enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* decoupling
XCDEC VREG VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=55
.ends ldo
