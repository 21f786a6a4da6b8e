.subckt dtc IN OUT D0 D1 D2 D3 D4 D5 D6 L0 L1 L2 L3 IBDTC VDD VSS

* input and phases
XMin1n in_b IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ input buffer, drives in_b's wire along the strip
XMin1p in_b IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nmos for a symmetric edge
XMin2n early in_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the toggle, latch and gate inputs
XMin2p early in_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nmos for a symmetric edge
XMdl1n early_b early VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ delay chain, four times minimum so the wiring of each stage adds little
XMdl1p early_b early VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nmos for a symmetric edge
XMdl2n early_d early_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the first stage
XMdl2p early_d early_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nmos for a symmetric edge
XMdl3n mid_b early_d VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the first stage
XMdl3p mid_b early_d VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nmos for a symmetric edge
XMdl4n mid mid_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives mid's wire along the strip
XMdl4p mid mid_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nmos for a symmetric edge
XMdl5n mid_1 mid VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the first stage
XMdl5p mid_1 mid VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nmos for a symmetric edge
XMdl6n mid_2 mid_1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the first stage
XMdl6p mid_2 mid_1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nmos for a symmetric edge
XMdl7n late_b mid_2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives late_b's wire to the seven latches
XMdl7p late_b mid_2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nmos for a symmetric edge
XMdl8n late late_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives late's wire to the seven latches and the window chain
XMdl8p late late_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nmos for a symmetric edge
XMjoina join_b in_b join_stack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stacked pair, drives the join switch and join_b's wire
XMjoinb join_stack mid_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as its pair
XMjoinc join_b in_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ parallel pull-up
XMjoind join_b mid_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ parallel pull-up
* the ramp runs from the rise of IN until the output has fired; it may overlap the
* opening of the join switch by a gate, which costs a fixed offset and no step error
XMruna run_x in_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two-high stack, wide for a sharp start
XMrunb run fired run_x VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as above
XMrunc run in_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-down
XMrund run fired VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-down
XMparkn park run VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ complement of the run gate, drives park's wire
XMparkp park run VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nmos for a symmetric edge
XMchga charge_x in_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6.72 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ two-high stack, drives charge's wire
XMchgb charge late_b charge_x VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6.72 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ as above
XMchgc charge in_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ parallel pull-down
XMchgd charge late_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ parallel pull-down
XMchgba charge_b early chgb_stack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ drives the 20 um precharge pmos and charge_b's wire
XMchgbb chgb_stack late VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as its pair
XMchgbc charge_b early VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ parallel pull-up
XMchgbd charge_b late VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ parallel pull-up
XMreln release mid VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fans out to seven drivers
XMrelp release mid VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nmos for a symmetric edge

* code latches, transparent while late is high and held by a clocked keeper while it is low, and
* bottom-plate drivers; without the keeper the shut latch left code_b floating beside the bottom
* plate and clock lines
XMlat0a lat_p0 D0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked inverter, minimum size
XMlat0b code_b0 late_b lat_p0 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMlat0c code_b0 late lat_n0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMlat0d lat_n0 D0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMlat0e code_k0 code_b0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper inverter, minimum size
XMlat0f code_k0 code_b0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos for a symmetric edge
XMlat0g lat_kp0 code_k0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, holds code_b against the wiring's kicks while the latch is shut
XMlat0h code_b0 late lat_kp0 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback on only while late is low
XMlat0i code_b0 late_b lat_kn0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback on only while late is low
XMlat0j lat_kn0 code_k0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, minimum size
XMdrv0a bottom0 release drv0_stack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ width grows by root 2 per bit, settles 2^0 units well inside 8 ns
XMdrv0b drv0_stack code_b0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as its pair
XMdrv0c bottom0 release VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-up
XMdrv0d bottom0 code_b0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-up
XMlat1a lat_p1 D1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked inverter, minimum size
XMlat1b code_b1 late_b lat_p1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMlat1c code_b1 late lat_n1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMlat1d lat_n1 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMlat1e code_k1 code_b1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMlat1f code_k1 code_b1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
XMlat1g lat_kp1 code_k1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMlat1h code_b1 late lat_kp1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMlat1i code_b1 late_b lat_kn1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMlat1j lat_kn1 code_k1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMdrv1a bottom1 release drv1_stack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.18 nf=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 $ width grows by root 2 per bit, settles 2^1 units well inside 8 ns
XMdrv1b drv1_stack code_b1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.18 nf=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 $ as its pair
XMdrv1c bottom1 release VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.59 nf=1 ad=0.1711 as=0.1711 pd=1.76 ps=1.76 $ parallel pull-up
XMdrv1d bottom1 code_b1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.59 nf=1 ad=0.1711 as=0.1711 pd=1.76 ps=1.76 $ parallel pull-up
XMlat2a lat_p2 D2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked inverter, minimum size
XMlat2b code_b2 late_b lat_p2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMlat2c code_b2 late lat_n2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMlat2d lat_n2 D2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMlat2e code_k2 code_b2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMlat2f code_k2 code_b2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
XMlat2g lat_kp2 code_k2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMlat2h code_b2 late lat_kp2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMlat2i code_b2 late_b lat_kn2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMlat2j lat_kn2 code_k2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMdrv2a bottom2 release drv2_stack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ width grows by root 2 per bit, settles 2^2 units well inside 8 ns
XMdrv2b drv2_stack code_b2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as its pair
XMdrv2c bottom2 release VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
XMdrv2d bottom2 code_b2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
XMlat3a lat_p3 D3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked inverter, minimum size
XMlat3b code_b3 late_b lat_p3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMlat3c code_b3 late lat_n3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMlat3d lat_n3 D3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMlat3e code_k3 code_b3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMlat3f code_k3 code_b3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
XMlat3g lat_kp3 code_k3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMlat3h code_b3 late lat_kp3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMlat3i code_b3 late_b lat_kn3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMlat3j lat_kn3 code_k3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMdrv3a bottom3 release drv3_stack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.38 nf=1 ad=0.6902 as=0.6902 pd=5.34 ps=5.34 $ width grows by root 2 per bit, settles 2^3 units well inside 8 ns
XMdrv3b drv3_stack code_b3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.38 nf=1 ad=0.6902 as=0.6902 pd=5.34 ps=5.34 $ as its pair
XMdrv3c bottom3 release VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.19 nf=1 ad=0.3451 as=0.3451 pd=2.96 ps=2.96 $ parallel pull-up
XMdrv3d bottom3 code_b3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.19 nf=1 ad=0.3451 as=0.3451 pd=2.96 ps=2.96 $ parallel pull-up
XMlat4a lat_p4 D4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked inverter, minimum size
XMlat4b code_b4 late_b lat_p4 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMlat4c code_b4 late lat_n4 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMlat4d lat_n4 D4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMlat4e code_k4 code_b4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMlat4f code_k4 code_b4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
XMlat4g lat_kp4 code_k4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMlat4h code_b4 late lat_kp4 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMlat4i code_b4 late_b lat_kn4 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMlat4j lat_kn4 code_k4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMdrv4a bottom4 release drv4_stack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ width grows by root 2 per bit, settles 2^4 units well inside 8 ns
XMdrv4b drv4_stack code_b4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as its pair
XMdrv4c bottom4 release VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ parallel pull-up
XMdrv4d bottom4 code_b4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ parallel pull-up
XMlat5a lat_p5 D5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked inverter, minimum size
XMlat5b code_b5 late_b lat_p5 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMlat5c code_b5 late lat_n5 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMlat5d lat_n5 D5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMlat5e code_k5 code_b5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMlat5f code_k5 code_b5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
XMlat5g lat_kp5 code_k5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMlat5h code_b5 late lat_kp5 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMlat5i code_b5 late_b lat_kn5 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMlat5j lat_kn5 code_k5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMdrv5a bottom5 release drv5_stack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.76 nf=1 ad=1.3804 as=1.3804 pd=10.1 ps=10.1 $ width grows by root 2 per bit, settles 2^5 units well inside 8 ns
XMdrv5b drv5_stack code_b5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.76 nf=1 ad=1.3804 as=1.3804 pd=10.1 ps=10.1 $ as its pair
XMdrv5c bottom5 release VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.38 nf=1 ad=0.6902 as=0.6902 pd=5.34 ps=5.34 $ parallel pull-up
XMdrv5d bottom5 code_b5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.38 nf=1 ad=0.6902 as=0.6902 pd=5.34 ps=5.34 $ parallel pull-up
XMlat6a lat_p6 D6 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked inverter, minimum size
XMlat6b code_b6 late_b lat_p6 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMlat6c code_b6 late lat_n6 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMlat6d lat_n6 D6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMlat6e code_k6 code_b6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMlat6f code_k6 code_b6 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
XMlat6g lat_kp6 code_k6 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMlat6h code_b6 late lat_kp6 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMlat6i code_b6 late_b lat_kn6 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMlat6j lat_kn6 code_k6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMdrv6a bottom6 release drv6_stack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6.72 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ width grows by root 2 per bit, settles 2^6 units well inside 8 ns
XMdrv6b drv6_stack code_b6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6.72 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ as its pair
XMdrv6c bottom6 release VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ parallel pull-up
XMdrv6d bottom6 code_b6 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ parallel pull-up

* capacitor dac, unit 10 fF
* one instance per unit, as drawn, so each unit takes its own mismatch draw; a multiplier
* would scale one draw by the bit's weight
XC0 vcap VSS sky130_fd_pr__cap_mim_m3_1 W=33 L=33 $ 2.2 pF, sets the start of code 0 near 0.7 vdd
XCu0 vcap bottom0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit, 10 fF
XCu1_0 vcap bottom1 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ bit 1, 2 units
XCu1_1 vcap bottom1 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu2_0 vcap bottom2 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ bit 2, 4 units
XCu2_1 vcap bottom2 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu2_2 vcap bottom2 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu2_3 vcap bottom2 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu3_0 vcap bottom3 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ bit 3, 8 units
XCu3_1 vcap bottom3 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu3_2 vcap bottom3 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu3_3 vcap bottom3 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu3_4 vcap bottom3 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu3_5 vcap bottom3 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu3_6 vcap bottom3 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu3_7 vcap bottom3 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu4_0 vcap bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ bit 4, 16 units
XCu4_1 vcap bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu4_2 vcap bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu4_3 vcap bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu4_4 vcap bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu4_5 vcap bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu4_6 vcap bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu4_7 vcap bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu4_8 vcap bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu4_9 vcap bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu4_10 vcap bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu4_11 vcap bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu4_12 vcap bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu4_13 vcap bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu4_14 vcap bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu4_15 vcap bottom4 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_0 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ bit 5, 32 units
XCu5_1 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_2 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_3 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_4 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_5 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_6 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_7 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_8 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_9 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_10 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_11 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_12 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_13 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_14 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_15 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_16 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_17 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_18 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_19 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_20 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_21 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_22 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_23 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_24 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_25 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_26 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_27 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_28 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_29 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_30 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu5_31 vcap bottom5 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_0 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ bit 6, 64 units
XCu6_1 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_2 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_3 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_4 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_5 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_6 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_7 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_8 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_9 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_10 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_11 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_12 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_13 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_14 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_15 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_16 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_17 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_18 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_19 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_20 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_21 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_22 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_23 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_24 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_25 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_26 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_27 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_28 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_29 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_30 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_31 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_32 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_33 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_34 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_35 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_36 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_37 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_38 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_39 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_40 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_41 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_42 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_43 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_44 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_45 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_46 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_47 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_48 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_49 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_50 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_51 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_52 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_53 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_54 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_55 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_56 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_57 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_58 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_59 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_60 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_61 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_62 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XCu6_63 vcap bottom6 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ unit
XMpre vcap charge_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ precharge settles 4 pF to 0.1 mV in 6 ns
XMpren vcap charge VDD VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos half of the gate, helps only far from vdd

* ramp
XMjoin ramp join_b vcap VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt so it passes 1.1 V at ss cold
XMrun ramp run tail VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch and cascode, same size as the park switch
XMpark VDD park tail VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the discharge device saturated between ramps
XMdis tail gate VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ four units of the sense device, gm/ID 6 at L 2, tt table
XMclra ramp fire clr VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the ramp after firing, speeds the crossing
XMclrb clr charge VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
XCf ramp VSS sky130_fd_pr__cap_mim_m3_1 W=6.8 L=6.8 $ 95 fF, most of the ramp capacitance, so the lsb is a capacitor ratio

* threshold inverter and output buffer
XMthn fire ramp VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the threshold near 0.9 V at every corner with the lvt pmos
XMthp fire ramp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt so the threshold holds at ss cold
* the threshold inverter's edge follows the ramp and lasts over a nanosecond, so four stages
* sharpen it, each skewed towards the rise of OUT. the run stack takes its feedback from a
* copy, which keeps the wire along the strip off OUT
XMbuf1n fire_b fire VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as wide as the pmos, trips early on the slow rise of fire
XMbuf1p fire_b fire VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ small, so fire follows the ramp
XMbuf2n drive fire_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, the fall of drive is not timed
XMbuf2p drive fire_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three times the nmos, trips early on the fall of fire_b
XMbuf3n drive_b drive VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as wide as the pmos, trips early on the rise of drive
XMbuf3p drive_b drive VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the output stage and the copy
XMbuf4p OUT drive_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nmos, listed first so its second finger pairs with the nmos
XMbuf4n OUT drive_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the phase detector input, placed at the OUT port
XMcopyn fired drive_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives fired's wire to the run stack, about 0.1 ns behind OUT
XMcopyp fired drive_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for a symmetric edge

* load bank, a high bit turns its group off
XMload0 L0 ramp L0 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate unit of 1.8 fF
XMload1 L1 ramp L1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ 2^1 gate units of 1.8 fF
XMload2 L2 ramp L2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ 2^2 gate units of 1.8 fF
XMload3 L3 ramp L3 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ 2^3 gate units of 1.8 fF

* reference toggle, master on the charge phase and slave on the release phase, which never overlap
XMtgla toggle charge tog_m VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master pass gate, minimum size
XMtglb toggle charge_b tog_m VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMtgl1n tog_mb tog_m VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the slave pass gate and its wire
XMtgl1p tog_mb tog_m VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nmos for a symmetric edge
XMtglc tog_mb release tog_s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave pass gate, minimum size
XMtgld tog_mb mid tog_s VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMtgl2n toggle_b tog_s VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor with the reset, drives the larger toggle inverter and both selects
XMtgl2r toggle_b hold_rst VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as its pair
XMtgl2p tgl_x tog_s VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ series pair, drives the larger toggle inverter
XMtgl2q toggle_b hold_rst tgl_x VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as its pair
XMtgl3n toggle toggle_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives toggle's wire to both selects
XMtgl3p toggle toggle_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nmos for a symmetric edge
XMtgl4n toggle_d toggle VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pick2's copy of toggle_b, one inverter after toggle as pick1's input is
XMtgl4p toggle_d toggle VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nmos for a symmetric edge

* toggle reset while the reference is parked
* every rise of IN tops up the alive node for six gates and a 0.26 uA mirror drains it, so
* hold_rst asserts about 0.1 us after IN stops, and in the operating point. it must release
* within the first high phase of IN, or the preset below ends with the toggle half forced
XMalva alive_x in_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top-up window opens at the rise of IN, lifts alive past the threshold in one window
XMalvb alive mid alive_x VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ and closes when mid rises
XMalvl alive IBDTC VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ IBDTC mirror at about 1/40, 0.26 uA
XMalvc VSS alive VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 32 fF, loses 160 mV a cycle
XMrstn hold_rst alive VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum size
XMrstp hold_rst alive VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos for a symmetric edge

* break-before-make selects, each waits for the other's nmos gate to fall
XMpk1a pick1 toggle VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor, minimum size
XMpk1b pick1 pick2_d VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMpk1c pick1_x toggle VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the inverter pmos
XMpk1d pick1 pick2_d pick1_x VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as its pair
XMpk1e pick1_b pick1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the selector pmos and its wire
XMpk1f pick1_b pick1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nmos for a symmetric edge
XMpk1g pick1_d pick1_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the selector nmos and its wire, last to move
XMpk1h pick1_d pick1_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nmos for a symmetric edge
XMpk2a pick2 toggle_d VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor, minimum size
XMpk2b pick2 pick1_d VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMpk2c pick2_x toggle_d VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the inverter pmos
XMpk2d pick2 pick1_d pick2_x VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as its pair
XMpk2e pick2_b pick2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the selector pmos and its wire
XMpk2f pick2_b pick2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nmos for a symmetric edge
XMpk2g pick2_d pick2_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the selector nmos and its wire, last to move
XMpk2h pick2_d pick2_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nmos for a symmetric edge

* sample window, opens about six gates after the swap has settled and shuts before the recharge
* one slow stage stands in for a chain of twelve inverters, whose ripple after every edge of late
* cost a fifth of the run's time points
XMlt1n late1 late VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow stage, long and weak on its capacitor for about 1 ns
XMlt1p late1 late VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches the nmos edge
XMlt1c VSS late1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 32 fF
XMlt2n late12 late1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ squares the slow edge
XMlt2p late12 late1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nmos for a symmetric edge
XMlt13n late13 late12 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives late13's wire to both recharge stacks
XMlt13p late13 late12 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nmos for a symmetric edge
XMlt14n late14 late13 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the first stage
XMlt14p late14 late13 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nmos for a symmetric edge
XMsmpa sample late VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor, drives sample's wire to both sample switches
XMsmpb sample late14 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as its pair
XMsmpe sample first VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as its pair, no sample while first is high
XMsmpc sample_x late VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ series trio at three times the nmos
XMsmpf sample_y first sample_x VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ as above
XMsmpd sample late14 sample_y VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ as above

* switched-capacitor reference, two capacitors take turns on the sense node
XCs1 sc1 VSS sky130_fd_pr__cap_mim_m3_1 W=7.1 L=7.1 $ 106 fF, with the 65 fF of its drawn wiring sets the current with the divider ratio
XMcon1 sc1 pick1_d sense VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ connects to the sense node for one period
XMcop1 sc1 pick1_b sense VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pmos half for the top of the sawtooth
XMrca1 rc_a1 in_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharge while the reference is high
XMrcb1 rc_b1 late13 rc_a1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starts after the sample switch opens
XMrcc1 sc1 pick1_d rc_b1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only while off the sense node
XMsma1 sc1 pick1_b sm1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ samples the capacitor it has just left
XMsmb1 sm1 sample held VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ after the swap, shut before the recharge starts
XCs2 sc2 VSS sky130_fd_pr__cap_mim_m3_1 W=7.1 L=7.1 $ as XCs1
XMcon2 sc2 pick2_d sense VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ connects to the sense node for one period
XMcop2 sc2 pick2_b sense VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pmos half for the top of the sawtooth
XMrca2 rc_a2 in_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharge while the reference is high
XMrcb2 rc_b2 late13 rc_a2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starts after the sample switch opens
XMrcc2 sc2 pick2_d rc_b2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only while off the sense node
XMsma2 sc2 pick2_b sm2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ samples the capacitor it has just left
XMsmb2 sm2 sample held VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ after the swap, shut before the recharge starts
XMsense sense gate VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 6 at L 2, tt table, same unit as the discharge device

* error amplifier, degenerated pmos pair, integrates into the gate capacitor
* the pair sees held only while the sample window is open and vref otherwise, so the gate moves
* once a cycle, early in the period of the capacitor on the sense node, and the kicks on held
* while it floats never reach it. integrating over the whole cycle spread each step across the
* next sample and made the loop second order
* the gain is fixed for the whole start. the pair's offset current flows all cycle while the
* error is seen only in the window, so every change of gain moved the settled level
XMbias tail_bias IBDTC VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ mirrors IBDTC at 0.4 for 4 uA, gm/ID 9 at L 2, tt table
XMbiasd tail_bias tail_bias VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 5 at L 2, tt table
XMtaila src_a tail_bias VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 uA, twice the bias diode, doubles the slew at ss
XMtailb src_b tail_bias VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 uA, twice the bias diode, doubles the slew at ss
* each source sees only its tail and the resistor, whose kit model is a polynomial in its voltage,
* so the operating point could leave a source at kilovolts. the clamps conduct below ground and
* rule that out
XMclpa src_a VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off clamp, long so it leaks little at ff hot
XMclpb src_b VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as its pair
XRD src_a src_b VSS sky130_fd_pr__res_high_po_0p35 L=120 $ 120 kOhm with the 1.5 pF gate and 8 uA tails, about 0.35 a cycle once out of slew
XMina mirror amp_in src_a VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries its 8 uA tail, lvt for headroom at 0.6 V input
XMsbn sample_b sample VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum size
XMsbp sample_b sample VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos for a symmetric edge
XMhan held sample amp_in VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held to the pair in the window, minimum size on the sampled capacitor
XMhap held sample_b amp_in VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pmos half cancels the nmos charge
XMvan vref sample_b amp_in VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vref to the pair outside the window, minimum size
XMvap vref sample amp_in VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pmos half cancels the nmos charge
XMinb gate vref src_b VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as its pair
XMmira mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 10 at L 2, tt table
XMmirb gate mirror VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as its pair
XMcgate VSS gate VSS VSS sky130_fd_pr__nfet_01v8 L=11 W=16.5 nf=1 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ 1.5 pF, sets the tracking gain of the windowed pair
XMcref VSS vref VSS VSS sky130_fd_pr__nfet_01v8 L=5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.4 pF, keeps the divider still
XR1 VDD vref VSS sky130_fd_pr__res_xhigh_po_0p35 L=16.5 $ two thirds of the divider, 4.8 uA, so the charge of amp_in moves vref by about 10 mV
XR2 vref VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=8.25 $ one third, vref = vdd/3

* start-up preset of the reference loop
* while hold_rst is asserted the sense device is diode-connected and carries the expected sense
* current, so the gate starts near its running value and not where the operating point leaves
* it. the first sample after the release is of a capacitor that sat on the diode, so it is
* blocked: armed clears in the first low phase of IN after the release, first at the next rise,
* and held stays at vref until then, which keeps the amplifier balanced
XMrsbn hold_rst_b hold_rst VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum size
XMrsbp hold_rst_b hold_rst VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos for a symmetric edge
XMpbn pre_d IBDTC pre_s VSS sky130_fd_pr__nfet_01v8 L=2 W=3.9 nf=1 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ IBDTC at 0.98, 9.8 uA, centres the gate between ss and ff
XMpbs pre_s hold_rst VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no current once released
XMpbd pre_d pre_d VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching, stays saturated with the sense node near 1 V
XMpbm pre_o pre_d VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as its pair
XMpbw sense hold_rst_b pre_o VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drops under 10 mV at 10 uA
XMdgn sense hold_rst gate VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode connection, carries only gate charge, minimum size
XMdgp sense hold_rst_b gate VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pmos half cancels the nmos charge at release
XMasn armed_b hold_rst VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ set, twice minimum against the stack
XMaca armed_x late VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear stack, low phase of IN only
XMacc armed_y early armed_x VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
XMacb armed_b hold_rst armed_y VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
XMain armed armed_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum size
XMaip armed armed_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos for a symmetric edge
XMfsn first_b armed VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ set, twice minimum against the stack
XMfca first_x late_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear stack, once late is high, so the sample window is already shut
XMfcb first_b armed first_x VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
XMfin first first_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, minimum size
XMfip first first_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos for a symmetric edge
XMhsn held first vref VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held to vref, minimum size on the 19 fF hold
XMhsp held first_b vref VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pmos half cancels the nmos charge at release
.ends dtc
