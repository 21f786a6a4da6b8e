.subckt divider CLK P0 P1 P2 P3 E FB RESETB VDD VSS
* reset, active low, forces every flop output node high so q, e and FB are low
xir1p rstn RESETB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small, static control, switch, gm/ID 1.3 at L 0.15 (tt table)
xir1n rstn RESETB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, static control, switch, gm/ID 1.1 at L 0.15 (tt table)
xir2p rb rstn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the reset gates of three cells, switch, gm/ID 1.3 at L 0.15 (tt table)
xir2n rb rstn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the reset gates of three cells, switch, gm/ID 1.1 at L 0.15 (tt table)

* range extension: with E low the last cell is held in reset and cell 2 sees a constant mod input
xiepa rb3n RESETB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, static control, switch, gm/ID 1.3 at L 0.15 (tt table)
xiepb rb3n E VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, static control, switch, gm/ID 1.3 at L 0.15 (tt table)
xiena rb3n RESETB xie_s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, static control, switch, gm/ID 1.1 at L 0.15 (tt table)
xienb xie_s E VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, static control, switch, gm/ID 1.1 at L 0.15 (tt table)
xie2p rb3 rb3n VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small, static control, switch, gm/ID 1.3 at L 0.15 (tt table)
xie2n rb3 rb3n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, static control, switch, gm/ID 1.1 at L 0.15 (tt table)
ximpa c2_m c3_se VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, mod input settles within a cell period, switch, gm/ID 1.3 at L 0.15 (tt table)
ximpb c2_m E VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, mod input settles within a cell period, switch, gm/ID 1.3 at L 0.15 (tt table)
ximna c2_m c3_se xim_s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, mod input settles within a cell period, switch, gm/ID 1.1 at L 0.15 (tt table)
ximnb xim_s E VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, mod input settles within a cell period, switch, gm/ID 1.1 at L 0.15 (tt table)

* cell 0, at the full input rate
x0ap1 x0a_x CLK x0a_u VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clocked pull-up next to the node so no charge is shared while the clock is high, switch, gm/ID 1.3 at L 0.15 (tt table)
x0ap2 x0a_u c0_sp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input pull-up, as wide as its series device, switch, gm/ID 1.3 at L 0.15 (tt table)
x0ap3 x0a_u c0_hb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input pull-up, as wide as its series device, switch, gm/ID 1.3 at L 0.15 (tt table)
x0an1 x0a_x c0_sp x0a_v VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pull-down, two in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x0an2 x0a_v c0_hb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pull-down, two in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x0ap4 x0a_y CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, kept small so the precharge is slower than the clock fall, switch, gm/ID 1.3 at L 0.15 (tt table)
x0an3 x0a_y x0a_x x0a_w VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ evaluate, wide so the output dip at the rising clock stays short, switch, gm/ID 1.1 at L 0.15 (tt table)
x0an4 x0a_w CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ evaluate, wide so the output dip at the rising clock stays short, switch, gm/ID 1.1 at L 0.15 (tt table)
x0ap5 c0_sp x0a_y VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output pull-up, switch, gm/ID 1.3 at L 0.15 (tt table)
x0an5 c0_sp x0a_y x0a_z VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output pull-down, three in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x0an6 x0a_z CLK x0a_r VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output pull-down, three in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x0an7 x0a_r rb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output pull-down, three in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x0ap6 c0_sp rb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset pull-up, minimum width, switch, gm/ID 1.3 at L 0.15 (tt table)
x0ak c0_sp c0_q VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper restores the charge shared at the falling clock, gm/ID 2.1 at L 0.5 (tt table)
x0bp1 x0b_x CLK x0b_u VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clocked pull-up next to the node so no charge is shared while the clock is high, switch, gm/ID 1.3 at L 0.15 (tt table)
x0bp2 x0b_u c1_e VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input pull-up, as wide as its series device, switch, gm/ID 1.3 at L 0.15 (tt table)
x0bp3 x0b_u c0_q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input pull-up, as wide as its series device, switch, gm/ID 1.3 at L 0.15 (tt table)
x0bn1 x0b_x c1_e x0b_v VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pull-down, two in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x0bn2 x0b_v c0_q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pull-down, two in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x0bp4 x0b_y CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, kept small so the precharge is slower than the clock fall, switch, gm/ID 1.3 at L 0.15 (tt table)
x0bn3 x0b_y x0b_x x0b_w VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ evaluate, wide so the output dip at the rising clock stays short, switch, gm/ID 1.1 at L 0.15 (tt table)
x0bn4 x0b_w CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ evaluate, wide so the output dip at the rising clock stays short, switch, gm/ID 1.1 at L 0.15 (tt table)
x0bp5 c0_se x0b_y VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output pull-up, switch, gm/ID 1.3 at L 0.15 (tt table)
x0bn5 c0_se x0b_y x0b_z VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output pull-down, three in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x0bn6 x0b_z CLK x0b_r VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output pull-down, three in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x0bn7 x0b_r rb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output pull-down, three in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x0bp6 c0_se rb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset pull-up, minimum width, switch, gm/ID 1.3 at L 0.15 (tt table)
x0bk c0_se c0_e VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper restores the charge shared at the falling clock, gm/ID 2.1 at L 0.5 (tt table)
x0qp c0_q c0_sp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static copy of the state, clocks the next cell, switch, gm/ID 1.3 at L 0.15 (tt table)
x0qn c0_q c0_sp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static copy of the state, clocks the next cell, switch, gm/ID 1.1 at L 0.15 (tt table)
x0ep c0_e c0_se VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mod output, light load, switch, gm/ID 1.3 at L 0.15 (tt table)
x0en c0_e c0_se VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mod output, light load, switch, gm/ID 1.1 at L 0.15 (tt table)
x0hpa c0_hb c0_e VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ swallow enable, settles in the low half, switch, gm/ID 1.3 at L 0.15 (tt table)
x0hpb c0_hb P0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ swallow enable, settles in the low half, switch, gm/ID 1.3 at L 0.15 (tt table)
x0hna c0_hb c0_e x0h_s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ swallow enable, settles in the low half, switch, gm/ID 1.1 at L 0.15 (tt table)
x0hnb x0h_s P0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ swallow enable, settles in the low half, switch, gm/ID 1.1 at L 0.15 (tt table)

* cell 1
x1ap1 x1a_x c0_q x1a_u VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clocked pull-up next to the node so no charge is shared while the clock is high, switch, gm/ID 1.3 at L 0.15 (tt table)
x1ap2 x1a_u c1_sp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input pull-up, as wide as its series device, switch, gm/ID 1.3 at L 0.15 (tt table)
x1ap3 x1a_u c1_hb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input pull-up, as wide as its series device, switch, gm/ID 1.3 at L 0.15 (tt table)
x1an1 x1a_x c1_sp x1a_v VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input pull-down, two in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x1an2 x1a_v c1_hb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input pull-down, two in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x1ap4 x1a_y c0_q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge, kept small so the precharge is slower than the clock fall, switch, gm/ID 1.3 at L 0.15 (tt table)
x1an3 x1a_y x1a_x x1a_w VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ evaluate, wide so the output dip at the rising clock stays short, switch, gm/ID 1.1 at L 0.15 (tt table)
x1an4 x1a_w c0_q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ evaluate, wide so the output dip at the rising clock stays short, switch, gm/ID 1.1 at L 0.15 (tt table)
x1ap5 c1_sp x1a_y VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-up, switch, gm/ID 1.3 at L 0.15 (tt table)
x1an5 c1_sp x1a_y x1a_z VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down, three in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x1an6 x1a_z c0_q x1a_r VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down, three in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x1an7 x1a_r rb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down, three in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x1ap6 c1_sp rb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset pull-up, minimum width, switch, gm/ID 1.3 at L 0.15 (tt table)
x1ak c1_sp c1_q VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper restores the charge shared at the falling clock, gm/ID 2.1 at L 0.5 (tt table)
x1bp1 x1b_x c0_q x1b_u VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clocked pull-up next to the node so no charge is shared while the clock is high, switch, gm/ID 1.3 at L 0.15 (tt table)
x1bp2 x1b_u c2_e VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input pull-up, as wide as its series device, switch, gm/ID 1.3 at L 0.15 (tt table)
x1bp3 x1b_u c1_q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input pull-up, as wide as its series device, switch, gm/ID 1.3 at L 0.15 (tt table)
x1bn1 x1b_x c2_e x1b_v VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input pull-down, two in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x1bn2 x1b_v c1_q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input pull-down, two in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x1bp4 x1b_y c0_q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge, kept small so the precharge is slower than the clock fall, switch, gm/ID 1.3 at L 0.15 (tt table)
x1bn3 x1b_y x1b_x x1b_w VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ evaluate, wide so the output dip at the rising clock stays short, switch, gm/ID 1.1 at L 0.15 (tt table)
x1bn4 x1b_w c0_q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ evaluate, wide so the output dip at the rising clock stays short, switch, gm/ID 1.1 at L 0.15 (tt table)
x1bp5 c1_se x1b_y VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-up, switch, gm/ID 1.3 at L 0.15 (tt table)
x1bn5 c1_se x1b_y x1b_z VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down, three in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x1bn6 x1b_z c0_q x1b_r VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down, three in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x1bn7 x1b_r rb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down, three in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x1bp6 c1_se rb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset pull-up, minimum width, switch, gm/ID 1.3 at L 0.15 (tt table)
x1bk c1_se c1_e VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper restores the charge shared at the falling clock, gm/ID 2.1 at L 0.5 (tt table)
x1qp c1_q c1_sp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ static copy of the state, clocks the next cell, switch, gm/ID 1.3 at L 0.15 (tt table)
x1qn c1_q c1_sp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static copy of the state, clocks the next cell, switch, gm/ID 1.1 at L 0.15 (tt table)
x1ep c1_e c1_se VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mod output, light load, switch, gm/ID 1.3 at L 0.15 (tt table)
x1en c1_e c1_se VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mod output, light load, switch, gm/ID 1.1 at L 0.15 (tt table)
x1hpa c1_hb c1_e VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ swallow enable, settles in the low half, switch, gm/ID 1.3 at L 0.15 (tt table)
x1hpb c1_hb P1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ swallow enable, settles in the low half, switch, gm/ID 1.3 at L 0.15 (tt table)
x1hna c1_hb c1_e x1h_s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ swallow enable, settles in the low half, switch, gm/ID 1.1 at L 0.15 (tt table)
x1hnb x1h_s P1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ swallow enable, settles in the low half, switch, gm/ID 1.1 at L 0.15 (tt table)

* cell 2
x2ap1 x2a_x c1_q x2a_u VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clocked pull-up next to the node so no charge is shared while the clock is high, switch, gm/ID 1.3 at L 0.15 (tt table)
x2ap2 x2a_u c2_sp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input pull-up, as wide as its series device, switch, gm/ID 1.3 at L 0.15 (tt table)
x2ap3 x2a_u c2_hb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input pull-up, as wide as its series device, switch, gm/ID 1.3 at L 0.15 (tt table)
x2an1 x2a_x c2_sp x2a_v VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input pull-down, two in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x2an2 x2a_v c2_hb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input pull-down, two in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x2ap4 x2a_y c1_q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge, kept small so the precharge is slower than the clock fall, switch, gm/ID 1.3 at L 0.15 (tt table)
x2an3 x2a_y x2a_x x2a_w VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ evaluate, wide so the output dip at the rising clock stays short, switch, gm/ID 1.1 at L 0.15 (tt table)
x2an4 x2a_w c1_q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ evaluate, wide so the output dip at the rising clock stays short, switch, gm/ID 1.1 at L 0.15 (tt table)
x2ap5 c2_sp x2a_y VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-up, switch, gm/ID 1.3 at L 0.15 (tt table)
x2an5 c2_sp x2a_y x2a_z VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down, three in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x2an6 x2a_z c1_q x2a_r VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down, three in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x2an7 x2a_r rb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down, three in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x2ap6 c2_sp rb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset pull-up, minimum width, switch, gm/ID 1.3 at L 0.15 (tt table)
x2ak c2_sp c2_q VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper restores the charge shared at the falling clock, gm/ID 2.1 at L 0.5 (tt table)
x2bp1 x2b_x c1_q x2b_u VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clocked pull-up next to the node so no charge is shared while the clock is high, switch, gm/ID 1.3 at L 0.15 (tt table)
x2bp2 x2b_u c2_m VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input pull-up, as wide as its series device, switch, gm/ID 1.3 at L 0.15 (tt table)
x2bp3 x2b_u c2_q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input pull-up, as wide as its series device, switch, gm/ID 1.3 at L 0.15 (tt table)
x2bn1 x2b_x c2_m x2b_v VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input pull-down, two in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x2bn2 x2b_v c2_q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input pull-down, two in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x2bp4 x2b_y c1_q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge, kept small so the precharge is slower than the clock fall, switch, gm/ID 1.3 at L 0.15 (tt table)
x2bn3 x2b_y x2b_x x2b_w VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ evaluate, wide so the output dip at the rising clock stays short, switch, gm/ID 1.1 at L 0.15 (tt table)
x2bn4 x2b_w c1_q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ evaluate, wide so the output dip at the rising clock stays short, switch, gm/ID 1.1 at L 0.15 (tt table)
x2bp5 c2_se x2b_y VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-up, switch, gm/ID 1.3 at L 0.15 (tt table)
x2bn5 c2_se x2b_y x2b_z VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down, three in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x2bn6 x2b_z c1_q x2b_r VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down, three in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x2bn7 x2b_r rb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down, three in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x2bp6 c2_se rb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset pull-up, minimum width, switch, gm/ID 1.3 at L 0.15 (tt table)
x2bk c2_se c2_e VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper restores the charge shared at the falling clock, gm/ID 2.1 at L 0.5 (tt table)
x2qp c2_q c2_sp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ static copy of the state, clocks the next cell, switch, gm/ID 1.3 at L 0.15 (tt table)
x2qn c2_q c2_sp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static copy of the state, clocks the next cell, switch, gm/ID 1.1 at L 0.15 (tt table)
x2ep c2_e c2_se VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mod output, light load, switch, gm/ID 1.3 at L 0.15 (tt table)
x2en c2_e c2_se VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mod output, light load, switch, gm/ID 1.1 at L 0.15 (tt table)
x2hpa c2_hb c2_e VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ swallow enable, settles in the low half, switch, gm/ID 1.3 at L 0.15 (tt table)
x2hpb c2_hb P2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ swallow enable, settles in the low half, switch, gm/ID 1.3 at L 0.15 (tt table)
x2hna c2_hb c2_e x2h_s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ swallow enable, settles in the low half, switch, gm/ID 1.1 at L 0.15 (tt table)
x2hnb x2h_s P2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ swallow enable, settles in the low half, switch, gm/ID 1.1 at L 0.15 (tt table)

* cell 3
x3ap1 x3a_x c2_q x3a_u VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clocked pull-up next to the node so no charge is shared while the clock is high, switch, gm/ID 1.3 at L 0.15 (tt table)
x3ap2 x3a_u c3_sp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input pull-up, as wide as its series device, switch, gm/ID 1.3 at L 0.15 (tt table)
x3ap3 x3a_u c3_hb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input pull-up, as wide as its series device, switch, gm/ID 1.3 at L 0.15 (tt table)
x3an1 x3a_x c3_sp x3a_v VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input pull-down, two in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x3an2 x3a_v c3_hb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input pull-down, two in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x3ap4 x3a_y c2_q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge, kept small so the precharge is slower than the clock fall, switch, gm/ID 1.3 at L 0.15 (tt table)
x3an3 x3a_y x3a_x x3a_w VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ evaluate, wide so the output dip at the rising clock stays short, switch, gm/ID 1.1 at L 0.15 (tt table)
x3an4 x3a_w c2_q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ evaluate, wide so the output dip at the rising clock stays short, switch, gm/ID 1.1 at L 0.15 (tt table)
x3ap5 c3_sp x3a_y VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-up, switch, gm/ID 1.3 at L 0.15 (tt table)
x3an5 c3_sp x3a_y x3a_z VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down, three in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x3an6 x3a_z c2_q x3a_r VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down, three in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x3an7 x3a_r rb3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down, three in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x3ap6 c3_sp rb3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset pull-up, minimum width, switch, gm/ID 1.3 at L 0.15 (tt table)
x3ak c3_sp c3_q VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper restores the charge shared at the falling clock, gm/ID 2.1 at L 0.5 (tt table)
x3bp1 x3b_x c2_q x3b_u VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clocked pull-up next to the node so no charge is shared while the clock is high, switch, gm/ID 1.3 at L 0.15 (tt table)
x3bp2 x3b_u c3_q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input pull-up, as wide as its series device, switch, gm/ID 1.3 at L 0.15 (tt table)
x3bn1 x3b_x c3_q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ input pull-down, switch, gm/ID 1.1 at L 0.15 (tt table)
x3bp4 x3b_y c2_q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge, kept small so the precharge is slower than the clock fall, switch, gm/ID 1.3 at L 0.15 (tt table)
x3bn3 x3b_y x3b_x x3b_w VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ evaluate, wide so the output dip at the rising clock stays short, switch, gm/ID 1.1 at L 0.15 (tt table)
x3bn4 x3b_w c2_q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ evaluate, wide so the output dip at the rising clock stays short, switch, gm/ID 1.1 at L 0.15 (tt table)
x3bp5 c3_se x3b_y VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-up, switch, gm/ID 1.3 at L 0.15 (tt table)
x3bn5 c3_se x3b_y x3b_z VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down, three in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x3bn6 x3b_z c2_q x3b_r VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down, three in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x3bn7 x3b_r rb3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down, three in series, switch, gm/ID 1.1 at L 0.15 (tt table)
x3bp6 c3_se rb3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset pull-up, minimum width, switch, gm/ID 1.3 at L 0.15 (tt table)
x3bk c3_se c3_e VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper restores the charge shared at the falling clock, gm/ID 2.1 at L 0.5 (tt table)
x3qp c3_q c3_sp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ static copy of the state, clocks the next cell, switch, gm/ID 1.3 at L 0.15 (tt table)
x3qn c3_q c3_sp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static copy of the state, clocks the next cell, switch, gm/ID 1.1 at L 0.15 (tt table)
x3ep c3_e c3_se VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mod output, light load, switch, gm/ID 1.3 at L 0.15 (tt table)
x3en c3_e c3_se VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mod output, light load, switch, gm/ID 1.1 at L 0.15 (tt table)
x3hpa c3_hb c3_e VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ swallow enable, settles in the low half, switch, gm/ID 1.3 at L 0.15 (tt table)
x3hpb c3_hb P3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ swallow enable, settles in the low half, switch, gm/ID 1.3 at L 0.15 (tt table)
x3hna c3_hb c3_e x3h_s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ swallow enable, settles in the low half, switch, gm/ID 1.1 at L 0.15 (tt table)
x3hnb x3h_s P3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ swallow enable, settles in the low half, switch, gm/ID 1.1 at L 0.15 (tt table)

* output, one input period wide, rising one flop delay after CLK
xo1p fbn c0_e VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 3, switch, gm/ID 1.3 at L 0.15 (tt table)
xo1n fbn c0_e VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 3, switch, gm/ID 1.1 at L 0.15 (tt table)
xo2p FB fbn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the pfd, the fb-domain logic and 12 fF of wire, switch, gm/ID 1.3 at L 0.15 (tt table)
xo2n FB fbn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pfd, the fb-domain logic and 12 fF of wire, switch, gm/ID 1.1 at L 0.15 (tt table)
.ends divider
