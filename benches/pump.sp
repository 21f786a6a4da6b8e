* charge pump behind the pfd: net charge at zero phase over the pump current across the control window

.include spice/pfd.spice
.include spice/chargepump.spice
.include spice/bias.spice
.include spice/loopfilter.spice

.options method=trap trtol=1 chgtol=1e-16

* supply
vdd vdd 0 {vdd}

* bias lines and vcal mid, as in the product
ven_bias bias_en 0 {vdd}
xbias bias_en ibcp ibldo ibdtc vdd 0 bias
vcal_en cal_en 0 0
vs0 s0 0 0
vs1 s1 0 0
xfilter vctrl cal_en s0 s1 vcalm ibldo vdd 0 loopfilter

* reference and feedback, 50 MHz, equal drivers
* cycle 1 is read at zero phase, then REFD leads by 5 ns for the pump current
vref ref_source 0 pwl(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0 22n 0 22.05n {vdd})
vfb fb_source 0 pwl(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0 27n 0 27.05n {vdd})
rref ref_source ref_in 1k
rfb fb_source fb_in 1k
xref1p ref_mid ref_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref1n ref_mid ref_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref2p refd ref_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref2n refd ref_mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb1p fb_mid fb_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb1n fb_mid fb_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb2p fb fb_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb2n fb fb_mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xpfd refd fb up upb dn dnb phase_ok vdd 0 pfd
xok1 phase_ok_b phase_ok vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xok2 phase_ok_b phase_ok 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* trim 13, range low, enabled
vt0 t0 0 {vdd}
vt1 t1 0 0
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 0
vrange range 0 0
vcp_en cp_en 0 {vdd}
xpump up upb dn dnb t0 t1 t2 t3 t4 range cp_en ibcp vcalm vout vdd 0 chargepump
vsense vctrl vout 0

* vctrl set through 1 kohm, the filter is the load
* The lock point is vcal mid, where calibration places the loop.
vhold hold 0 0.7
rhold vctrl hold 1k

.control
* low end of the window, zero phase
tran 100p 21n
let half = v(vdd)[0] / 2
meas tran q integ i(vsense) from=1n to=21n
meas tran lead trig v(refd) val=$&half rise=1 targ v(fb) val=$&half rise=1
let vcalm_v = v(vcalm)[0]
set q_low = "$&q"
set lead_low = "$&lead"
set vcalm_v = "$&vcalm_v"

* lock point, with the pump current
alter vhold dc = $vcalm_v
tran 100p 27.5n
let half = v(vdd)[0] / 2
meas tran q integ i(vsense) from=1n to=21n
meas tran lead trig v(refd) val=$&half rise=1 targ v(fb) val=$&half rise=1
meas tran iup avg i(vsense) from=26.3n to=27.3n
set q_lock = "$&q"
set lead_lock = "$&lead"
set iup = "$&iup"

* high end of the window, zero phase
alter vhold dc = 1.3
tran 100p 21n
let half = v(vdd)[0] / 2
meas tran q integ i(vsense) from=1n to=21n
meas tran lead trig v(refd) val=$&half rise=1 targ v(fb) val=$&half rise=1
set q_high = "$&q"
set lead_high = "$&lead"

* q is into the pump pin and iup out of it, so q / iup is the net charge into vctrl over ICP.
* The lead of REFD at the pfd pins is taken out, so the figure is that of the pfd and pump alone.
let spe_low = ($q_low / $iup - $lead_low) * 1e12
let spe_lock = ($q_lock / $iup - $lead_lock) * 1e12
let spe_high = ($q_high / $iup - $lead_high) * 1e12
let spe_worst = spe_low
if abs(spe_lock) > abs(spe_worst)
  let spe_worst = spe_lock
end
if abs(spe_high) > abs(spe_worst)
  let spe_worst = spe_high
end
let icp = -$iup * 1e6
let lead_ps = $lead_lock * 1e12

echo "spe_share_ps = $&spe_lock"
echo "spe_low_ps = $&spe_low"
echo "spe_high_ps = $&spe_high"
echo "spe_worst_ps = $&spe_worst"
echo "icp_ua = $&icp"
echo "input_lead_ps = $&lead_ps"
echo "vcalm_v = $vcalm_v"
.endc
.end
