.subckt ldo VCTRL VREG IBLDO LDO_EN VDD VSS

* enable
XMENP enable_b LDO_EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
XMENN enable_b LDO_EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter

* bias line filter
* The mirrors below take their gate from a low-pass copy of IBLDO, because the line carries the
* supply ripple of the bias block and the pass mirror multiplies it by about 130.
XRBF IBLDO bias VSS sky130_fd_pr__res_xhigh_po_0p35 L=44 $ about 250 kohm
XCBF bias VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.8 pF, corner near 350 kHz

* input stage
XMT tail bias tail_switch VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x the line, 20 uA, gm/ID 9.3 at L 2 (tt table)
XMTS tail_switch LDO_EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, 10 mV drop at 20 uA
XM1 mirror VREG tail VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 19 at L 1 (tt table), wide for the 0.7 V floor at ss
XM2 first VCTRL tail VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XM1
XM3 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 9 at L 1 (tt table), long for gain
XM4 first mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XM3

* lag-lead compensation, referred to VDD like the second stage
XRZ first zero VSS sky130_fd_pr__res_high_po_0p35 L=5.5 $ about 5.5 kohm, sets the loop crossover
XCZ zero VDD sky130_fd_pr__cap_mim_m3_1 W=100 L=100 $ 20 pF, zero near 1.4 MHz, below the crossover with no load

* second stage
XM5 drive first VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/ID 7.3 at L 0.5 (tt table), VSG near that of XM3
XM6 drive drive VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ gm/ID 8.6 at L 0.5 (tt table), small for a high mirror pole
XM7 gate drive VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=8 $ 8x XM6

* XMK keeps XM5 above 10 uA so that XM4 stays saturated at ff with a light load
XMK drive bias floor_switch VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1x the line, 10 uA
XMKS floor_switch LDO_EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch

* pass mirror
XM8 gate gate VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one pass finger, 1/16 of the pass
XM9 VREG gate VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=16 $ gm/ID 5.5 at L 0.35 (tt table), 4 mA at VSD 0.41 V at ss
* XRG holds the gate pole up when the pass current is small, and its current is not mirrored
XRG VDD gate VSS sky130_fd_pr__res_high_po_0p35 L=11 $ about 10 kohm

* supply ripple cancellation
* XMX has a gate that is quiet above 200 kHz, so its current rises with VDD and takes that much
* from XM8. The pass gate then rises slightly more than VDD, which cancels the output
* conductance of XM9 and of XM7. The width is tuned on the bench at 10 MHz.
XMX gate quiet VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ tuned, about gds/gm of XM9 times XM8
XRF gate quiet VSS sky130_fd_pr__res_xhigh_po_0p35 L=88 $ about 500 kohm
XCF quiet VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.8 pF, corner near 180 kHz

* bleed, above the pass leakage at ff
XMB VREG bias bleed_switch VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 $ 10x the line, 100 uA
XMBS bleed_switch LDO_EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch

* disable
XMOFFG gate LDO_EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass off
XMOFFF first LDO_EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage off
XMOFFR VREG enable_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pulls VREG low, 100 pF in about 0.1 us

* decoupling
XCDEC VREG VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=55 $ 100 pF, 0.05 mm2
.ends ldo
