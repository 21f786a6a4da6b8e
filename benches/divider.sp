divider ratio at N = 11, 13 and 16, reset hold and supply current

.include spice/divider.spice

.param per=1.25n p0=0 p1=0 p2=0 p3=0 ext=0

* supplies, the divider on its own source so its current is read alone
vdd vdd 0 {vdd}
vdiv vdiv 0 {vdd}
vss vss 0 0

* 800 MHz clock through an inverter like the output buffer's last stage, with its real load
vclk clks 0 pulse(0 {vdd} 0 100p 100p {per/2-100p} {per})
xcp clk clks vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcn clk clks vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
cclkout clk vss 200f
cwclk clk vss 30f

* controls
vp0 p0 0 {p0*vdd}
vp1 p1 0 {p1*vdd}
vp2 p2 0 {p2*vdd}
vp3 p3 0 {p3*vdd}
ve e 0 {ext*vdd}
vrst resetb 0 pwl(0 0 5n 0 5.1n {vdd})

xdut clk p0 p1 p2 p3 e fb resetb vdiv vss divider

* pfd input and fb-domain logic
cwfb fb vss 12f
xlp fbl fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln fbl fb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.options method=trap
.control
set num_threads=1
let ratios = vector(3)
let ratios[0] = 11
let ratios[1] = 13
let ratios[2] = 16
let k = 0
foreach n 11 13 16
  let nn = ratios[k]
  let b0 = 0
  let b1 = 0
  let b2 = 0
  let x = 0
  if nn = 11
    let b0 = 1
    let b1 = 1
  end
  if nn = 13
    let b0 = 1
    let b2 = 1
  end
  if nn = 16
    let x = 1
  end
  alterparam p0 = $&b0
  alterparam p1 = $&b1
  alterparam p2 = $&b2
  alterparam ext = $&x
  reset
  tran 25p 130n 0
  meas tran vsup avg v(vdd) from=1n to=2n
  let half = vsup/2
  meas tran fbhold max v(fb) from=0.5n to=5n
  meas tran tfb trig v(fb) val=$&half rise=2 targ v(fb) val=$&half rise=6
  meas tran tfirst when v(fb)=$&half rise=2
  meas tran tlast when v(fb)=$&half rise=6
  meas tran tclk trig v(clk) val=$&half rise=1 td=$&tfirst targ v(clk) val=$&half rise=41 td=$&tfirst
  meas tran idiv avg i(vdiv) from=$&tfirst to=$&tlast
  let ratio = (tfb/4)/(tclk/40)
  let idd_ua = -idiv*1e6
  let power_mw = idd_ua*vsup*1e-3
  let hold_v = fbhold
  echo "ratio_n$n = $&ratio"
  echo "idd_ua_n$n = $&idd_ua"
  echo "power_mw_n$n = $&power_mw"
  echo "fb_in_reset_v_n$n = $&hold_v"
  let k = k + 1
end
.endc
.end
