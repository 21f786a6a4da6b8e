.subckt chargepump UP UPB DN DNB T0 T1 T2 T3 T4 RANGE CP_EN IBCP VCALM VOUT VDD VSS

* unit reference, vcalm across the resistor
XMVT vt IBCP VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1x IBCP, 10 uA, gm/ID 9.3 at L 2
XMVIN1 va VCALM vt VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt for vcalm up to 1.1 V at ss, gm/ID 19 at L 1
XMVIN2 vb vr vt VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMVIN1
XMVLA va va VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the pair out of triode at ss, gm/ID 8.4 at L 1
XMVLB vb vb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMVLA
XMVOA vc va VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:4 copy lowers the loop's unity-gain frequency
XMVOB pg vb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:4 copy, output branch
XMVNA vc vc VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output mirror, gm/ID 12.8 at L 2
XMVNB pg vc VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMVNA
XMREF vr pg VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 20 dac units, 20 uA at vcalm 0.95 V, gm/ID 7.8 (L 2 row at equal W/L density)
XRREF vr VSS VSS sky130_fd_pr__res_high_po_0p35 L=48.6 mult=1 $ about 47 kohm, sets ICP 21.0 uA at trim 13, vcalm 0.95 V, tt
XMCPG VDD pg VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 1.7 pF, dominant pole of the reference loop

* trim dac, 1 uA units
XMDF dac pg VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ eight fixed units
XMD0 d0 pg VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, gm/ID 7.8 (L 2 row at equal W/L density)
XMS0 dac T0 d0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch, static
XMD1 d1 pg VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 units
XMS1 dac T1 d1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch, static
XMD2 d2 pg VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 units
XMS2 dac T2 d2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch, static
XMD3 d3 pg VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 units
XMS3 dac T3 d3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch, static
XMD4 d4 pg VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 16 units
XMS4 dac T4 d4 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch, static

* nmos mirror, wide-swing cascode
XMNRC dac vbn y VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode, gm/ID 13.6 at L 0.5 and 39 uA
XMNR y dac VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ area for matching, gm/ID 13.8 (L 2 row at equal W/L density)
XMNR2 y2 dac VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ range half, matches XMNR
XMSR y2 RANGE y VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ range switch, 12 mV at 20 uA
XMNDN yd dac VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ dn source, matches XMNR
XMNDNC dnc vbn yd VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ dn cascode, matches XMNRC
XMNP yp dac VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ feeds the pmos mirror, matches XMNR
XMNPC pz vbn yp VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMNRC
XMVBN vbn pg VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 units
XMVBND vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 4.5 at L 2, leaves about 0.25 V across the mirror

* pmos mirror, wide-swing cascode
XMPRC pz vbp pw VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode, gm/ID 15 at L 0.5
XMPR pw pz VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=160 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ area for matching, gm/ID 12.9 (L 2 row at equal W/L density)
XMPUP uw pz VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=160 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ up source, matches XMPR
XMPUPC upc vbp uw VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ up cascode, matches XMPRC
XMVBP vbp IBCP VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1x IBCP, 10 uA
XMVBPD vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 5 at L 1, leaves 0.22 V across XMPUP at ss for the 1.3 V ceiling

* switch drive
* UPB and DNB only load dummies. Both switch pairs are driven from UP and DN through local chains
* of equal stages, so the window each pair gives VOUT is the input pulse plus one rise delay on both
* sides and does not depend on the skew between a PFD output and its complement.
* Each dump switch takes the stage after its VOUT switch, so VOUT is connected before the dump is
* released. In the other order both switches were off for about 50 ps at turn-on, the cascode
* drains moved by 80 and 200 mV, and a reset-width pulse ended before that charge reached VOUT.
* CP_EN gates UP and DN ahead of the chains, so the stages that drive the switches are unchanged.
* The stages that carry a switch and a dummy are twice the first size, as their gate load is, so
* the edges keep about their first rates.
* A disabled pump steers both sources into the dump node and keeps its mirrors biased, so it
* delivers a few ns after enable.
XMIUGN upg UP upgs VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable gate, stacked pair at twice the inverter width
XMIUGE upgs CP_EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable gate, stacked pair at twice the inverter width
XMIUGP upg UP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable gate, as the inverter pull-up
XMIUGQ upg CP_EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable gate, as the inverter pull-up
XMIUEN upe upg VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge into the chain
XMIUEP upe upg VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the edge into the chain
XMIU1N up1 upe VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drive stage, twice the first, as the switch gates
XMIU1P up1 upe VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drive stage, as XMIU1N
XMIU2N up2 up1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drive stage, as XMIU1N
XMIU2P up2 up1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drive stage, as XMIU1N
XMIU3N up3 up2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ up window against dn window, about 10 ps of lock share per 1 um
XMIU3P up3 up2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drive stage, as XMIU1N
XMIU4N up4 up3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the up dump switch, as XMIU1N
XMIU4P up4 up3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the up dump switch, as XMIU1N
XMIDGN dng DN dngs VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable gate, stacked pair at twice the inverter width
XMIDGE dngs CP_EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable gate, stacked pair at twice the inverter width
XMIDGP dng DN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable gate, as the inverter pull-up
XMIDGQ dng CP_EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable gate, as the inverter pull-up
XMIDEN dne dng VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge into the chain
XMIDEP dne dng VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the edge into the chain
XMID1N dn1 dne VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drive stage, as XMIU1N
XMID1P dn1 dne VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drive stage, as XMIU1N
XMID2N dn2 dn1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drive stage, as XMIU1N
XMID2P dn2 dn1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drive stage, as XMIU1N
XMID3N dn3 dn2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the dn dump switch, as XMIU1N
XMID3P dn3 dn2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the dn dump switch, as XMIU1N
XMIUBN ub UPB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same input load as UP, gate of XMIUGN and XMIUGP
XMIUBP ub UPB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same input load as UP
XMIDBN db DNB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same input load as DN
XMIDBP db DNB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same input load as DN

* dummy gate loads, one pmos and one nmos switch on every stage
XMCU1P VDD up1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XMSUP
XMCU1N VSS up1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as XMSDN
XMCU2 VSS up2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as XMSDN
XMCU2P VDD up2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XMSUD
XMCU4 VSS up4 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as XMSDN
XMCU3 VSS up3 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as XMSDN
XMCD1 VDD dn1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XMSUP
XMCD2 VDD dn2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XMSUP
XMCD1N VSS dn1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as XMSDD
XMCD3 VDD dn3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XMSUP

* steering switches
* A switch pair that differs in threshold leaves dnc (or upc) at two levels, and each pulse moves
* that node's charge between dump and VOUT. The dn pair is lvt so that it stays in triode, where a
* threshold offset moves the node by a few mV instead of one for one.
* Both pairs have about twice their first gate area, and nearly equal areas, because the lock share
* follows the difference of the two areas. Larger pairs moved the share apart between corners.
* The up pair is widened at L 0.15, because at L 0.3 the kit's pmos has a much higher threshold and
* conducts about 8 times less with upc near 1.1 V.
XMSUP VOUT up3 upc VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ up to vout, 1.7 times the first area, near XMSDN's gate area
XMSUD dump up4 upc VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ up to dump, matches XMSUP
XMSDN VOUT dn2 dnc VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ dn from vout, twice the first area, lvt keeps it in triode
XMSDD dump dn3 dnc VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ dn from dump, matches XMSDN

* replica buffer, dump follows vout
* The buffer stays on while CP_EN is low. Switched off, it let dump, upc and dnc float to the rail,
* and the first pulses after enable carried that charge into VOUT.
XMBT bt IBCP VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8x IBCP, 80 uA, twice the largest ICP
XMBIN1 b1 VOUT bt VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt for the 0.6 V floor, gm/ID 17 at L 1
XMBIN2 dump dump bt VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XMBIN1
XMBLA b1 b1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ lvt for the 1.3 V ceiling, gm/ID 11 at L 1
XMBLB dump b1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches XMBLA
XMCD VSS dump VSS VSS sky130_fd_pr__nfet_01v8 L=5 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 1.6 pF, compensation and charge reservoir, a 1 ns pulse moves the dump node by about 10 mV

.ends chargepump
