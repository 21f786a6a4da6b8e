dtc code sweep, reference and output edges written for dtc_post.py

.include spice/dtc.spice

* supplies, the dtc on its own source so its current can be read
vdtc vdd_dtc 0 {vdd}
vrest vdd 0 {vdd}

* reference at 50 MHz through a kit inverter pair
vref ref_src 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
XRN1 ref_mid ref_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP1 ref_mid ref_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN2 ref ref_mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP2 ref ref_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code: 127 from the operating point for a lead-in of lead cycles, then one step down a cycle
* to 0, each set 15 ns after a reference rise; bit k falls for 2^k cycles in every 2^(k+1),
* and the run ends with the first ramp at code 0
* the reference loop settles to 1 ps in 16 to 19 cycles (dtc_hold, nominal), and the odd and
* even delays are read over the lead-in's last 8 cycles, so those must come after it
.param lead=28
.csparam lead={lead}
.param first_step={(lead-2)*20n+16n}
vc0 d0s 0 pulse({vdd} 0 {first_step} 100p 100p 19.9n 40n 64)
vc1 d1s 0 pulse({vdd} 0 {first_step+1*20n} 100p 100p 39.9n 80n 32)
vc2 d2s 0 pulse({vdd} 0 {first_step+3*20n} 100p 100p 79.9n 160n 16)
vc3 d3s 0 pulse({vdd} 0 {first_step+7*20n} 100p 100p 159.9n 320n 8)
vc4 d4s 0 pulse({vdd} 0 {first_step+15*20n} 100p 100p 319.9n 640n 4)
vc5 d5s 0 pulse({vdd} 0 {first_step+31*20n} 100p 100p 639.9n 1280n 2)
vc6 d6s 0 pulse({vdd} 0 {first_step+63*20n} 100p 100p 1279.9n 2560n 1)
rc0 d0s d0 1k
rc1 d1s d1 1k
rc2 d2s d2 1k
rc3 d3s d3 1k
rc4 d4s d4 1k
rc5 d5s d5 1k
rc6 d6s d6 1k

* load code 8, the design value
vl load_on 0 0
vh load_off 0 {vdd}
rl0 load_on l0 1k
rl1 load_on l1 1k
rl2 load_on l2 1k
rl3 load_off l3 1k

* IBDTC line as the bias block makes it
ibias vdd ibdtc 10u
XB ibdtc ibdtc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xdtc ref out d0 d1 d2 d3 d4 d5 d6 l0 l1 l2 l3 ibdtc vdd_dtc 0 dtc

* load: the phase detector's REFD input stage as drawn in spice/pfd.spice; the rest of the
* detector reaches out only through the input stage and costs five times the run time
XPI1 pfd_in out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNI1 pfd_in out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPI2 pfd_ck pfd_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNI2 pfd_ck pfd_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save v(vdd) v(vdd_dtc) v(ref) v(out) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) i(vdtc)
.save v(xdtc.gate) v(xdtc.src_a) v(xdtc.src_b)

* the output edge must be resolved to a fraction of a picosecond, so the step follows
* a tight truncation limit rather than a fixed count per cycle
.options klu method=trap trtol=0.1
.control
set num_threads=1
let from = (lead - 1) * 20n
let stop = (lead + 126) * 20n + 9n
let to = stop - 49n
tran 20p $&stop 0 200p
meas tran supply_current avg i(vdtc) from=$&from to=$&to
meas tran supply_level avg v(vdd_dtc) from=$&from to=$&to
let power_uw = -supply_current * supply_level * 1e6
print power_uw
set wr_singlescale
set wr_vecnames
wrdata dtc.dat v(vdd) v(ref) v(out) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(xdtc.gate) v(xdtc.src_a) v(xdtc.src_b)
* processor time for the sign-off ledger
shell sh $ROOT/benches/deck_cpu.sh
.endc
.end
