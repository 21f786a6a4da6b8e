ring through the regulator: bands 7 and 8 at VCAL low and high, for the band overlap of the largest bank

.include spice/bias.spice
.include spice/loopfilter.spice
.include spice/ldo.spice
.include spice/ring.spice
.include spice/outbuf.spice

* supply
vsupply vdd 0 {vdd}

* bias and calibration voltages
xbias vdd ibcp ibldo ibdtc vdd 0 bias
xlf vctrl 0 0 0 vcalm ibldo vdd 0 loopfilter
cw_vcalm vcalm 0 20f
cw_ibldo ibldo 0 25f

* control voltage behind 1 Mohm, held by the filter capacitors as in the ring bench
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
xdivn divload clk_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xdivp divload clk_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cdivload divload 0 5f

* band code from logic, a select at vdd clears its bit; code 7 from the operating point
vsel0 select0 0 pulse(0 {vdd} 1 50p 50p 1 2)
vsel1 select1 0 pulse(0 {vdd} 1 50p 50p 1 2)
vsel2 select2 0 pulse(0 {vdd} 1 50p 50p 1 2)
vsel3 select3 0 pulse({vdd} 0 1 50p 50p 1 2)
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

* kick, released over 100 ps at the start of every run, set to the held ring's running current
ikick osc 0 dc 2.7m pulse(2.7m 0 0 100p 100p 1 2)
.options klu method=trap

.control
set num_threads=1
op
set results = $curplot
let supply = v(vdd)
let vcall = v(xlf.vcall)
let vcalh = v(xlf.vcalh)
echo "vcall_v = $&vcall"
echo "vcalh_v = $&vcalh"
save v(osc) i(vring)

* runs: 0 at VCAL low, 1 at VCAL high
* Each run holds code 7 from the operating point for 15 ns and one segment, then code 8 for one
* segment. Two periods are read from 1.3 ns after the first 15 ns and from 1.3 ns after the
* change. Segments, steps and bit order are the ring bench's, so code 8 is reached through codes
* 6, 4 and 0 as there.
let settle = 15e-9
let band7 = vector(2) * 0
let band8 = vector(2) * 0
let load = 2.7e-3
let loaded = 0.93
let kick = 2.5e-3
let job = 0
while job < 2
  if job eq 0
    let volts = vcall
    let segment = 18e-9
    let tstep = 20e-12
  end
  if job eq 1
    let volts = vcalh
    let segment = 8e-9
    let tstep = 10e-12
  end
  let tstop = settle + 2 * segment
  let load = load * exp(3.6 * ln(volts / loaded))
  let loaded = volts

  let delay = settle + segment + 3.7e-12
  alter @vsel0[pulse] = [ 0 $&supply $&delay 50p 50p 1 2 ]
  let delay = settle + segment + 103.7e-12
  alter @vsel1[pulse] = [ 0 $&supply $&delay 50p 50p 1 2 ]
  let delay = settle + segment + 203.7e-12
  alter @vsel2[pulse] = [ 0 $&supply $&delay 50p 50p 1 2 ]
  let delay = settle + segment + 303.7e-12
  alter @vsel3[pulse] = [ $&supply 0 $&delay 50p 50p 1 2 ]

  * passes 0 and 1 measure the ring's mean current at code 7, pass 2 is the run itself
  let pass = 0
  while pass < 3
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

  setplot $run
  let half = {$results}.volts / 2
  set level = "$&half"
  let start = {$results}.settle + 1.3e-9
  meas tran first when v(osc)=$level rise=1 td=$&start
  meas tran last when v(osc)=$level rise=3 td=$&start
  let lower_code = 2 / (last - first)
  let start = {$results}.settle + {$results}.segment + 1.3e-9
  meas tran first when v(osc)=$level rise=1 td=$&start
  meas tran last when v(osc)=$level rise=3 td=$&start
  let upper_code = 2 / (last - first)
  setplot $results
  let band7[job] = {$run}.lower_code
  let band8[job] = {$run}.upper_code
  destroy $run
  let job = job + 1
end

* bands 7 and 8 for the post script
setplot new
let band = vector(2) + 7
let f_low = vector(2)
let f_high = vector(2)
let f_low[0] = {$results}.band7[0]
let f_low[1] = {$results}.band8[0]
let f_high[0] = {$results}.band7[1]
let f_high[1] = {$results}.band8[1]
setscale band
set wr_singlescale
set wr_vecnames
set numdgt = 7
wrdata ring_bank.txt f_low f_high
shell sh $ROOT/benches/deck_cpu.sh
.endc
.end
