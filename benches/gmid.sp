gm/ID characterisation of the core devices

* bias sources
vtop top 0 {vdd}
vdn dn 0 {vdd/2}
vdp dp 0 {vdd/2}
vgn gn 0 0
vgp top gp 0

* nfet_01v8
XN1 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nfet_01v8_lvt
XNL1 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNL2 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNL3 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNL4 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet_01v8
XP1 dp gp top top sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 dp gp top top sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3 dp gp top top sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4 dp gp top top sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet_01v8_lvt
XPL1 dp gp top top sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL2 dp gp top top sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL3 dp gp top top sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL4 dp gp top top sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vmax = v(top)
set vmax = $&vmax

* nmos sweep
* gm, gds and cgg are operating-point vectors, so run with --schematic to keep the device names
save v(gn) v(top) v(gp)
save @m.xn1.msky130_fd_pr__nfet_01v8[id] @m.xn1.msky130_fd_pr__nfet_01v8[gm] @m.xn1.msky130_fd_pr__nfet_01v8[gds] @m.xn1.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn2.msky130_fd_pr__nfet_01v8[id] @m.xn2.msky130_fd_pr__nfet_01v8[gm] @m.xn2.msky130_fd_pr__nfet_01v8[gds] @m.xn2.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn3.msky130_fd_pr__nfet_01v8[id] @m.xn3.msky130_fd_pr__nfet_01v8[gm] @m.xn3.msky130_fd_pr__nfet_01v8[gds] @m.xn3.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn4.msky130_fd_pr__nfet_01v8[id] @m.xn4.msky130_fd_pr__nfet_01v8[gm] @m.xn4.msky130_fd_pr__nfet_01v8[gds] @m.xn4.msky130_fd_pr__nfet_01v8[cgg]
save @m.xnl1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnl1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xnl1.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xnl1.msky130_fd_pr__nfet_01v8_lvt[cgg]
save @m.xnl2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnl2.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xnl2.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xnl2.msky130_fd_pr__nfet_01v8_lvt[cgg]
save @m.xnl3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnl3.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xnl3.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xnl3.msky130_fd_pr__nfet_01v8_lvt[cgg]
save @m.xnl4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnl4.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xnl4.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xnl4.msky130_fd_pr__nfet_01v8_lvt[cgg]
dc vgn 0 $vmax 5m
let vgs = v(gn)
wrdata nfet_01v8_l0p15.dat vgs @m.xn1.msky130_fd_pr__nfet_01v8[id] @m.xn1.msky130_fd_pr__nfet_01v8[gm] @m.xn1.msky130_fd_pr__nfet_01v8[gds] @m.xn1.msky130_fd_pr__nfet_01v8[cgg]
wrdata nfet_01v8_l0p5.dat vgs @m.xn2.msky130_fd_pr__nfet_01v8[id] @m.xn2.msky130_fd_pr__nfet_01v8[gm] @m.xn2.msky130_fd_pr__nfet_01v8[gds] @m.xn2.msky130_fd_pr__nfet_01v8[cgg]
wrdata nfet_01v8_l1.dat vgs @m.xn3.msky130_fd_pr__nfet_01v8[id] @m.xn3.msky130_fd_pr__nfet_01v8[gm] @m.xn3.msky130_fd_pr__nfet_01v8[gds] @m.xn3.msky130_fd_pr__nfet_01v8[cgg]
wrdata nfet_01v8_l2.dat vgs @m.xn4.msky130_fd_pr__nfet_01v8[id] @m.xn4.msky130_fd_pr__nfet_01v8[gm] @m.xn4.msky130_fd_pr__nfet_01v8[gds] @m.xn4.msky130_fd_pr__nfet_01v8[cgg]
wrdata nfet_01v8_lvt_l0p35.dat vgs @m.xnl1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnl1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xnl1.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xnl1.msky130_fd_pr__nfet_01v8_lvt[cgg]
wrdata nfet_01v8_lvt_l0p5.dat vgs @m.xnl2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnl2.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xnl2.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xnl2.msky130_fd_pr__nfet_01v8_lvt[cgg]
wrdata nfet_01v8_lvt_l1.dat vgs @m.xnl3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnl3.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xnl3.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xnl3.msky130_fd_pr__nfet_01v8_lvt[cgg]
wrdata nfet_01v8_lvt_l2.dat vgs @m.xnl4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnl4.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xnl4.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xnl4.msky130_fd_pr__nfet_01v8_lvt[cgg]

* pmos sweep, source and bulk at vdd
save v(gn) v(top) v(gp)
save @m.xp1.msky130_fd_pr__pfet_01v8[id] @m.xp1.msky130_fd_pr__pfet_01v8[gm] @m.xp1.msky130_fd_pr__pfet_01v8[gds] @m.xp1.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp2.msky130_fd_pr__pfet_01v8[id] @m.xp2.msky130_fd_pr__pfet_01v8[gm] @m.xp2.msky130_fd_pr__pfet_01v8[gds] @m.xp2.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp3.msky130_fd_pr__pfet_01v8[id] @m.xp3.msky130_fd_pr__pfet_01v8[gm] @m.xp3.msky130_fd_pr__pfet_01v8[gds] @m.xp3.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp4.msky130_fd_pr__pfet_01v8[id] @m.xp4.msky130_fd_pr__pfet_01v8[gm] @m.xp4.msky130_fd_pr__pfet_01v8[gds] @m.xp4.msky130_fd_pr__pfet_01v8[cgg]
save @m.xpl1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpl1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xpl1.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xpl1.msky130_fd_pr__pfet_01v8_lvt[cgg]
save @m.xpl2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpl2.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xpl2.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xpl2.msky130_fd_pr__pfet_01v8_lvt[cgg]
save @m.xpl3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpl3.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xpl3.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xpl3.msky130_fd_pr__pfet_01v8_lvt[cgg]
save @m.xpl4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpl4.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xpl4.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xpl4.msky130_fd_pr__pfet_01v8_lvt[cgg]
dc vgp 0 $vmax 5m
let vgs = v(top) - v(gp)
wrdata pfet_01v8_l0p15.dat vgs @m.xp1.msky130_fd_pr__pfet_01v8[id] @m.xp1.msky130_fd_pr__pfet_01v8[gm] @m.xp1.msky130_fd_pr__pfet_01v8[gds] @m.xp1.msky130_fd_pr__pfet_01v8[cgg]
wrdata pfet_01v8_l0p5.dat vgs @m.xp2.msky130_fd_pr__pfet_01v8[id] @m.xp2.msky130_fd_pr__pfet_01v8[gm] @m.xp2.msky130_fd_pr__pfet_01v8[gds] @m.xp2.msky130_fd_pr__pfet_01v8[cgg]
wrdata pfet_01v8_l1.dat vgs @m.xp3.msky130_fd_pr__pfet_01v8[id] @m.xp3.msky130_fd_pr__pfet_01v8[gm] @m.xp3.msky130_fd_pr__pfet_01v8[gds] @m.xp3.msky130_fd_pr__pfet_01v8[cgg]
wrdata pfet_01v8_l2.dat vgs @m.xp4.msky130_fd_pr__pfet_01v8[id] @m.xp4.msky130_fd_pr__pfet_01v8[gm] @m.xp4.msky130_fd_pr__pfet_01v8[gds] @m.xp4.msky130_fd_pr__pfet_01v8[cgg]
wrdata pfet_01v8_lvt_l0p35.dat vgs @m.xpl1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpl1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xpl1.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xpl1.msky130_fd_pr__pfet_01v8_lvt[cgg]
wrdata pfet_01v8_lvt_l0p5.dat vgs @m.xpl2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpl2.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xpl2.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xpl2.msky130_fd_pr__pfet_01v8_lvt[cgg]
wrdata pfet_01v8_lvt_l1.dat vgs @m.xpl3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpl3.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xpl3.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xpl3.msky130_fd_pr__pfet_01v8_lvt[cgg]
wrdata pfet_01v8_lvt_l2.dat vgs @m.xpl4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpl4.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xpl4.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xpl4.msky130_fd_pr__pfet_01v8_lvt[cgg]
.endc

.end
