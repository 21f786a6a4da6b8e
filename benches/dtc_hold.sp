dtc held code 127 and supply steps, reference and output edges written for dtc_post.py

.include spice/dtc.spice

* supplies, the dtc on its own source; code 127 is held from the operating point for 43
* cycles, then both step 10 mV up and 10 mV down, 12 cycles each and 6 ns after a reference
* rise, so the next ramp is the first one on the new supply; they return to nominal for the
* last 14 cycles, at the loop's code and load code
vdtc vdd_dtc 0 pwl(0 {vdd} 847n {vdd} 847.1n {vdd+0.01} 1.087u {vdd+0.01} 1.0871u {vdd-0.01} 1.327u {vdd-0.01} 1.3271u {vdd})
vrest vdd 0 pwl(0 {vdd} 847n {vdd} 847.1n {vdd+0.01} 1.087u {vdd+0.01} 1.0871u {vdd-0.01} 1.327u {vdd-0.01} 1.3271u {vdd})

* reference at 50 MHz through a kit inverter pair
vref ref_src 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
XRN1 ref_mid ref_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP1 ref_mid ref_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN2 ref ref_mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP2 ref ref_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code 127 on the supply from the start, through the same 1k as the sweep, then code 0 and
* load code 0 set 15 ns after the reference rise that follows the return to nominal
vcode code 0 pwl(0 {vdd} 847n {vdd} 847.1n {vdd+0.01} 1.087u {vdd+0.01} 1.0871u {vdd-0.01} 1.327u {vdd-0.01} 1.3271u {vdd} 1.336u {vdd} 1.3361u 0)
rc0 code d0 1k
rc1 code d1 1k
rc2 code d2 1k
rc3 code d3 1k
rc4 code d4 1k
rc5 code d5 1k
rc6 code d6 1k

* load code 8, the design value, then 0
vl load_on 0 0
vh load_off 0 pwl(0 {vdd} 1.336u {vdd} 1.3361u 0)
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
tran 20p 1.629u 0 200p
set wr_singlescale
set wr_vecnames
wrdata dtc_hold.dat v(vdd) v(ref) v(out) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(xdtc.gate) v(xdtc.src_a) v(xdtc.src_b)
* processor time for the sign-off ledger
shell sh $ROOT/benches/deck_cpu.sh
.endc
.end
