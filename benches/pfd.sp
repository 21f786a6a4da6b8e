pfd pulse widths against phase offset, reset width, lock flag and supply current

.include spice/pfd.spice

.param per=20n offset=0
.param tref=6n

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* delayed reference through an inverter pair at half the drive of the feedback path
vref refs 0 pulse(0 {vdd} {tref} 50p 50p {per/2-50p} {per})
xrp1 refn refs vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn1 refn refs vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2 refd refn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn2 refd refn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback through an inverter pair like the divider output stage
vfb fbs 0 pulse(0 {vdd} {tref+offset} 50p 50p {per/2-50p} {per})
xfp1 fbn fbs vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn1 fbn fbs vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp2 fb fbn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn2 fb fbn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut refd fb up upb dn dnb ok vdd vss pfd

* pump input inverters and wiring
xlupp lup up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlupn lup up vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlupbp lupb upb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlupbn lupb upb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldnp ldn dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldnn ldn dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldnbp ldnb dnb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldnbn ldnb dnb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwu up vss 4f
cwub upb vss 4f
cwd dn vss 4f
cwdb dnb vss 4f
cwr refd vss 8f
cwf fb vss 12f
xok1 okn ok vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xok2 okn ok vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.options method=trap
.control
let offsets = vector(6)
let offsets[0] = -2e-9
let offsets[1] = -0.5e-9
let offsets[2] = 0
let offsets[3] = 0.5e-9
let offsets[4] = 2e-9
let offsets[5] = -5e-9
let k = 0
* positive offset: refd leads and up pulses; m5 is fb leading by 5 ns
foreach case m2 m05 0 p05 p2 m5
  let off = offsets[k]
  alterparam offset = $&off
  reset
  tran 10p 67n 0
  meas tran vsup avg v(vdd) from=1n to=2n
  let half = vsup/2
  * third reference cycle
  let t3 = 40n
  meas tran lead trig v(refd) val=$&half rise=1 td=$&t3 targ v(fb) val=$&half rise=1 td=$&t3
  meas tran wup trig v(up) val=$&half rise=1 td=$&t3 targ v(up) val=$&half fall=1 td=$&t3
  meas tran wdn trig v(dn) val=$&half rise=1 td=$&t3 targ v(dn) val=$&half fall=1 td=$&t3
  meas tran okv find v(ok) at=65n
  meas tran iavg avg i(vdd) from=26n to=66n
  let lead_ps = lead*1e12
  let up_ps = wup*1e12
  let dn_ps = wdn*1e12
  let ok_level = okv/vsup
  let idd_ua = -iavg*1e6
  echo "lead_ps_$case = $&lead_ps"
  echo "up_width_ps_$case = $&up_ps"
  echo "dn_width_ps_$case = $&dn_ps"
  echo "phase_ok_$case = $&ok_level"
  if k = 2
    meas tran tsample trig v(refd) val=$&half rise=1 td=$&t3 targ v(xdut.u_sck) val=$&half rise=1 td=$&t3
    let reset_ps = (up_ps + dn_ps)/2
    let skew_ps = (up_ps - dn_ps) - lead_ps
    let sample_ps = tsample*1e12
    echo "reset_width_ps = $&reset_ps"
    echo "input_skew_ps = $&skew_ps"
    echo "sample_delay_ps = $&sample_ps"
    echo "idd_ua = $&idd_ua"
  end
  let k = k + 1
end
.endc
.end
