.subckt bias BIAS_EN IBCP IBLDO IBDTC VDD VSS

* core
* XR1 carries the VGS step between XM1 and the lvt XM2 at equal current density, which stays
* near 0.11 V at every corner, so the current follows 1/R and not 1/(R^2 mu Cox).
XM1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the line diodes, gm/ID 9.4 at L 2 (tt table)
XM2 pbias nbias source VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 9.3 at L 2 (tt table), VGS 0.11 V below XM1 at every corner
XR1 source VSS VSS sky130_fd_pr__res_high_po_0p69 l=19.7 $ about 9.8 kohm, 10 uA at tt
XM3 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 6 at L 2 (tt table), lvt because pfet_01v8 needs 1.45 V VSG at ss
XM4 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM3

* lines
XM5 IBCP pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM4, same VSD as XM4
XM6 IBLDO pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM4
XM7 IBDTC pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM4
XM8 IBCP IBCP VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ line reference size, gm/ID 9.4 at L 2 (tt table)
XM9 IBLDO IBLDO VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ line reference size
XM10 IBDTC IBDTC VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ line reference size

* enable
XM11 enable_b BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter, minimum
XM12 enable_b BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter, twice the nfet
XM13 pbias BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch, turns the mirrors off
XM14 nbias enable_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum
XM15 IBCP enable_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum
XM16 IBLDO enable_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum
XM17 IBDTC enable_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum

* start-up
XM18 kick enable_b VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, long to keep its standing current low
XM19 kick nbias VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 9 uA at nbias, L 0.5 (tt table), well over the 0.6 uA of XM18
XM20 kick enable_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum
XM21 pbias kick nbias VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off once kick falls below nbias, hand estimate for a 70 ns start

.ends bias
