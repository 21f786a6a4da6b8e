ring through the regulator: band cover, lock point gain and supply ripple

.include spice/bias.spice
.include spice/loopfilter.spice
.include spice/ldo.spice
.include spice/ring.spice
.include spice/outbuf.spice

* supply, ripple switched on for the last run
vsupply vsup 0 {vdd}
vripple vdd vsup dc 0 sin(0 0 10meg)

* bias and calibration voltages
xbias vdd ibcp ibldo ibdtc vdd 0 bias
xlf vctrl 0 0 0 vcalm ibldo vdd 0 loopfilter
cw_vcalm vcalm 0 20f
cw_ibldo ibldo 0 25f

* control voltage
* The source sits behind 1 Mohm, so the filter capacitors hold VCTRL as the pump would and the
* operating point still starts every run at the set value.
vset vset 0 dc 0.9
rset vset vctrl 1meg
cw_vctrl vctrl 0 25f

* regulator, ring and loads
xldo vctrl vreg ibldo vdd vdd 0 ldo
cw_vreg vreg 0 40f
vring vreg vring 0
xring vring b0 b1 b2 b3 osc 0 ring
cw_osc osc 0 10f
xbuf osc vreg clk_out vdd 0 outbuf
cw_clk clk_out 0 30f
cload clk_out 0 200f
* divider clock input as a kit inverter, 7 um of nfet and 5 um of pfet gate at L 0.15 as in its
* first cells
xdivn divload clk_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xdivp divload clk_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cdivload divload 0 5f

* band code from logic on the rippled supply, a select at vdd clears its bit
* The selects are pulses behind 1 kohm, so one run steps the code from 0 to 15, bit k toggling
* every 2^k segments.
vsel0 select0 0 pulse({vdd} {vdd} 0 50p 50p 1n 2n)
vsel1 select1 0 pulse({vdd} {vdd} 0 50p 50p 1n 2n)
vsel2 select2 0 pulse({vdd} {vdd} 0 50p 50p 1n 2n)
vsel3 select3 0 pulse({vdd} {vdd} 0 50p 50p 1n 2n)
rsel0 select0 sel0 1k
rsel1 select1 sel1 1k
rsel2 select2 sel2 1k
rsel3 select3 sel3 1k
xbn0 b0 sel0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp0 b0 sel0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbn1 b1 sel1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp1 b1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbn2 b2 sel2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp2 b2 sel2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbn3 b3 sel3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp3 b3 sel3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* kick
* A current drawn from OSC holds the ring in the operating point and is released over 100 ps at
* the start of every run. It is set so that the held ring draws its own mean running current, so
* the regulator starts settled. A ring held by an initial condition draws about three times that,
* and the regulator's lag-lead and supply-cancel nodes then take about 1 us to recover.
ikick osc 0 dc 2.7m pulse(2.7m 0 0 100p 100p 1 2)
.options klu method=trap

.control
set num_threads=1
op
set results = $curplot
let supply = v(vsup)
let vcall = v(xlf.vcall)
let vcalm = v(vcalm)
let vcalh = v(xlf.vcalh)
echo "vcall_v = $&vcall"
echo "vcalm_v = $&vcalm"
echo "vcalh_v = $&vcalh"
save v(osc) v(clk_out) v(vreg) v(vctrl) i(vring)

* runs: 0 to 2 band sweeps at VCAL low, mid and high, 3 and 4 gain, 5 lock point without
* ripple, 6 the same with supply ripple
* Each sweep settles for 15 ns at code 0, then holds every code for one segment and reads two
* periods from 1.3 ns after the code changes. A segment holds 1.3 ns and three periods of the
* slowest band at its voltage with 10% to spare at ss 1.71 V 105 C, the slowest point of the
* specification's ranges, and the step gives the fastest band about 50 steps a period. A shorter
* segment gives no error for a slow code, whose reading simply runs on into the next code, and
* only the last code's reading fails. The bits change 100 ps apart and 3.7 ps off the time step
* grid, because an edge that meets another edge or a grid point within rounding stops the run
* with a time step too small.
let settle = 15e-9
let flow = vector(16) * 0
let fmid = vector(16) * 0
let fhigh = vector(16) * 0
let offsets = vector(16) * 0
let worst = vector(3) * 0
let target = 800e6
let choice = 0
let load = 2.7e-3
let loaded = 0.93
let kick = 2.5e-3
let job = 0
while job < 7
  if job eq 0
    let volts = vcall
    let segment = 18e-9
    let tstep = 20e-12
  end
  if job eq 1
    let volts = vcalm
    let segment = 11e-9
    let tstep = 12.5e-12
  end
  if job eq 2
    let volts = vcalh
    let segment = 8e-9
    let tstep = 10e-12
  end
  if job lt 3
    let tstop = settle + 16 * segment
  end

  * band search at VCAL mid, a bit kept while the band still reaches 800 MHz (32 counts of 32)
  * then the lock point, log-linear between the calibration points of the chosen band
  if job eq 3
    let choice = 0
    foreach bit 8 4 2 1
      let trial = choice + $bit
      if fmid[trial] ge target
        let choice = trial
      end
    end
    echo "lock_band = $&choice"
    let low = flow[choice]
    let middle = fmid[choice]
    let high = fhigh[choice]
    if middle ge target
      let slope = ln(middle / low) / (vcalm - vcall)
    else
      let slope = ln(high / middle) / (vcalh - vcalm)
    end
    let guess = vcalm + ln(target / middle) / slope
    let below = guess - 0.01
    let above = guess + 0.01
    let volts = below
    let tstep = 25e-12
    let tstop = 20e-9
  end
  if job eq 4
    let volts = above
  end

  * 20 mV at 10 MHz on the supply, 200 steps of the 800 MHz period
  * The specification gives 20 mV of ripple without saying peak or peak-to-peak, and the run
  * takes it as the amplitude (40 mV pp). Four whole ripple periods follow 20 ns of start-up.
  * The post script takes a cubic trend of the TIE against edge index out of the window, fitted
  * together with the ripple frequency and its second and third harmonics, so only drift goes.
  * Run 6 repeats run 5 from the same start with the ripple on, and the post script takes the
  * edges of run 5 from those of run 6. The start alone leaves about 10 ps pp of slow wander
  * in the window that the cubic does not take out (ss 1.71 V 105 C), and it is not the ripple's.
  if job gt 4
    let volts = lock
    let tstep = 6.25e-12
    let tstop = 20e-9 + 4 / 10e6
  end

  * first estimate of the ring current, the last one scaled as VCTRL to the power 3.6
  let load = load * exp(3.6 * ln(volts / loaded))
  let loaded = volts

  * band code, stepped in a sweep and held at the chosen band after it
  if job lt 3
    let delay = settle + segment + 3.7e-12
    let width = segment - 50e-12
    let period = 2 * segment
    alter @vsel0[pulse] = [ $&supply 0 $&delay 50p 50p $&width $&period ]
    let delay = settle + 2 * segment + 103.7e-12
    let width = 2 * segment - 50e-12
    let period = 4 * segment
    alter @vsel1[pulse] = [ $&supply 0 $&delay 50p 50p $&width $&period ]
    let delay = settle + 4 * segment + 203.7e-12
    let width = 4 * segment - 50e-12
    let period = 8 * segment
    alter @vsel2[pulse] = [ $&supply 0 $&delay 50p 50p $&width $&period ]
    let delay = settle + 8 * segment + 303.7e-12
    let width = 8 * segment - 50e-12
    let period = 16 * segment
    alter @vsel3[pulse] = [ $&supply 0 $&delay 50p 50p $&width $&period ]
  else
    let bit = choice - 2 * floor(choice / 2)
    let select = supply * (1 - bit)
    alter @vsel0[pulse] = [ $&select $&select 0 50p 50p 1n 2n ]
    let bit = floor(choice / 2) - 2 * floor(choice / 4)
    let select = supply * (1 - bit)
    alter @vsel1[pulse] = [ $&select $&select 0 50p 50p 1n 2n ]
    let bit = floor(choice / 4) - 2 * floor(choice / 8)
    let select = supply * (1 - bit)
    alter @vsel2[pulse] = [ $&select $&select 0 50p 50p 1n 2n ]
    let bit = floor(choice / 8)
    let select = supply * (1 - bit)
    alter @vsel3[pulse] = [ $&select $&select 0 50p 50p 1n 2n ]
  end
  if job eq 6
    alter @vripple[sin] = [ 0 0.02 10meg ]
  end

  * passes 0 and 1 measure the ring's mean current, pass 2 is the run itself
  * Before each pass the kick is corrected once from an operating point, which brings the held
  * ring's current within about 1% of the estimate. A short run started from a current 0.2 mA
  * off reads VREG about 5 mV off and its own current 5% off, so the estimate is taken twice.
  * the ripple run keeps the kick of the run without ripple, so both start alike
  let pass = 0
  if job eq 6
    let pass = 2
  end
  while pass < 3
    if job lt 6
      alter vset dc = $&volts
      alter ikick dc = $&kick
      alter @ikick[pulse] = [ $&kick 0 0 100p 100p 1 2 ]
      op
      set held = $curplot
      let corrected = {$results}.kick + {$results}.load - i(vring)
      setplot $results
      let kick = {$held}.corrected
      if kick lt 0
        let kick = 0
      end
      destroy $held
      alter ikick dc = $&kick
      alter @ikick[pulse] = [ $&kick 0 0 100p 100p 1 2 ]
    end

    if pass lt 2
      tran 20p 10n 0 20p
      meas tran drawn avg i(vring) from=4n to=10n
      set held = $curplot
      setplot $results
      let load = {$held}.drawn
      destroy $held
    else
      tran $&tstep $&tstop 0 $&tstep
    end
    set run = $curplot
    setplot $results
    let pass = pass + 1
  end

  set number = "$&job"
  setplot $run
  let offset = v(vreg) - v(vctrl)
  if $number lt 3
    let measured = vector(16) * 0
    let shift = vector(16) * 0
    let half = {$results}.volts / 2
    set level = "$&half"
    foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let start = {$results}.settle + $code * {$results}.segment + 1.3e-9
      meas tran first when v(osc)=$level rise=1 td=$&start
      meas tran last when v(osc)=$level rise=3 td=$&start
      meas tran apart avg offset from=$&first to=$&last
      let measured[$code] = 2 / (last - first)
      let shift[$code] = apart
    end
  end
  if $number gt 2
    if $number lt 5
      let half = {$results}.volts / 2
      set level = "$&half"
      meas tran first when v(osc)=$level rise=6
      meas tran last when v(osc)=$level rise=12
      meas tran apart avg offset from=$&first to=$&last
      let frequency = 6 / (last - first)
    end
  end
  setplot $results

  * worst VREG less VCTRL at the reading times of each sweep
  if job lt 3
    let offsets = {$run}.shift
    let top = vecmax(offsets)
    let bottom = vecmin(offsets)
    if abs(bottom) gt abs(top)
      let top = bottom
    end
    let worst[job] = 1e3 * top
  end
  if job eq 0
    let flow = {$run}.measured
  end
  if job eq 1
    let fmid = {$run}.measured
  end
  if job eq 2
    let fhigh = {$run}.measured
  end

  * gain from the runs 10 mV either side
  if job eq 3
    let fbelow = {$run}.frequency
    let shift_below = {$run}.apart
  end
  if job eq 4
    let fabove = {$run}.frequency
    let shift_above = {$run}.apart
    let kvco = (fabove - fbelow) / (above - below) / target
    let lock = guess + ln(target / sqrt(fabove * fbelow)) / (ln(fabove / fbelow) / (above - below))
    let gain_offset = 500 * (shift_below + shift_above)
    echo "kvco_per_v = $&kvco"
    echo "lock_vctrl_v = $&lock"
    echo "gain_offset_mv = $&gain_offset"
  end
  if job lt 5
    destroy $run
  end
  if job eq 5
    set reference = $run
  end
  let job = job + 1
end

let low_offset = worst[0]
let mid_offset = worst[1]
let high_offset = worst[2]
echo "band_offset_low_mv = $&low_offset"
echo "band_offset_mid_mv = $&mid_offset"
echo "band_offset_high_mv = $&high_offset"

* band table for the post script
setplot new
let band = vector(16)
let f_low = {$results}.flow
let f_mid = {$results}.fmid
let f_high = {$results}.fhigh
setscale band
set wr_singlescale
set wr_vecnames
set numdgt = 7
wrdata ring_bands.txt f_low f_mid f_high

* ripple run, VREG less VCTRL over the window
setplot $run
meas tran ring_current avg i(vring) from=20n to=420n
meas tran vreg_mean avg offset from=20n to=420n
meas tran vreg_level avg v(vreg) from=20n to=420n
let ring_power = 1e3 * {$results}.supply * ring_current
let vreg_offset = 1e3 * vreg_mean
echo "ring_power_mw = $&ring_power"
echo "vreg_offset_mv = $&vreg_offset"
echo "ripple_vreg_v = $&vreg_level"
wrdata ring_ripple.txt v(clk_out) v(osc) v(vreg) v(vctrl)
setplot $reference
wrdata ring_reference.txt v(clk_out) v(osc)
* processor time for the sign-off ledger
shell sh $ROOT/benches/deck_cpu.sh
.endc
.end
