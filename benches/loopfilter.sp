loop filter calibration voltages, switch settling and hold

.include spice/bias.spice
.include spice/loopfilter.spice

* supply and bias
vsupply vdd 0 {vdd}
vsupply_bias vdd_bias 0 {vdd}
xbias vdd_bias ibcp ibldo ibdtc vdd_bias 0 bias

* controls, 100 ps edges behind 1 kohm
vcal_en cal_en_drive 0 pwl(0 0 1u 0 1.0001u {vdd} 7u {vdd} 7.0001u 0 8.5u 0 8.5001u {vdd})
vs0 s0_drive 0 pwl(0 0 2u 0 2.0001u {vdd} 3u {vdd} 3.0001u 0 4u 0 4.0001u {vdd} 6u {vdd} 6.0001u 0 7.1u 0 7.1001u {vdd})
vs1 s1_drive 0 pwl(0 0 3u 0 3.0001u {vdd} 4u {vdd} 4.0001u 0 5u 0 5.0001u {vdd} 7.1u {vdd} 7.1001u 0)
rcal_en cal_en_drive cal_en 1k
rs0 s0_drive s0 1k
rs1 s1_drive s1 1k

xlf vctrl cal_en s0 s1 vcalm ibldo vdd 0 loopfilter

* next stages: 120 ff on vctrl for the pump output, regulator input and wire (113 ff in ac runs), 50 kohm pump reference on vcalm
xload_vctrl vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xload_vcalm vcalm load_vcalm 0 sky130_fd_pr__res_high_po w=1.41 l=216
vsense_vcalm load_vcalm 0 0

* drive resistance probes
iprobe_vctrl 0 vctrl pwl(0 0 10u 0 10.01u 20u 10.5u 20u 10.51u 0)
iprobe_c1 0 xlf.vc1 pwl(0 0 11u 0 11.01u 20u 11.5u 20u 11.51u 0)

.ic v(vctrl)=0 v(xlf.vc1)=0

.options method=trap
.control
set num_threads=1
tran 2n 12u 0 2n

* reference levels with calibration off
meas tran vcall_v avg v(xlf.vcall) from=0.5u to=0.95u
meas tran vcalm_v avg v(vcalm) from=0.5u to=0.95u
meas tran vcalh_v avg v(xlf.vcalh) from=0.5u to=0.95u
meas tran vtn_v avg v(xlf.vtn) from=0.5u to=0.95u
meas tran vtp_v avg v(xlf.vtp) from=0.5u to=0.95u
meas tran load_a avg i(vsense_vcalm) from=0.5u to=0.95u
meas tran supply_hold avg i(vsupply) from=0.5u to=0.95u
let vcall_ratio = vcall_v / vcalm_v
let vcalh_ratio = vcalh_v / vcalm_v

* settling after each change, 5 mv about the level 0.95 us later
let start = vector(7)
let start[0] = 1u
let start[1] = 2u
let start[2] = 3u
let start[3] = 4u
let start[4] = 5u
let start[5] = 6u
let start[6] = 8.5u
let settle = vector(7)
let final = vector(7)
let k = 0
while k < 7
  let begin = start[k]
  let stop = begin + 0.95u
  meas tran level find v(vctrl) at=$&stop
  let inside = (time gt begin) and (time lt stop)
  let late = time * inside * (abs(v(vctrl) - level) gt 5m)
  let settle[k] = (vecmax(late) - begin) * 1e9
  let final[k] = level
  let k = k + 1
end
let settle_enable_ns = settle[0]
let settle_mid_low_ns = settle[1]
let settle_low_high_ns = settle[2]
let settle_high_low_ns = settle[3]
let settle_low_mid_ns = settle[4]
let settle_mid_high_ns = settle[5]
let settle_reenable_ns = settle[6]
let settle_max_ns = vecmax(settle)
let vctrl_mid_error_mv = (final[0] - vcalm_v) * 1e3
let vctrl_low_error_mv = (final[1] - vcall_v) * 1e3
let vctrl_high_error_mv = (final[2] - vcalh_v) * 1e3

* supply with the buffer driving, settled at mid
meas tran supply_cal avg i(vsupply) from=5.6u to=5.95u

* hold, switches off with 0.32 vcalm across them
meas tran hold_start find v(vctrl) at=7.5u
meas tran hold_end find v(vctrl) at=8.5u
meas tran before_release find v(vctrl) at=6.95u
let drift_uv = (hold_end - hold_start) * 1e6
let release_step_mv = (hold_start - before_release) * 1e3

* drive resistance, 20 ua into each node at the low level
meas tran vctrl_base find v(vctrl) at=9.95u
meas tran vctrl_pushed find v(vctrl) at=10.45u
meas tran c1_base find v(xlf.vc1) at=10.95u
meas tran c1_pushed find v(xlf.vc1) at=11.45u
let drive_vctrl_ohm = (vctrl_pushed - vctrl_base) / 20u
let drive_c1_ohm = (c1_pushed - c1_base) / 20u

let vth_nlvt_v = vtn_v
let vth_plvt_v = vtp_v
let vcalm_load_ua = load_a * 1e6
let supply_hold_ua = -supply_hold * 1e6
let supply_cal_ua = -supply_cal * 1e6
meas tran supply_v avg v(vdd) from=0.5u to=0.95u
let power_hold_uw = supply_hold_ua * supply_v
let power_cal_uw = supply_cal_ua * supply_v
let filter_supply_cal_ua = supply_cal_ua - vcalm_load_ua
echo "vcall_v = $&vcall_v"
echo "vcalm_v = $&vcalm_v"
echo "vcalh_v = $&vcalh_v"
echo "vcall_ratio = $&vcall_ratio"
echo "vcalh_ratio = $&vcalh_ratio"
echo "vth_nlvt_v = $&vth_nlvt_v"
echo "vth_plvt_v = $&vth_plvt_v"
echo "vctrl_mid_error_mv = $&vctrl_mid_error_mv"
echo "vctrl_low_error_mv = $&vctrl_low_error_mv"
echo "vctrl_high_error_mv = $&vctrl_high_error_mv"
echo "settle_enable_ns = $&settle_enable_ns"
echo "settle_mid_low_ns = $&settle_mid_low_ns"
echo "settle_low_high_ns = $&settle_low_high_ns"
echo "settle_high_low_ns = $&settle_high_low_ns"
echo "settle_low_mid_ns = $&settle_low_mid_ns"
echo "settle_mid_high_ns = $&settle_mid_high_ns"
echo "settle_reenable_ns = $&settle_reenable_ns"
echo "settle_max_ns = $&settle_max_ns"
echo "release_step_mv = $&release_step_mv"
echo "drift_uv = $&drift_uv"
echo "drive_vctrl_ohm = $&drive_vctrl_ohm"
echo "drive_c1_ohm = $&drive_c1_ohm"
echo "vcalm_load_ua = $&vcalm_load_ua"
echo "supply_hold_ua = $&supply_hold_ua"
echo "supply_cal_ua = $&supply_cal_ua"
echo "filter_supply_cal_ua = $&filter_supply_cal_ua"
echo "power_hold_uw = $&power_hold_uw"
echo "power_cal_uw = $&power_cal_uw"
.endc

.end
