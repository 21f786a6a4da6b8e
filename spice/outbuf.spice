.subckt outbuf IN VREG OUT VDD VSS
* the input is ac coupled and the first stages are biased at their own trip point by a replica,
* so the restorer never compares a vreg level with a vdd threshold and vreg is left unconnected
xcc IN b sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 $ 72 fF, ten times the node load, so 0.6 V of input keeps 0.5 V of swing

* trip-point replica
xrp r r VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the first stage, gm/ID 3.2 at L 0.35 (tt table)
xrn r r VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the first stage, gm/ID 5.0 at L 0.35 (tt table)
xrb r b VSS sky130_fd_pr__res_xhigh_po_0p35 l=6 $ about 45 kOhm, bias corner near 50 MHz so the bias follows 10 MHz supply ripple

* gain stages at the trip point
xp1 c b VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for current at the trip point at ss, gm/ID 3.2 at L 0.35 (tt table)
xn1 c b VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same ratio as the replica, gm/ID 5.0 at L 0.35 (tt table)
xp2 d c VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled copy of the first stage so its trip matches, gm/ID 3.2 at L 0.35 (tt table)
xn2 d c VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled copy of the first stage, gm/ID 5.0 at L 0.35 (tt table)

* drivers
xp3 e d VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ switch, gm/ID 1.3 at L 0.15 (tt table), wide to even the duty at ss
xn3 e d VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, gm/ID 1.1 at L 0.15 (tt table), fanout 4 to the output stage
xp4 OUT e VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ switch, gm/ID 1.3 at L 0.15 (tt table), 250 fF in under 200 ps at ss
xn4 OUT e VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ switch, gm/ID 1.1 at L 0.15 (tt table), 250 fF in under 200 ps at ss
.ends outbuf
