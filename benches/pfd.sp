pfd with the charge pump: net charge over a phase sweep, pulse widths, reset width, lock flag and supply current

.include spice/pfd.spice
.include spice/chargepump.spice
.include spice/bias.spice
.include spice/loopfilter.spice

* supplies, the pfd on its own source so its current can be read
vdd vdd 0 {vdd}
vddpfd vdd_pfd 0 {vdd}

* bias lines and vcal mid, as in the product
ven_bias bias_en 0 {vdd}
xbias bias_en ibcp ibldo ibdtc vdd 0 bias
vcal_en cal_en 0 0
vs0 s0 0 0
vs1 s1 0 0
xfilter vctrl cal_en s0 s1 vcalm ibldo vdd 0 loopfilter

* one joint pulse at 0.5 ns resets the pfd from any state before the sweep
* REFD through the dtc's output buffer, rising at 14 ns and every 20 ns after, high for
* 7 ns as at code 127 (9.4 ns at code 0)
vref ref_src ref_prime pulse(0 {vdd} 14n 50p 50p 7n 20n)
vrefprime ref_prime 0 pulse(0 {vdd} 0.5n 50p 50p 1.25n 1)
xrefb1p ref_b ref_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrefb1n ref_b ref_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrefb2p refd ref_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefb2n refd ref_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwref refd 0 8f

* FB through the divider's output stage, high for one CLK period at 800 MHz
* each phase is held for two cycles: -9375 to -625 ps in 1250 ps steps, zero, then 625 to 9375 ps
vfb fb_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 1.8n 0 1.85n {vdd} 4.625n {vdd} 4.675n 0 5.925n 0
+ 5.975n {vdd} 24.625n {vdd} 24.675n 0 25.925n 0 25.975n {vdd} 45.875n {vdd} 45.925n 0
+ 47.175n 0 47.225n {vdd} 65.875n {vdd} 65.925n 0 67.175n 0 67.225n {vdd} 87.125n {vdd}
+ 87.175n 0 88.425n 0 88.475n {vdd} 107.125n {vdd} 107.175n 0 108.425n 0 108.475n {vdd}
+ 128.375n {vdd} 128.425n 0 129.675n 0 129.725n {vdd} 148.375n {vdd} 148.425n 0 149.675n 0
+ 149.725n {vdd} 169.625n {vdd} 169.675n 0 170.925n 0 170.975n {vdd} 189.625n {vdd} 189.675n 0
+ 190.925n 0 190.975n {vdd} 210.875n {vdd} 210.925n 0 212.175n 0 212.225n {vdd} 230.875n {vdd}
+ 230.925n 0 232.175n 0 232.225n {vdd} 252.125n {vdd} 252.175n 0 253.425n 0 253.475n {vdd}
+ 272.125n {vdd} 272.175n 0 273.425n 0 273.475n {vdd} 293.375n {vdd} 293.425n 0 294.675n 0
+ 294.725n {vdd} 313.375n {vdd} 313.425n 0 314.675n 0 314.725n {vdd} 334n {vdd} 334.05n 0
+ 335.3n 0 335.35n {vdd} 354n {vdd} 354.05n 0 355.3n 0 355.35n {vdd} 374.625n {vdd} 374.675n 0
+ 375.925n 0 375.975n {vdd} 394.625n {vdd} 394.675n 0 395.925n 0 395.975n {vdd} 415.875n {vdd}
+ 415.925n 0 417.175n 0 417.225n {vdd} 435.875n {vdd} 435.925n 0 437.175n 0 437.225n {vdd}
+ 457.125n {vdd} 457.175n 0 458.425n 0 458.475n {vdd} 477.125n {vdd} 477.175n 0 478.425n 0
+ 478.475n {vdd} 498.375n {vdd} 498.425n 0 499.675n 0 499.725n {vdd} 518.375n {vdd} 518.425n 0
+ 519.675n 0 519.725n {vdd} 539.625n {vdd} 539.675n 0 540.925n 0 540.975n {vdd} 559.625n {vdd}
+ 559.675n 0 560.925n 0 560.975n {vdd} 580.875n {vdd} 580.925n 0 582.175n 0 582.225n {vdd}
+ 600.875n {vdd} 600.925n 0 602.175n 0 602.225n {vdd} 622.125n {vdd} 622.175n 0 623.425n 0
+ 623.475n {vdd} 642.125n {vdd} 642.175n 0 643.425n 0 643.475n {vdd} 663.375n {vdd} 663.425n 0
+ 664.675n 0 664.725n {vdd} 683.375n {vdd} 683.425n 0 684.675n 0 684.725n {vdd})
xfbb1p fbn fb_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfbb1n fbn fb_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfbb2p fbo fbn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbb2n fbo fbn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbb3p fb fbo vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfbb3n fb fbo 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwfb fb 0 12f

xdut refd fb up upb dn dnb phase_ok vdd_pfd 0 pfd
cwup up 0 4f
cwupb upb 0 4f
cwdn dn 0 4f
cwdnb dnb 0 4f
xok1 phase_ok_b phase_ok vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xok2 phase_ok_b phase_ok 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* trim 10 (18 units), range low, enabled
vt0 t0 0 0
vt1 t1 0 {vdd}
vt2 t2 0 0
vt3 t3 0 {vdd}
vt4 t4 0 0
vrange range 0 0
vcp_en cp_en 0 {vdd}
xpump up upb dn dnb t0 t1 t2 t3 t4 range cp_en ibcp vcalm vout vdd 0 chargepump

* pump output into a source near the lock voltage
vhold vctrl 0 0.9
vsense vctrl vout 0

.save v(vdd) v(refd) v(fb) v(up) v(dn) v(phase_ok) i(vsense) i(vddpfd) v(xdut.u_sck)

.control
set num_threads=1
tran 50p 694n
let half = v(vdd)[0] / 2
let leads = vector(17)
let leads[0] = -9.375
let k = 1
while k < 17
  let leads[k] = leads[k-1] + 1.25
  if k = 8
    let leads[k] = 0
  end
  if k = 9
    let leads[k] = 0.625
  end
  let k = k + 1
end

* the second cycle of each phase is read from 1 ns before its earlier edge
let wrong = 0
let far_ok = 0
let k = 0
while k < 17
  let lead_ns = leads[k]
  let t_open = (14 + 20 * (2 * k + 1) - 1) * 1e-9
  if lead_ns < 0
    let t_open = t_open + lead_ns * 1e-9
  end
  let t_close = t_open + 20e-9
  let t_flag = t_close - 0.5e-9
  meas tran qin integ i(vsense) from=$&t_open to=$&t_close
  meas tran okv find v(phase_ok) at=$&t_flag
  let charge_fc = -qin * 1e15
  let ok_level = okv / (2 * half)
  let lead_ps = lead_ns * 1000
  echo "phase: lead $&lead_ps ps at the sources, charge into vctrl $&charge_fc fC, phase_ok $&ok_level"

  * zero phase: widths, reset, lock flag, sampling delay and supply current
  if lead_ns = 0
    meas tran lead trig v(refd) val=$&half rise=1 td=$&t_open targ v(fb) val=$&half rise=1 td=$&t_open
    meas tran wup trig v(up) val=$&half rise=1 td=$&t_open targ v(up) val=$&half fall=1 td=$&t_open
    meas tran wdn trig v(dn) val=$&half rise=1 td=$&t_open targ v(dn) val=$&half fall=1 td=$&t_open
    meas tran tsample trig v(refd) val=$&half rise=1 td=$&t_open targ v(xdut.u_sck) val=$&half rise=1 td=$&t_open
    meas tran ipfd avg i(vddpfd) from=$&t_open to=$&t_close
    let phase_ok_zero = ok_level
  else
    if charge_fc * lead_ns <= 0
      let wrong = wrong + 1
    end
    if abs(lead_ns) > 1.5
      if ok_level > 0.5
        let far_ok = far_ok + 1
      end
    end
  end
  let k = k + 1
end

let up_width_ps = wup * 1e12
let dn_width_ps = wdn * 1e12
let reset_width_ps = (wup + wdn) * 0.5e12
let input_lead_ps = lead * 1e12
let width_offset_ps = (wup - wdn - lead) * 1e12
let sample_delay_ps = tsample * 1e12
let idd_ua = -ipfd * 1e6
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "reset_width_ps = $&reset_width_ps"
echo "input_lead_ps = $&input_lead_ps"
echo "width_offset_ps = $&width_offset_ps"
echo "sample_delay_ps = $&sample_delay_ps"
echo "phase_ok_zero = $&phase_ok_zero"
echo "idd_ua = $&idd_ua"
echo "wrong_sign_count = $&wrong"
echo "phase_ok_far_count = $&far_ok"
* processor time for the sign-off ledger
shell sh $ROOT/benches/deck_cpu.sh
.endc
.end
