bias block enable, start-up and line currents

.include spice/bias.spice

* supplies and enable
vsupply vdd 0 {vdd}
vload vdd_load 0 {vdd}
vdrive drive 0 pulse(0 {vdd} 0.5u 100p 100p 10u 20u)
rdrive drive enable 1k

xbias enable ibcp ibldo ibdtc vdd 0 bias

* consumer mirrors
vsense_cp vdd_load top_cp 0
XPCP mirror_cp mirror_cp top_cp top_cp sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNCP mirror_cp ibcp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_ldo vdd_load top_ldo 0
XPLDO mirror_ldo mirror_ldo top_ldo top_ldo sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNLDO mirror_ldo ibldo 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_dtc vdd_load top_dtc 0
XPDTC mirror_dtc mirror_dtc top_dtc top_dtc sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNDTC mirror_dtc ibdtc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.options method=trap
.control
set num_threads=1
tran 1n 4u 0 2n

* off state
meas tran line_off_max max v(ibcp) from=0.1u to=0.5u
meas tran supply_off avg i(vsupply) from=0.3u to=0.5u

* settled state
meas tran current_cp avg i(vsense_cp) from=3.5u to=4u
meas tran current_ldo avg i(vsense_ldo) from=3.5u to=4u
meas tran current_dtc avg i(vsense_dtc) from=3.5u to=4u
meas tran supply_on avg i(vsupply) from=3.5u to=4u
meas tran vdd_level avg v(vdd) from=3.5u to=4u
let half = vdd_level / 2
meas tran enable_time when v(enable)=$&half rise=1

* start-up ends when every line stays within 5% of its settled current
let late_cp = time * (abs(i(vsense_cp) - current_cp) gt 0.05 * current_cp)
let late_ldo = time * (abs(i(vsense_ldo) - current_ldo) gt 0.05 * current_ldo)
let late_dtc = time * (abs(i(vsense_dtc) - current_dtc) gt 0.05 * current_dtc)
let settle = vecmax(late_cp)
if vecmax(late_ldo) > settle
  let settle = vecmax(late_ldo)
end
if vecmax(late_dtc) > settle
  let settle = vecmax(late_dtc)
end

let ibcp_ua = current_cp * 1e6
let ibldo_ua = current_ldo * 1e6
let ibdtc_ua = current_dtc * 1e6
let startup_ns = (settle - enable_time) * 1e9
let supply_ua = -supply_on * 1e6
let power_uw = -supply_on * vdd_level * 1e6
let supply_off_na = -supply_off * 1e9
let line_off_mv = line_off_max * 1e3
echo "ibcp_ua = $&ibcp_ua"
echo "ibldo_ua = $&ibldo_ua"
echo "ibdtc_ua = $&ibdtc_ua"
echo "startup_ns = $&startup_ns"
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"
echo "supply_off_na = $&supply_off_na"
echo "line_off_mv = $&line_off_mv"
.endc

.end
