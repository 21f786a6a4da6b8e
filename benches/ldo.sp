regulator: offset, bandwidth, supply rejection, stability, kickback and noise

.include spice/bias.spice
.include spice/ldo.spice

.options method=trap

* supply and bias
vsupply vdd 0 {vdd} ac 0
xbias vdd ibcp ibldo ibdtc vdd 0 bias
cw_ibldo ibldo 0 25f

* control voltage behind the loop filter
* The set source sits behind rset, which is 1 Mohm for the transient runs so the filter
* capacitors hold VCTRL as the pump would, and 1 ohm for the small-signal runs.
.param vset=1.0
vset vset 0 dc {vset} ac 0
rset vset vctrl 1
cfilter2 vctrl 0 1.1p
rfilter vctrl filter 10k
cfilter1 filter 0 57p

* regulator
xldo vctrl vreg ibldo vdd vdd 0 ldo
cw_vreg vreg 0 40f

* ring-like load: a resistor for 3/4 of the current and a pulse train at the ring frequency
* for the rest, 1 mA at 0.7 V and 550 MHz up to 4 mA at 1.3 V and 800 MHz
.param rload=533 iring=0.625m period=1.481n
.param ipeak={4*iring}
rload vreg 0 {rload}
iring vreg 0 dc {iring} pulse(0 {ipeak} 0 50p 50p {period/4-50p} {period})

* load step, off except in the step run
istep vreg 0 dc 0 pulse(0 0 20n 1n 1n 40n 200n)

.control
set num_threads=1
let vlist = vector(3)
let vlist[0] = 0.7
let vlist[1] = 1.0
let vlist[2] = 1.3
let rlist = vector(3)
let rlist[0] = 933
let rlist[1] = 533
let rlist[2] = 433
let ilist = vector(3)
let ilist[0] = 0.25m
let ilist[1] = 0.625m
let ilist[2] = 1m
let plist = vector(3)
let plist[0] = 1.818n
let plist[1] = 1.481n
let plist[2] = 1.25n
set bw_min = 1e12
set psrr_min = 1e3
set pm_min = 1e3
set offset_max = 0
let k = 0

* the three control voltages, each with its ring-like load
repeat 3
  let vnow = vlist[k]
  let rnow = rlist[k]
  let inow = ilist[k]
  let pnow = plist[k]
  alterparam vset = $&vnow
  alterparam rload = $&rnow
  alterparam iring = $&inow
  alterparam period = $&pnow
  reset
  alter rset = 1

  * supply current of the regulator and its bias, load current taken out
  op
  let ireg_ua = (-i(vsupply) - v(vreg)/rnow - inow)*1e6
  let preg_mw = ireg_ua*1e-3*v(vdd)
  set ireg_now = "$&ireg_ua"
  set preg_now = "$&preg_mw"

  * closed loop, VCTRL to VREG; the loop gain follows from it as H/(1-H) because the
  * feedback is VREG itself
  alter vset acmag = 1
  ac dec 40 100k 3g
  let h = v(vreg)
  let loopgain = h/(1-h)
  meas ac bw_hz when vdb(vreg)=-3
  meas ac crossover_hz when vdb(loopgain)=0 fall=1
  let margin = 180 + 180/pi*cph(loopgain)
  meas ac pm_deg find margin at=crossover_hz
  meas ac peak_db max vdb(vreg)
  let bw_mhz = bw_hz/1e6
  set bw_now = "$&bw_mhz"
  set pm_now = "$&pm_deg"
  set peak_now = "$&peak_db"
  alter vset acmag = 0

  * supply rejection
  alter vsupply acmag = 1
  ac dec 20 1meg 100meg
  meas ac psrr_db find vdb(vreg) at=10meg
  let rejection = -psrr_db
  set psrr_now = "$&rejection"
  alter vsupply acmag = 0

  * offset and kickback with the pulsed load, VCTRL held by the filter
  * The pulse train shifts the mean of VREG by up to 12 mV at first, and the lag-lead path takes
  * it back within about 1 us, so the mean is read over the last 200 ns of 1 us.
  alter rset = 1meg
  tran 20p 1u 0 20p
  meas tran vreg_mean avg v(vreg) from=800n to=1u
  meas tran vctrl_mean avg v(vctrl) from=800n to=1u
  meas tran vreg_pp pp v(vreg) from=800n to=1u
  meas tran vctrl_pp pp v(vctrl) from=800n to=1u
  let offset_mv = (vreg_mean - vctrl_mean)*1e3
  let ripple_mv = vreg_pp*1e3
  let kick_uv = vctrl_pp*1e6

  if k = 0
    set tag = "0v7"
  end
  if k = 1
    set tag = "1v0"
  end
  if k = 2
    set tag = "1v3"
  end
  set offset_now = "$&offset_mv"
  set ripple_now = "$&ripple_mv"
  set kick_now = "$&kick_uv"
  echo offset_{$tag}_mv = $offset_now
  echo bw_{$tag}_mhz = $bw_now
  echo pm_{$tag}_deg = $pm_now
  echo peaking_{$tag}_db = $peak_now
  echo psrr10_{$tag}_db = $psrr_now
  echo vreg_ripple_{$tag}_mv = $ripple_now
  echo vctrl_kick_{$tag}_uv = $kick_now
  echo supply_current_{$tag}_ua = $ireg_now
  echo power_{$tag}_mw = $preg_now

  if $bw_now < $bw_min
    set bw_min = $bw_now
  end
  if $psrr_now < $psrr_min
    set psrr_min = $psrr_now
  end
  if $pm_now < $pm_min
    set pm_min = $pm_now
  end
  let offset_abs = abs(offset_mv)
  if offset_abs > $offset_max
    set offset_max = "$&offset_abs"
  end
  let k = k + 1
end

* no load at both ends of the window, only the bleed inside the regulator
let k = 0
repeat 2
  let vnow = 0.6 + 0.7*k
  alterparam vset = $&vnow
  alterparam rload = 1g
  alterparam iring = 0
  reset
  alter rset = 1
  alter vset acmag = 1
  ac dec 40 10k 3g
  let h = v(vreg)
  let loopgain = h/(1-h)
  meas ac crossover_hz when vdb(loopgain)=0 fall=1
  let margin = 180 + 180/pi*cph(loopgain)
  meas ac pm_deg find margin at=crossover_hz
  set pm_now = "$&pm_deg"
  alter vset acmag = 0
  if k = 0
    echo "pm_noload_0v6_deg = $pm_now"
  else
    echo "pm_noload_1v3_deg = $pm_now"
  end
  if $pm_now < $pm_min
    set pm_min = $pm_now
  end
  let k = k + 1
end

* load step of 2 mA in 1 ns on top of the 1.0 V load
alterparam vset = 1.0
alterparam rload = 533
alterparam iring = 0.625m
alterparam period = 1.481n
reset
alter rset = 1meg
alter @istep[pulse] = [ 0 2m 20n 1n 1n 40n 200n ]
tran 20p 100n 0 20p
meas tran step_base avg v(vreg) from=10n to=20n
meas tran step_low min v(vreg) from=20n to=40n
meas tran step_high max v(vreg) from=61n to=80n
meas tran step_end avg v(vreg) from=50n to=60n
let step_undershoot_mv = (step_base - step_low)*1e3
let step_overshoot_mv = (step_high - step_base)*1e3
let step_regulation_mv = (step_base - step_end)*1e3
echo "step_undershoot_mv = $&step_undershoot_mv"
echo "step_overshoot_mv = $&step_overshoot_mv"
echo "step_regulation_mv = $&step_regulation_mv"
alter @istep[pulse] = [ 0 0 20n 1n 1n 40n 200n ]

* settling tail after a held 2 mA step, the ring's current steady
* The lag-lead path takes out the last of the error with the closed-loop pole near its zero, so
* the error is read against the mean of the last 200 ns of a 2.1 us run.
alter @iring[pulse] = [ 0.625m 0.625m 0 50p 50p 1n 2n ]
alter @istep[pulse] = [ 0 2m 100n 1n 1n 10u 20u ]
tran 0.1n 2.1u 0 0.5n
meas tran settle_final avg v(vreg) from=1.9u to=2.1u
let settle_error_mv = (v(vreg) - settle_final)*1e3
let settle_after = time gt 101n
let settle_outside = (abs(settle_error_mv) gt 1) * settle_after * time
let step_settle_1mv_ns = (vecmax(settle_outside) - 100n)*1e9
meas tran step_tail_100ns_mv find settle_error_mv at=200n
meas tran step_tail_300ns_mv find settle_error_mv at=400n
echo "step_settle_1mv_ns = $&step_settle_1mv_ns"
echo "step_tail_100ns_mv = $&step_tail_100ns_mv"
echo "step_tail_300ns_mv = $&step_tail_300ns_mv"
alter @istep[pulse] = [ 0 0 20n 1n 1n 40n 200n ]

* output noise at 1.0 V with the load resistor, 10 kHz to 25 MHz
alter rset = 1
op
noise v(vreg) vset dec 20 10k 25meg 1
let noise_uv = onoise_total*1e6
echo "vreg_noise_uv = $&noise_uv"

* output noise at the lock point with the ring as 350 ohm, bias block included
alterparam rload = 350
alterparam iring = 0
reset
alter rset = 1
op
noise v(vreg) vset dec 20 100k 10meg
setplot previous
let noise_density_nv = onoise_spectrum*1e9
let noise_max_nv = vecmax(noise_density_nv)
echo "noise_max_nv = $&noise_max_nv"
noise v(vreg) vset lin 2 2meg 3meg
setplot previous
let noise_2mhz_nv = onoise_spectrum[0]*1e9
echo "noise_2mhz_nv = $&noise_2mhz_nv"

echo "offset_max_mv = $offset_max"
echo "bw_min_mhz = $bw_min"
echo "psrr10_min_db = $psrr_min"
echo "pm_min_deg = $pm_min"
.endc
.end
