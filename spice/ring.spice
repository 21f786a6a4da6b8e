.subckt ring VREG B0 B1 B2 B3 OSC VSS

* ring
XN1 n1 OSC VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=90 nf=1 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ gm/ID 4.2 at L 0.35 (tt table), 57 uA/um at VCAL mid, sets about 2.7 mA of ring current at 800 MHz
XP1 n1 OSC VREG VREG sky130_fd_pr__pfet_01v8_lvt L=0.35 W=180 nf=1 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ gm/ID 3.1 at L 0.35 (tt table), 31 uA/um, twice the nmos for equal edges
XN2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=90 nf=1 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ as XN1
XP2 n2 n1 VREG VREG sky130_fd_pr__pfet_01v8_lvt L=0.35 W=180 nf=1 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ as XP1
XN3 OSC n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=90 nf=1 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ as XN1
XP3 OSC n2 VREG VREG sky130_fd_pr__pfet_01v8_lvt L=0.35 W=180 nf=1 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ as XP1

* band drivers
* Two inverters on VREG give the switch gate the polarity of B, and the first one takes the
* 1.8 V input on its gates only. The second settles its bank gate in about 1 ns at VCAL low.
XD0NA g0b B0 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt so it switches at 0.68 V of VREG (ff VCAL low), drives the second inverter
XD0PA g0b B0 VREG VREG sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos
XD0NB g0 g0b VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30 um of switch gate, width in proportion to the bank
XD0PB g0 g0b VREG VREG sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos
XD1NA g1b B1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XD0NA
XD1PA g1b B1 VREG VREG sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XD0PA
XD1NB g1 g1b VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 60 um of switch gate, width in proportion to the bank
XD1PB g1 g1b VREG VREG sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nmos
XD2NA g2b B2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XD0NA
XD2PA g2b B2 VREG VREG sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XD0PA
XD2NB g2 g2b VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 120 um of switch gate, width in proportion to the bank
XD2PB g2 g2b VREG VREG sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the nmos
XD3NA g3b B3 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XD0NA
XD3PA g3b B3 VREG VREG sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XD0PA
XD3NB g3 g3b VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 240 um of switch gate, width in proportion to the bank
XD3PB g3 g3b VREG VREG sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ twice the nmos

* band banks, 71 fF units of mim with a 10 um lvt switch each
* The switch keeps its unit's RC near 20 ps at VCAL mid (3.3 kohm um at tt, 5.1 at ff), a tenth
* of a stage delay. A long pmos holds an off bank's bottom plate at VREG, because a floating
* plate drifts for microseconds after every start and moves the frequency by up to 0.3%.
XC0A OSC b0a sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 m=1 $ unit, each lowers band 0 by about 6%
XS0A b0a g0 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit switch, gm/ID 4.2 at L 0.35 (tt table)
XU0A b0a g0 VREG VREG sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off-state hold at VREG, 83 kohm per unit at VCAL mid at every corner (hand estimate, checked in triode), so the plate settles in 6 ns yet stays 19 times above 1/(wC)
XC0B n1 b0b sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 m=1 $ unit
XS0B b0b g0 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit switch
XU0B b0b g0 VREG VREG sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XU0A
XC0C n2 b0c sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 m=1 $ unit
XS0C b0c g0 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit switch
XU0C b0c g0 VREG VREG sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XU0A
XC1A OSC b1a sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 m=2 mult=2 $ two units
XS1A b1a g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two unit switches
XU1A b1a g1 VREG VREG sky130_fd_pr__pfet_01v8_lvt L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XU0A, width in proportion to the bank
XC1B n1 b1b sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 m=2 mult=2 $ two units
XS1B b1b g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two unit switches
XU1B b1b g1 VREG VREG sky130_fd_pr__pfet_01v8_lvt L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XU1A
XC1C n2 b1c sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 m=2 mult=2 $ two units
XS1C b1c g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two unit switches
XU1C b1c g1 VREG VREG sky130_fd_pr__pfet_01v8_lvt L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XU1A
XC2A OSC b2a sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 m=4 mult=4 $ four units
XS2A b2a g2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ four unit switches
XU2A b2a g2 VREG VREG sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XU0A, width in proportion to the bank
XC2B n1 b2b sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 m=4 mult=4 $ four units
XS2B b2b g2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ four unit switches
XU2B b2b g2 VREG VREG sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XU2A
XC2C n2 b2c sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 m=4 mult=4 $ four units
XS2C b2c g2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ four unit switches
XU2C b2c g2 VREG VREG sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XU2A
XC3A OSC b3a sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 m=8 mult=8 $ eight units
XS3A b3a g3 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ eight unit switches
XU3A b3a g3 VREG VREG sky130_fd_pr__pfet_01v8_lvt L=1 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as XU0A, width in proportion to the bank
XC3B n1 b3b sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 m=8 mult=8 $ eight units
XS3B b3b g3 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ eight unit switches
XU3B b3b g3 VREG VREG sky130_fd_pr__pfet_01v8_lvt L=1 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as XU3A
XC3C n2 b3c sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 m=8 mult=8 $ eight units
XS3C b3c g3 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ eight unit switches
XU3C b3c g3 VREG VREG sky130_fd_pr__pfet_01v8_lvt L=1 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as XU3A

.ends ring
