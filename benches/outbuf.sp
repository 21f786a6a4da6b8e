outbuf delay, duty cycle, supply ripple sensitivity and current at both ends of the vreg window, and with the ring stopped

.include spice/outbuf.spice
.include spice/divider.spice

.param per=1.25n vreg=0.6 ripple=0 park=0

* supplies, the buffer on its own source so its current is read alone
vdd vdd 0 {vdd}
vbuf vbuf 0 dc {vdd} sin({vdd} {ripple} 10meg)
vreg vreg 0 {vreg}
vss vss 0 0

* ring node, 0 to vreg through 1 kOhm with 100 ps edges, or parked at its start value in the
* operating point
vosc oscs 0 pulse({park} {vreg} 0 100p 100p {per/2-100p} {per})
rosc oscs osc 1k
cwosc osc vss 10f

xdut osc vreg clk vbuf vss outbuf

* clock output pin, wire and the divider at N = 16
cclkout clk vss 200f
cwclk clk vss 30f
xdiv clk vss vss vss vss vdd fb vdd vdd vss divider
cwfb fb vss 12f

.options method=trap
.control
set num_threads=1
let levels = vector(2)
let levels[0] = 0.6
let levels[1] = 1.3
let k = 0
foreach end low high
  let v = levels[k]
  alterparam vreg = $&v
  alterparam ripple = 0
  reset
  tran 25p 60n 0
  meas tran vsup avg v(vdd) from=1n to=2n
  let half = vsup/2
  let inhalf = v/2
  meas tran delay trig v(osc) val=$&inhalf rise=1 td=40n targ v(clk) val=$&half rise=1 td=40n
  meas tran high trig v(clk) val=$&half rise=1 td=40n targ v(clk) val=$&half fall=1 td=40n
  meas tran period trig v(clk) val=$&half rise=1 td=40n targ v(clk) val=$&half rise=9 td=40n
  meas tran ibuf avg i(vbuf) from=40n to=50n
  let delay_ps = delay*1e12
  let duty_pct = 100*high/(period/8)
  let idd_ua = -ibuf*1e6
  let power_mw = idd_ua*vsup*1e-3
  echo "delay_ps_$end = $&delay_ps"
  echo "duty_pct_$end = $&duty_pct"
  echo "idd_ua_$end = $&idd_ua"
  echo "power_mw_$end = $&power_mw"

  * 20 mV of 10 MHz ripple on the buffer supply, delay read every cycle over one ripple period
  alterparam ripple = 0.02
  reset
  tran 25p 125n 0
  meas tran vsup avg v(vdd) from=1n to=2n
  let half = vsup/2
  let inhalf = levels[k]/2
  let dmin = 1
  let dmax = -1
  let j = 0
  while j < 80
    let t0 = 24.9n + j*1.25n
    meas tran dj trig v(osc) val=$&inhalf rise=1 td=$&t0 targ v(clk) val=$&half rise=1 td=$&t0
    if dj < dmin
      let dmin = dj
    end
    if dj > dmax
      let dmax = dj
    end
    let j = j + 1
  end
  let ripple_pp_ps = (dmax - dmin)*1e12
  echo "ripple_delay_pp_ps_$end = $&ripple_pp_ps"
  let k = k + 1
end

* ring stopped: VREG at 0 with IN low, and VREG at 0.25 V, below any level the loop runs at, with IN
* at half of it where a ring settles when it no longer oscillates
alterparam ripple = 0
alterparam vreg = 0
alterparam park = 0
reset
op
let idd_ua = -i(vbuf)*1e6
let out_v = v(clk)
echo "idd_stopped_ua_zero = $&idd_ua"
echo "out_stopped_v_zero = $&out_v"
alterparam vreg = 0.25
alterparam park = 0.125
reset
op
let idd_ua = -i(vbuf)*1e6
let out_v = v(clk)
echo "idd_stopped_ua_low = $&idd_ua"
echo "out_stopped_v_low = $&out_v"
.endc
.end
