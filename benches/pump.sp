* charge pump: net charge at zero phase, pump current and up/dn mismatch over the control window

.param vcalm=0.95 vlock=1.0 vlow=0.7 vhigh=1.3
.options method=trap trtol=1

* supply, bias line and unit reference
vdd vdd 0 {vdd}
ibias vdd ibcp 10u
xbias ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcalm vcalm 0 {vcalm}

* reference and feedback edges: 50 MHz, 50 ps edges behind 1 kohm
* cycle 1 settles, cycle 2 is read at zero phase, REFD leads by 5 ns in cycle 3 and FB in cycle 4
vref refsrc 0 pwl(0 0 2n 0 2.05n {vdd} 10n {vdd} 10.05n 0 22n 0 22.05n {vdd} 30n {vdd} 30.05n 0
+ 42n 0 42.05n {vdd} 50n {vdd} 50.05n 0 67n 0 67.05n {vdd} 75n {vdd} 75.05n 0)
vfb fbsrc 0 pwl(0 0 2n 0 2.05n {vdd} 10n {vdd} 10.05n 0 22n 0 22.05n {vdd} 30n {vdd} 30.05n 0
+ 47n 0 47.05n {vdd} 55n {vdd} 55.05n 0 62n 0 62.05n {vdd} 70n {vdd} 70.05n 0)
rref refsrc refd 1k
rfb fbsrc fb 1k

xpfd refd fb up upb dn dnb phase_ok vdd 0 pfd

* trim 13, range low, enabled
vt0 t0 0 {vdd}
vt1 t1 0 0
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 0
vrange range 0 0
ven cp_en 0 {vdd}
xpump up upb dn dnb t0 t1 t2 t3 t4 range cp_en ibcp vcalm vout vdd 0 chargepump
vsense vctrl vout 0

* vctrl held by a source behind 1 kohm, with the filter's shunt capacitor
vhold hold 0 {vlock}
rhold vctrl hold 1k
xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1

.control

alter vhold dc = 0.7
tran 50p 82n
meas tran q_low integ i(vhold) from=21n to=41n
meas tran iup_low avg i(vsense) from=46.3n to=47.3n
meas tran idn_low avg i(vsense) from=66.3n to=67.3n
let spe = q_low / iup_low * 1e12
let mismatch = 200 * (iup_low + idn_low) / (iup_low - idn_low)
let current = iup_low * 1e6
set spe_low = "$&spe"
set mismatch_low = "$&mismatch"
set icp_low = "$&current"

alter vhold dc = 1.0
tran 50p 82n
meas tran q_lock integ i(vhold) from=21n to=41n
meas tran iup_lock avg i(vsense) from=46.3n to=47.3n
meas tran idn_lock avg i(vsense) from=66.3n to=67.3n
let spe = q_lock / iup_lock * 1e12
let mismatch = 200 * (iup_lock + idn_lock) / (iup_lock - idn_lock)
let current = iup_lock * 1e6
set spe_lock = "$&spe"
set mismatch_lock = "$&mismatch"
set icp_lock = "$&current"

alter vhold dc = 1.3
tran 50p 82n
meas tran q_high integ i(vhold) from=21n to=41n
meas tran iup_high avg i(vsense) from=46.3n to=47.3n
meas tran idn_high avg i(vsense) from=66.3n to=67.3n
let spe = q_high / iup_high * 1e12
let mismatch = 200 * (iup_high + idn_high) / (iup_high - idn_high)
let current = iup_high * 1e6
set spe_high = "$&spe"
set mismatch_high = "$&mismatch"
set icp_high = "$&current"

echo "spe_share_ps = $spe_lock"
echo "icp_ua = $icp_lock"
echo "spe $spe_low $spe_lock $spe_high"
echo "mm $mismatch_low $mismatch_lock $mismatch_high"
.endc
.end
