dtc range from held codes 0 and 127, reference and output edges written for dtc_post.py

.include spice/dtc.spice

* supplies, the dtc on its own source as in the other dtc benches
vdtc vdd_dtc 0 {vdd}
vrest vdd 0 {vdd}

* reference at 50 MHz through a kit inverter pair
vref ref_src 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
XRN1 ref_mid ref_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP1 ref_mid ref_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN2 ref ref_mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP2 ref ref_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code 0 from the operating point for 28 cycles, then code 127 for 28 cycles; the step comes
* 15 ns after a reference rise, as in the sweep, and the run ends with the last code-127 edge
vcode code_src 0 pwl(0 0 536n 0 536.1n {vdd})
rc0 code_src d0 1k
rc1 code_src d1 1k
rc2 code_src d2 1k
rc3 code_src d3 1k
rc4 code_src d4 1k
rc5 code_src d5 1k
rc6 code_src d6 1k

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

* load: the phase detector's REFD input stage as drawn in spice/pfd.spice
XPI1 pfd_in out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNI1 pfd_in out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPI2 pfd_ck pfd_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNI2 pfd_ck pfd_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save v(vdd) v(ref) v(out) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
.save v(xdtc.gate) v(xdtc.src_a) v(xdtc.src_b)

* the output edge must be resolved to a fraction of a picosecond, so the step follows
* a tight truncation limit rather than a fixed count per cycle
.options klu method=trap trtol=0.1
.control
set num_threads=1
tran 20p 1.109u 0 200p
set wr_singlescale
set wr_vecnames
wrdata dtc_range.dat v(vdd) v(ref) v(out) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(xdtc.gate) v(xdtc.src_a) v(xdtc.src_b)
* processor time for the sign-off ledger
shell sh $ROOT/benches/deck_cpu.sh
.endc
.end
