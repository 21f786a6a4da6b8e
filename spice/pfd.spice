.subckt pfd REFD FB UP UPB DN DNB PHASE_OK VDD VSS

* REFD input, low threshold so a slow edge adds little delay
xui1p u_in REFD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ weak pull-up keeps the threshold low, switch, gm/ID 1.3 at L 0.15 (tt table)
xui1n u_in REFD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pulls down for the compared rising edge, wide for matching, switch, gm/ID 1.1 at L 0.15 (tt table)
xui2p u_ck u_in VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the flop and the sampling delay, switch, gm/ID 1.3 at L 0.15 (tt table)
xui2n u_ck u_in VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the flop and the sampling delay, switch, gm/ID 1.1 at L 0.15 (tt table)

* arm: x rises only while the clock is low and reset is released
xup1 u_x u_ck u_u VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clocked device next to x so reset ending with the clock high cannot re-arm, switch, gm/ID 1.3 at L 0.15 (tt table)
xup2 u_u rst VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on reset, the arming edge is not timed, switch, gm/ID 1.3 at L 0.15 (tt table)
xun1 u_x rst VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ discharges x early in the reset pulse, wide for matching, switch, gm/ID 1.1 at L 0.15 (tt table)

* fire: y falls on the rising clock when armed and stays low until reset
* y has no clock precharge, so a short input pulse cannot end the output before reset; its low
* state is held by charge alone, so the only dc state with both inputs low is the idle one
xup4 u_y u_x VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls y up at reset, sets the output fall and the reset pulse width, switch, gm/ID 1.3 at L 0.15 (tt table)
xun2 u_y u_ck u_v VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ evaluate, two in series, wide for matching, switch, gm/ID 1.1 at L 0.15 (tt table)
xun3 u_v u_x VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ evaluate, two in series, wide for matching, switch, gm/ID 1.1 at L 0.15 (tt table)
xukp u_y u_a VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, holds y high while armed, long so the evaluate stack wins, switch, gm/ID 2.1 at L 0.5 (tt table)

* outputs, the true one through a pass gate, the complement through an inverter that also
* drives the keeper and the lock flop, so the complement lags by a few tens of ps
xua1p u_a u_y VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement path, keeper and lock flop, switch, gm/ID 1.3 at L 0.15 (tt table)
xua1n u_a u_y VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement path, keeper and lock flop, switch, gm/ID 1.1 at L 0.15 (tt table)
xutn u_t VDD u_y VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ passes the output rise, wide for matching, switch, gm/ID 1.1 at L 0.15 (tt table)
xutp u_t VSS u_y VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ passes the output fall, wide for matching, switch, gm/ID 1.3 at L 0.15 (tt table)
xuo1p UP u_t VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives a pump input and 4 fF of wire, wide for matching, switch, gm/ID 1.3 at L 0.15 (tt table)
xuo1n UP u_t VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a pump input and 4 fF of wire, wide for matching, switch, gm/ID 1.1 at L 0.15 (tt table)
xuo2p UPB u_a VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the true output, switch, gm/ID 1.3 at L 0.15 (tt table)
xuo2n UPB u_a VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the true output, switch, gm/ID 1.1 at L 0.15 (tt table)

* sampling trigger, set by the rising input and cleared by the sampling clock, so the delay
* below runs its full length even when the input pulse is shorter (FB is one CLK period)
xusp1 u_sx u_ck u_su VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ arms only while the input is low, minimum, switch, gm/ID 1.3 at L 0.15 (tt table)
xusp2 u_su u_sck VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ and the sampling clock is low, minimum, switch, gm/ID 1.3 at L 0.15 (tt table)
xusn1 u_sx u_sck VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clears on the sampling clock, minimum, switch, gm/ID 1.1 at L 0.15 (tt table)
xusp3 u_sy u_sx VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ restores the trigger, minimum, switch, gm/ID 1.3 at L 0.15 (tt table)
xusn2 u_sy u_ck u_sv VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fires on the rising input, two in series, switch, gm/ID 1.1 at L 0.15 (tt table)
xusn3 u_sv u_sx VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fires on the rising input, two in series, switch, gm/ID 1.1 at L 0.15 (tt table)
xuskp u_sy u_sa VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, long so the stack wins, switch, gm/ID 2.1 at L 0.5 (tt table)
xusap u_sa u_sy VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, switch, gm/ID 1.3 at L 0.15 (tt table)
xusan u_sa u_sy VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, switch, gm/ID 1.1 at L 0.15 (tt table)

* lock sampling about 1 ns after the edge, set by a poly resistor and a mim capacitor
xud1p u_d1 u_sa VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, the resistor dominates, switch, gm/ID 1.3 at L 0.15 (tt table)
xud1n u_d1 u_sa VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the resistor dominates, switch, gm/ID 1.1 at L 0.15 (tt table)
xur u_d1 u_d2 VSS sky130_fd_pr__res_high_po_0p35 l=11 $ about 12 kOhm, with the capacitor a time constant near 1 ns
xuc u_d2 VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 $ 72 fF, spreads less over corners than a gate chain
xud3p u_sck u_d2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, sampling clock, switch, gm/ID 1.3 at L 0.15 (tt table)
xud3n u_sck u_d2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, sampling clock, switch, gm/ID 1.1 at L 0.15 (tt table)

* lock flop, samples the output on the sampling clock
xufi1p xuf_cb u_sck VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clock buffer, minimum, switch, gm/ID 1.3 at L 0.15 (tt table)
xufi1n xuf_cb u_sck VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clock buffer, minimum, switch, gm/ID 1.1 at L 0.15 (tt table)
xufi2p xuf_c xuf_cb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clock buffer, minimum, switch, gm/ID 1.3 at L 0.15 (tt table)
xufi2n xuf_c xuf_cb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clock buffer, minimum, switch, gm/ID 1.1 at L 0.15 (tt table)
xuft1n xuf_m xuf_cb u_a VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master gate, minimum, switch, gm/ID 1.1 at L 0.15 (tt table)
xuft1p xuf_m xuf_c u_a VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master gate, minimum, switch, gm/ID 1.3 at L 0.15 (tt table)
xufi3p xuf_mb xuf_m VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master, minimum, switch, gm/ID 1.3 at L 0.15 (tt table)
xufi3n xuf_mb xuf_m VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master, minimum, switch, gm/ID 1.1 at L 0.15 (tt table)
xufi4p xuf_mf xuf_mb VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper, long so the gate wins, switch, gm/ID 2.1 at L 0.5 (tt table)
xufi4n xuf_mf xuf_mb VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper, long so the gate wins, switch, gm/ID 1.2 at L 0.5 (tt table)
xuft2n xuf_m xuf_c xuf_mf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master feedback gate, minimum, switch, gm/ID 1.1 at L 0.15 (tt table)
xuft2p xuf_m xuf_cb xuf_mf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master feedback gate, minimum, switch, gm/ID 1.3 at L 0.15 (tt table)
xuft3n xuf_s xuf_c xuf_mb VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave gate, minimum, switch, gm/ID 1.1 at L 0.15 (tt table)
xuft3p xuf_s xuf_cb xuf_mb VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave gate, minimum, switch, gm/ID 1.3 at L 0.15 (tt table)
xufi5p u_q xuf_s VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave, minimum, switch, gm/ID 1.3 at L 0.15 (tt table)
xufi5n u_q xuf_s VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave, minimum, switch, gm/ID 1.1 at L 0.15 (tt table)
xufi6p xuf_sf u_q VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper, long so the gate wins, switch, gm/ID 2.1 at L 0.5 (tt table)
xufi6n xuf_sf u_q VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper, long so the gate wins, switch, gm/ID 1.2 at L 0.5 (tt table)
xuft4n xuf_s xuf_cb xuf_sf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave feedback gate, minimum, switch, gm/ID 1.1 at L 0.15 (tt table)
xuft4p xuf_s xuf_c xuf_sf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave feedback gate, minimum, switch, gm/ID 1.3 at L 0.15 (tt table)

* FB input, low threshold so a slow edge adds little delay
xdi1p d_in FB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ weak pull-up keeps the threshold low, switch, gm/ID 1.3 at L 0.15 (tt table)
xdi1n d_in FB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pulls down for the compared rising edge, wide for matching, switch, gm/ID 1.1 at L 0.15 (tt table)
xdi2p d_ck d_in VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the flop and the sampling delay, switch, gm/ID 1.3 at L 0.15 (tt table)
xdi2n d_ck d_in VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the flop and the sampling delay, switch, gm/ID 1.1 at L 0.15 (tt table)

* arm: x rises only while the clock is low and reset is released
xdp1 d_x d_ck d_u VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clocked device next to x so reset ending with the clock high cannot re-arm, switch, gm/ID 1.3 at L 0.15 (tt table)
xdp2 d_u rst VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on reset, the arming edge is not timed, switch, gm/ID 1.3 at L 0.15 (tt table)
xdn1 d_x rst VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ discharges x early in the reset pulse, wide for matching, switch, gm/ID 1.1 at L 0.15 (tt table)

* fire: y falls on the rising clock when armed and stays low until reset
* y has no clock precharge, so a short input pulse cannot end the output before reset; its low
* state is held by charge alone, so the only dc state with both inputs low is the idle one
xdp4 d_y d_x VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls y up at reset, sets the output fall and the reset pulse width, switch, gm/ID 1.3 at L 0.15 (tt table)
xdn2 d_y d_ck d_v VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ evaluate, two in series, wide for matching, switch, gm/ID 1.1 at L 0.15 (tt table)
xdn3 d_v d_x VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ evaluate, two in series, wide for matching, switch, gm/ID 1.1 at L 0.15 (tt table)
xdkp d_y d_a VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, holds y high while armed, long so the evaluate stack wins, switch, gm/ID 2.1 at L 0.5 (tt table)

* outputs, the true one through a pass gate, the complement through an inverter that also
* drives the keeper and the lock flop, so the complement lags by a few tens of ps
xda1p d_a d_y VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement path, keeper and lock flop, switch, gm/ID 1.3 at L 0.15 (tt table)
xda1n d_a d_y VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement path, keeper and lock flop, switch, gm/ID 1.1 at L 0.15 (tt table)
xdtn d_t VDD d_y VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ passes the output rise, wide for matching, switch, gm/ID 1.1 at L 0.15 (tt table)
xdtp d_t VSS d_y VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ passes the output fall, wide for matching, switch, gm/ID 1.3 at L 0.15 (tt table)
xdo1p DN d_t VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives a pump input and 4 fF of wire, wide for matching, switch, gm/ID 1.3 at L 0.15 (tt table)
xdo1n DN d_t VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a pump input and 4 fF of wire, wide for matching, switch, gm/ID 1.1 at L 0.15 (tt table)
xdo2p DNB d_a VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the true output, switch, gm/ID 1.3 at L 0.15 (tt table)
xdo2n DNB d_a VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the true output, switch, gm/ID 1.1 at L 0.15 (tt table)

* sampling trigger, set by the rising input and cleared by the sampling clock, so the delay
* below runs its full length even when the input pulse is shorter (FB is one CLK period)
xdsp1 d_sx d_ck d_su VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ arms only while the input is low, minimum, switch, gm/ID 1.3 at L 0.15 (tt table)
xdsp2 d_su d_sck VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ and the sampling clock is low, minimum, switch, gm/ID 1.3 at L 0.15 (tt table)
xdsn1 d_sx d_sck VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clears on the sampling clock, minimum, switch, gm/ID 1.1 at L 0.15 (tt table)
xdsp3 d_sy d_sx VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ restores the trigger, minimum, switch, gm/ID 1.3 at L 0.15 (tt table)
xdsn2 d_sy d_ck d_sv VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fires on the rising input, two in series, switch, gm/ID 1.1 at L 0.15 (tt table)
xdsn3 d_sv d_sx VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fires on the rising input, two in series, switch, gm/ID 1.1 at L 0.15 (tt table)
xdskp d_sy d_sa VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, long so the stack wins, switch, gm/ID 2.1 at L 0.5 (tt table)
xdsap d_sa d_sy VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, switch, gm/ID 1.3 at L 0.15 (tt table)
xdsan d_sa d_sy VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, switch, gm/ID 1.1 at L 0.15 (tt table)

* lock sampling about 1 ns after the edge, set by a poly resistor and a mim capacitor
xdd1p d_d1 d_sa VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, the resistor dominates, switch, gm/ID 1.3 at L 0.15 (tt table)
xdd1n d_d1 d_sa VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the resistor dominates, switch, gm/ID 1.1 at L 0.15 (tt table)
xdr d_d1 d_d2 VSS sky130_fd_pr__res_high_po_0p35 l=11 $ about 12 kOhm, with the capacitor a time constant near 1 ns
xdc d_d2 VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 $ 72 fF, spreads less over corners than a gate chain
xdd3p d_sck d_d2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, sampling clock, switch, gm/ID 1.3 at L 0.15 (tt table)
xdd3n d_sck d_d2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, sampling clock, switch, gm/ID 1.1 at L 0.15 (tt table)

* lock flop, samples the output on the sampling clock
xdfi1p xdf_cb d_sck VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clock buffer, minimum, switch, gm/ID 1.3 at L 0.15 (tt table)
xdfi1n xdf_cb d_sck VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clock buffer, minimum, switch, gm/ID 1.1 at L 0.15 (tt table)
xdfi2p xdf_c xdf_cb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clock buffer, minimum, switch, gm/ID 1.3 at L 0.15 (tt table)
xdfi2n xdf_c xdf_cb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clock buffer, minimum, switch, gm/ID 1.1 at L 0.15 (tt table)
xdft1n xdf_m xdf_cb d_a VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master gate, minimum, switch, gm/ID 1.1 at L 0.15 (tt table)
xdft1p xdf_m xdf_c d_a VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master gate, minimum, switch, gm/ID 1.3 at L 0.15 (tt table)
xdfi3p xdf_mb xdf_m VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master, minimum, switch, gm/ID 1.3 at L 0.15 (tt table)
xdfi3n xdf_mb xdf_m VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master, minimum, switch, gm/ID 1.1 at L 0.15 (tt table)
xdfi4p xdf_mf xdf_mb VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper, long so the gate wins, switch, gm/ID 2.1 at L 0.5 (tt table)
xdfi4n xdf_mf xdf_mb VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper, long so the gate wins, switch, gm/ID 1.2 at L 0.5 (tt table)
xdft2n xdf_m xdf_c xdf_mf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master feedback gate, minimum, switch, gm/ID 1.1 at L 0.15 (tt table)
xdft2p xdf_m xdf_cb xdf_mf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master feedback gate, minimum, switch, gm/ID 1.3 at L 0.15 (tt table)
xdft3n xdf_s xdf_c xdf_mb VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave gate, minimum, switch, gm/ID 1.1 at L 0.15 (tt table)
xdft3p xdf_s xdf_cb xdf_mb VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave gate, minimum, switch, gm/ID 1.3 at L 0.15 (tt table)
xdfi5p d_q xdf_s VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave, minimum, switch, gm/ID 1.3 at L 0.15 (tt table)
xdfi5n d_q xdf_s VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave, minimum, switch, gm/ID 1.1 at L 0.15 (tt table)
xdfi6p xdf_sf d_q VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper, long so the gate wins, switch, gm/ID 2.1 at L 0.5 (tt table)
xdfi6n xdf_sf d_q VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper, long so the gate wins, switch, gm/ID 1.2 at L 0.5 (tt table)
xdft4n xdf_s xdf_cb xdf_sf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave feedback gate, minimum, switch, gm/ID 1.1 at L 0.15 (tt table)
xdft4p xdf_s xdf_c xdf_sf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave feedback gate, minimum, switch, gm/ID 1.3 at L 0.15 (tt table)

* reset when both y are low, split stacks so both inputs see the same delay
xr0pa1 xr0_s1 u_y VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives four reset gates, switch, gm/ID 1.3 at L 0.15 (tt table)
xr0pb1 rst d_y xr0_s1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives four reset gates, switch, gm/ID 1.3 at L 0.15 (tt table)
xr0pb2 xr0_s2 d_y VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives four reset gates, switch, gm/ID 1.3 at L 0.15 (tt table)
xr0pa2 rst u_y xr0_s2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives four reset gates, switch, gm/ID 1.3 at L 0.15 (tt table)
xr0na rst u_y VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four reset gates, switch, gm/ID 1.1 at L 0.15 (tt table)
xr0nb rst d_y VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four reset gates, switch, gm/ID 1.1 at L 0.15 (tt table)
xrc rst VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 $ 50 fF, reset near 285 ps at tt so the pump's cascode drains settle within the pulses at lock

* lock flag
xokpa xok_s u_q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives logic, switch, gm/ID 1.3 at L 0.15 (tt table)
xokpb PHASE_OK d_q xok_s VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives logic, switch, gm/ID 1.3 at L 0.15 (tt table)
xokna PHASE_OK u_q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives logic, switch, gm/ID 1.1 at L 0.15 (tt table)
xoknb PHASE_OK d_q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives logic, switch, gm/ID 1.1 at L 0.15 (tt table)
.ends pfd
