cold start: the analog blocks from everything off in the sequencer's order and waits

.include spice/bias.spice
.include spice/chargepump.spice
.include spice/loopfilter.spice
.include spice/ldo.spice
.include spice/ring.spice
.include spice/outbuf.spice
.include spice/divider.spice
.include spice/pfd.spice

.options method=trap

* supply from 0 V in 10 ns, every node at 0 V
vsupply vdd 0 pwl(0 0 10n {vdd})

* sequencer outputs, logic levels with 100 ps edges
* BIAS_EN at 20 ns, LDO_EN, RESETB and CAL_EN 160 ns later, band 8 at 600 ns more, then 8 cycles
* of SETTLE and the first 32-cycle window from 940 to 1580 ns; the settled window ends at 3000 ns
vbias_en bias_en 0 pwl(0 0 20n 0 20.1n {vdd})
vldo_en ldo_en 0 pwl(0 0 180n 0 180.1n {vdd})
vresetb resetb 0 pwl(0 0 180n 0 180.1n {vdd})
vcal_en cal_en 0 pwl(0 0 180n 0 180.1n {vdd})
vb3 b3 0 pwl(0 0 780n 0 780.1n {vdd})

* N = 16, band bits 0 to 2, trim and range low, pump off, VCAL mid
vlow low 0 0
vhigh e 0 pwl(0 0 10n {vdd})

* blocks, instance lines and wire loads of the product's top level
xbias bias_en ibcp ibldo ibdtc vdd 0 bias
xpfd low fb up upb dn dnb phase_ok vdd 0 pfd
xcp up upb dn dnb low low low low low low low ibcp vcalm vctrl vdd 0 chargepump
xlf vctrl cal_en low low vcalm ibldo vdd 0 loopfilter
xldo vctrl vreg ibldo ldo_en vdd 0 ldo
xring vreg low low low b3 osc 0 ring
xbuf osc vreg clk_out vdd 0 outbuf
xdiv clk_out low low low low e fb resetb vdd 0 divider
cw_fb fb 0 12f
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
cw_vctrl vctrl 0 25f
cw_vcalm vcalm 0 20f
cw_vreg vreg 0 40f
cw_osc osc 0 10f
cw_clk clk_out 0 30f
cw_ibcp ibcp 0 15f
cw_ibldo ibldo 0 25f
cload clk_out 0 200f

.control
set num_threads=1
save v(fb) v(clk_out) v(vreg) v(vctrl) v(ldo_en) v(b3)
tran 50p 3040n 0 50p uic
set wr_singlescale
set wr_vecnames
set numdgt = 7
wrdata coldstart.txt v(fb) v(clk_out) v(vreg) v(vctrl) v(ldo_en) v(b3)
shell sh $ROOT/benches/deck_cpu.sh
.endc
.end
