* charge pump behind the pfd: net charge at zero phase over the pump current at the currents calibration picks, and enable time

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
* A joint edge at 0.5 ns resets the pfd, because its operating point can hold both outputs high.
* The cycle from 10 ns is read at zero phase, then REFD leads by 10 ns for the pump current.
vref ref_source 0 pwl(0 0 0.5n 0 0.55n {vdd} 5n {vdd} 5.05n 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 30n 0 30.05n {vdd})
vfb fb_source 0 pwl(0 0 0.5n 0 0.55n {vdd} 5n {vdd} 5.05n 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 40n 0 40.05n {vdd})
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

* enable from a logic-sized inverter pair, held high until the enable runs
vcp_en cp_en_source 0 pwl(0 {vdd} 1u {vdd})
rcp_en cp_en_source cp_en_in 1k
xen1p cp_en_mid cp_en_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen1n cp_en_mid cp_en_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xen2p cp_en cp_en_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen2n cp_en cp_en_mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* trim set from vcal mid in the control block, range low
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vrange range 0 0
xpump up upb dn dnb t0 t1 t2 t3 t4 range cp_en ibcp vcalm vout vdd 0 chargepump
vsense vctrl vout 0

* vctrl set through 1 kohm, the filter is the load
* The lock point is vcal mid, where calibration places the loop.
vhold hold 0 0.7
rhold vctrl hold 1k

* 1 on a mismatch sample, which is judged on spe_share_ps alone
.csparam mismatch_run = {MC_MM_SWITCH}

.control
set num_threads=1
* every kept vector lives in the const plot, which each tran leaves visible
op
let vdd_now = v(vdd)
let vcalm_now = v(vcalm)
set vdd_s = "$&vdd_now"
set vcalm_s = "$&vcalm_now"
setplot const
let vdd_v = $vdd_s
let vcalm_v = $vcalm_s
let half = vdd_v / 2
let enable_at = 31n

* calibration picks (8 + trim) units with units times vcal mid between 14.0 and 17.3 V over
* N 11..16 at the three corners (ring gain 2.79 to 3.36 per volt, filter 5 kohm)
let units = vector(2)
let units[0] = floor(14.0 / vcalm_v + 0.5)
let units[1] = floor(17.3 / vcalm_v + 0.5)
if units[0] < 8
  echo "pump bench: the least current needs the range bit"
  quit 1
end
let trim = units - 8
alter vhold dc = $&vcalm_v

let spe = vector(2)
let icp = vector(2)
let enable = vector(2)
let lead_lock = 0
let level = 0
let iup_least = 0
let spe_low = 0
let spe_high = 0
let extra_charge = 0
let extra = vector(4)
let extra_m300 = 0
let extra_m50 = 0
let extra_p50 = 0
let extra_p300 = 0
let k = 1
while k >= 0
  let code = trim[k]
  let b0 = code - 2 * floor(code / 2)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b3 = floor(code / 8) - 2 * floor(code / 16)
  let b4 = floor(code / 16)
  let v0 = b0 * vdd_v
  let v1 = b1 * vdd_v
  let v2 = b2 * vdd_v
  let v3 = b3 * vdd_v
  let v4 = b4 * vdd_v
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  alter vt4 dc = $&v4

* zero phase, then the current from the last ns of a 10 ns UP pulse
* The run stops where FB rises at 40 ns, which no measure reads. That edge is a breakpoint of a
* longer run too, so every step up to it is the same.
  alter @vcp_en[pwl] = [ 0 $&vdd_v 1u $&vdd_v ]
  tran 100p 40n
  meas tran q integ i(vsense) from=9n to=29n
  meas tran lead trig v(refd) val=$&half rise=2 targ v(fb) val=$&half rise=2
  meas tran iup avg i(vsense) from=38.8n to=39.8n
  let icp[k] = -iup
  let spe[k] = (q / iup - lead) * 1e12
  if k eq 0
    let lead_lock = lead
  end

* enable inside the same UP pulse, delivered from the last crossing of 90%, because the current
* overshoots on the first edge
  if mismatch_run eq 0
    let level = 0.9 * iup
    alter @vcp_en[pwl] = [ 0 0 31n 0 31.05n $&vdd_v ]
    tran 100p 39.8n
    meas tran enable_edge when v(cp_en)=$&half rise=1
    meas tran delivered when i(vsense)=$&level cross=last td=$&enable_at
    let enable[k] = (delivered - enable_edge) * 1e9
  end
  let k = k - 1
end

* window ends at zero phase, least current, whose code the loop left set
if mismatch_run eq 0
  alter @vcp_en[pwl] = [ 0 $&vdd_v 1u $&vdd_v ]
  let iup_least = -icp[0]

* linearity at the least current: FB - REFD of -300, -50, 50 and 300 ps, one 10 ns cycle each
  alter @vref[pwl] = [ 0 0 0.5n 0 0.55n $&vdd_v 5n $&vdd_v 5.05n 0 10n 0 10.05n $&vdd_v 15n $&vdd_v 15.05n 0 20n 0 20.05n $&vdd_v 25n $&vdd_v 25.05n 0 30n 0 30.05n $&vdd_v 35n $&vdd_v 35.05n 0 40n 0 40.05n $&vdd_v 45n $&vdd_v 45.05n 0 ]
  alter @vfb[pwl] = [ 0 0 0.5n 0 0.55n $&vdd_v 5n $&vdd_v 5.05n 0 9.7n 0 9.75n $&vdd_v 12.2n $&vdd_v 12.25n 0 19.95n 0 20n $&vdd_v 22.45n $&vdd_v 22.5n 0 30.05n 0 30.1n $&vdd_v 32.55n $&vdd_v 32.6n 0 40.3n 0 40.35n $&vdd_v 42.8n $&vdd_v 42.85n 0 ]
  tran 100p 47.5n
  let k = 0
  while k < 4
    let open_at = 7.5n + k * 10n
    let close_at = open_at + 10n
    let edge = k + 2
    meas tran q integ i(vsense) from=$&open_at to=$&close_at
    meas tran lead trig v(refd) val=$&half rise=$&edge targ v(fb) val=$&half rise=$&edge
    let extra[k] = (q / iup_least - lead) * 1e12
    let k = k + 1
  end
  let extra_charge = vecmax(abs(extra))
  let extra_m300 = extra[0]
  let extra_m50 = extra[1]
  let extra_p50 = extra[2]
  let extra_p300 = extra[3]
  alter @vref[pwl] = [ 0 0 0.5n 0 0.55n $&vdd_v 5n $&vdd_v 5.05n 0 10n 0 10.05n $&vdd_v 20n $&vdd_v 20.05n 0 30n 0 30.05n $&vdd_v ]
  alter @vfb[pwl] = [ 0 0 0.5n 0 0.55n $&vdd_v 5n $&vdd_v 5.05n 0 10n 0 10.05n $&vdd_v 20n $&vdd_v 20.05n 0 40n 0 40.05n $&vdd_v ]

  alter vhold dc = 0.7
  tran 100p 29n
  meas tran q integ i(vsense) from=9n to=29n
  meas tran lead trig v(refd) val=$&half rise=2 targ v(fb) val=$&half rise=2
  let spe_low = (q / iup_least - lead) * 1e12

  alter vhold dc = 1.3
  tran 100p 29n
  meas tran q integ i(vsense) from=9n to=29n
  meas tran lead trig v(refd) val=$&half rise=2 targ v(fb) val=$&half rise=2
  let spe_high = (q / iup_least - lead) * 1e12
end

* q is into the pump pin and iup out of it, so q / iup is the net charge into vctrl over ICP.
* The lead of REFD at the pfd pins is taken out, so the figure is that of the pfd and pump alone.
let worst = 0
if abs(spe[1]) > abs(spe[0])
  let worst = 1
end
let spe_share = spe[worst]
let icp_ua = icp[worst] * 1e6
let spe_least = spe[0]
let spe_most = spe[1]
let icp_least = icp[0] * 1e6
let icp_most = icp[1] * 1e6
let trim_least = trim[0]
let trim_most = trim[1]
let enable_ns = vecmax(enable)
let lead_ps = lead_lock * 1e12

echo "spe_share_ps = $&spe_share"
echo "icp_ua = $&icp_ua"
echo "spe_least_current_ps = $&spe_least"
echo "spe_most_current_ps = $&spe_most"
echo "icp_least_ua = $&icp_least"
echo "icp_most_ua = $&icp_most"
echo "trim_least = $&trim_least"
echo "trim_most = $&trim_most"
if mismatch_run eq 0
  echo "enable_ns = $&enable_ns"
  echo "spe_low_ps = $&spe_low"
  echo "spe_high_ps = $&spe_high"
  echo "extra_charge_ps = $&extra_charge"
  echo "extra_charge_m300_ps = $&extra_m300"
  echo "extra_charge_m50_ps = $&extra_m50"
  echo "extra_charge_p50_ps = $&extra_p50"
  echo "extra_charge_p300_ps = $&extra_p300"
end
echo "input_lead_ps = $&lead_ps"
echo "vcalm_v = $&vcalm_v"
* processor time for the sign-off ledger
shell sh $ROOT/benches/deck_cpu.sh
.endc
.end
