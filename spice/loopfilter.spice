.subckt loopfilter VCTRL CAL_EN S0 S1 VCALM IBLDO VDD VSS

* loop filter
XRZ VCTRL vc1 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm at tt_1v80_27 with the head, sets the zero with c1
XC1A vc1 VSS sky130_fd_pr__cap_mim_m3_1 w=84.25 l=84.25 $ c1 of 114 pf as eight 14.25 pf units
XC1B vc1 VSS sky130_fd_pr__cap_mim_m3_1 w=84.25 l=84.25 $ c1 unit
XC1C vc1 VSS sky130_fd_pr__cap_mim_m3_1 w=84.25 l=84.25 $ c1 unit
XC1D vc1 VSS sky130_fd_pr__cap_mim_m3_1 w=84.25 l=84.25 $ c1 unit
XC1E vc1 VSS sky130_fd_pr__cap_mim_m3_1 w=84.25 l=84.25 $ c1 unit
XC1F vc1 VSS sky130_fd_pr__cap_mim_m3_1 w=84.25 l=84.25 $ c1 unit
XC1G vc1 VSS sky130_fd_pr__cap_mim_m3_1 w=84.25 l=84.25 $ c1 unit
XC1H vc1 VSS sky130_fd_pr__cap_mim_m3_1 w=84.25 l=84.25 $ c1 unit
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=32.6 l=32.6 $ 2.15 pf, with 136 ff of vctrl parasitics c2 is c1/50

* bias from ibldo
XMB1 pbias IBLDO VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 ua, half the ibldo unit, gm/id 9.4 at l 2 (tt table)
XMB2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos master, gm/id 6.1 at l 2 (tt table), lvt because pfet_01v8 needs 1.3 v at ss_1v71_n40

* threshold replicas, nmos at 167 na per square
XMR1 vtp pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 ua, gm/id 6.1 at l 2 (tt table)
XMR2 vtn pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 ua, matches XMR1
XMRP vtp VSS VSS vtp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10.5 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ ring length, twice the nmos width as in the ring, gm/id 15.2 at l 0.35 (tt table)
XMRN vtn vtn VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5.25 nf=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ ring length, 0.48 ua/um, gm/id 21.9 at l 0.35 (tt table)

* level shift into the ladder amplifier, three matched followers
XMF1 vtns pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 ua each, gm/id 6.1 at l 2 (tt table)
XMF2 vtps pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMF1
XMF3 fbs pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMF1
XMF4 VSS vtn vtns vtns sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shift of about 0.6 v keeps the nmos pair tail in saturation, gm/id 10.5 at l 1 (tt table)
XMF5 VSS vtp vtps vtps sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMF4
XMF6 VSS feedback fbs fbs sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMF4

* ladder driver, the larger replica wins the pair
* vcalm is 25/13 of the larger threshold. a ratio lands near 1.1, 0.95 and 0.8 v over the corners,
* where a fixed 0.5 v step would give about 0.93 v at ff_1v89_105.
XMA1 a1tail IBLDO VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 ua tail, gm/id 9.4 at l 2 (tt table)
XMA2 a1diode fbs a1tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/id 22.4 at l 0.5 (tt table)
XMA3 a1out vtns a1tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 0.7 of the feedback width splits the max error to +-12 mv, gm/id 21.8 at l 0.5 (tt table)
XMA4 a1out vtps a1tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ matches XMA3
XMA5 a1diode a1diode VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, gm/id 8.3 at l 1 (tt table)
XMA6 a1out a1diode VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMA5
XMA7 vcalh a1out VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sources the 9 ua ladder, gm/id 8.5 at l 0.5 (tt table)
XCA1 a1out vcalh sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ miller, 0.46 pf, 66 deg margin at tt_1v80_27

* ladder of 29 equal units: vcall at 21, mid tap at 25, vcalh at 29, feedback at 13
XL1 l1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ 4.3 kohm units, so the taps are exact ratios
XL2 l2 l1 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL3 l3 l2 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL4 l4 l3 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL5 l5 l4 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL6 l6 l5 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL7 l7 l6 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL8 l8 l7 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL9 l9 l8 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL10 l10 l9 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL11 l11 l10 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL12 l12 l11 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL13 feedback l12 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL14 l14 feedback VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL15 l15 l14 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL16 l16 l15 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL17 l17 l16 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL18 l18 l17 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL19 l19 l18 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL20 l20 l19 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL21 vcall l20 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL22 l22 vcall VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL23 l23 l22 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL24 l24 l23 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL25 vcalmid l24 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL26 l26 vcalmid VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL27 l27 l26 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL28 l28 l27 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit
XL29 vcalh l28 VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ ladder unit

* vcalm buffer
XMM1 a2tail IBLDO VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 ua tail, gm/id 9.4 at l 2 (tt table)
XMM2 a2diode VCALM a2tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lvt pair keeps the tail in saturation at 0.68 v, gm/id 21.2 at l 0.5 (tt table)
XMM3 a2out vcalmid a2tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XMM2
XMM4 a2diode a2diode VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, gm/id 8.3 at l 1 (tt table)
XMM5 a2out a2diode VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMM4
XMM6 VCALM a2out VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sources 30 ua into a 50 kohm load, gm/id 7.7 at l 0.5 (tt table)
XMM7 VCALM IBLDO VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua keeps the output pole up with a 1 mohm load, gm/id 9.4 at l 2 (tt table)
XCM1 a2out zm sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ miller, 0.46 pf
XRZM zm VCALM VSS sky130_fd_pr__res_high_po w=1.41 l=33.5 $ 8 kohm nulling, above 1/gm of the output at light load

* select decode
XIS0N s0b S0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XIS0P s0b S0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XIS1N s1b S1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XIS1P s1b S1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XNLN1 sel_low S1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XNLN2 sel_low s0b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XNLP1 nl1 S1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XNLP2 sel_low s0b nl1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XNHN1 sel_high S0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XNHN2 sel_high s1b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XNHP1 nh1 S0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XNHP2 sel_high s1b nh1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XNMN1 sel_mid sel_low VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XNMN2 sel_mid sel_high VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XNMP1 nm1 sel_low VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XNMP2 sel_mid sel_high nm1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XILN sel_low_b sel_low VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XILP sel_low_b sel_low VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XIHN sel_high_b sel_high VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XIHP sel_high_b sel_high VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XIMN sel_mid_b sel_mid VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XIMP sel_mid_b sel_mid VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XIEN cal_en_b CAL_EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XIEP cal_en_b CAL_EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XIE2N cal_en cal_en_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the four switch gates
XIE2P cal_en cal_en_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet

* select mux
* lvt switches, because a regular transmission gate has a dead zone near 0.95 v at ss_1v71_n40.
XSLN vcall sel_low calsel VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a gate only
XSLP vcall sel_low_b calsel VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XSLN
XSMN vcalmid sel_mid calsel VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XSLN
XSMP vcalmid sel_mid_b calsel VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XSLN
XSHN vcalh sel_high calsel VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XSLN
XSHP vcalh sel_high_b calsel VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XSLN

* calibration buffer with class ab output
XMC1 a3tail IBLDO VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 ua tail sets the slew of the miller nodes, gm/id 9.4 at l 2 (tt table)
XMC2 a3diode caldrive a3tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt pair for inputs of 0.65 to 1.28 v, gm/id 19.4 at l 0.5 (tt table)
XMC3 a3gp calsel a3tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMC2
XMC4 a3diode a3diode VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load, gm/id 8.3 at l 1 (tt table)
XMC5 a3gp a3diode VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMC4
XMC6 a3gp pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 ua through the floating pair, gm/id 6.1 at l 2 (tt table)
XMC7 a3gn vbpf a3gp VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ floating class ab control, gm/id 10.2 at l 0.5 (tt table)
XMC8 a3gp vbnf a3gn VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ floating class ab control, gm/id 16.1 at l 0.5 (tt table)
XMC9 a3gn IBLDO VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 ua, gm/id 9.4 at l 2 (tt table)
XMCP caldrive a3gp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ l 1 keeps the gate below the 5 ua source at ff_1v89_105, 1 ma peak, gm/id 11.8 at l 1 (tt table)
XMCN caldrive a3gn VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1 ma peak into c1, gm/id 21.4 at l 0.35 (tt table)
XCCP a3gp zp sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 $ miller, 0.23 pf each side
XCCN a3gn zn sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 $ matches XCCP
XRZP zp caldrive VSS sky130_fd_pr__res_high_po w=1.41 l=7.5 $ 2 kohm nulling, near 1/gm of the output pair
XRZN zn caldrive VSS sky130_fd_pr__res_high_po w=1.41 l=7.5 $ matches XRZP

* class ab bias, 20 ua quiescent in the output pair
XMQP1 vq1 vq1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ eighth of XMCP at 2.5 ua for 20 ua quiescent, gm/id 11.8 at l 1 (tt table)
XMQP2 vbpf vbpf vq1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMC7
XMQP3 vbpf IBLDO VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 ua, gm/id 9.4 at l 2 (tt table)
XMQN1 vq2 vq2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eighth of XMCN at 2.5 ua, gm/id 21.4 at l 0.35 (tt table)
XMQN2 vbnf vbnf vq2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMC8
XMQN3 vbnf pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 ua, gm/id 6.1 at l 2 (tt table)

* calibration switches onto vctrl and c1
XSCN caldrive cal_en VCTRL VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ under 600 ohm at 0.95 v and ss_1v71_n40
XSCP caldrive cal_en_b VCTRL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XSCN
XRI caldrive c1drive VSS sky130_fd_pr__res_high_po w=2.85 l=4 $ 600 ohm keeps c1 off the buffer output above 2.3 mhz
XSRN c1drive cal_en vc1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 300 ohm at ss_1v71_n40, so the path stays under 1 kohm
XSRP c1drive cal_en_b vc1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XSRN

.ends loopfilter
