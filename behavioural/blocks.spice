* behavioural stand-ins at the blocks' own ports, a design aid for the loop parameters
* never used in the signed-off loop

.subckt bias BIAS_EN IBCP IBLDO IBDTC VDD VSS
vcp IBCP VSS 0.75
vldo IBLDO VSS 0.75
vdtc IBDTC VSS 0.75
.ends bias

.subckt dtc IN OUT D0 D1 D2 D3 D4 D5 D6 L0 L1 L2 L3 IBDTC VDD VSS
* code zero delay plus 16 ps a code
bdelay code VSS v = (v(D0)>0.9)*1 + (v(D1)>0.9)*2 + (v(D2)>0.9)*4 + (v(D3)>0.9)*8
+ + (v(D4)>0.9)*16 + (v(D5)>0.9)*32 + (v(D6)>0.9)*64
ain [IN] [din] to_digital
abuf din dout delay0
aout [dout] [OUT] to_analog
.model to_digital adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.model delay0 d_buffer(rise_delay=1.0n fall_delay=1.0n)
.ends dtc

.subckt pfd REFD FB UP UPB DN DNB PHASE_OK VDD VSS
ain [REFD FB] [dref dfb] to_digital
aone one_d one
aup one_d dref dnull dreset dup dupb dff
adn one_d dfb dnull dreset ddn ddnb dff
areset [dup ddn] dreset reset_and
azero zero_d zero
anull zero_d dnull buf0
aout [dup dupb ddn ddnb] [UP UPB DN DNB] to_analog
vok PHASE_OK VSS 1.8
.model to_digital adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model one d_pullup
.model zero d_pulldown
.model buf0 d_buffer(rise_delay=1e-12 fall_delay=1e-12)
.model dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p)
.model reset_and d_and(rise_delay=150p fall_delay=30p)
.ends pfd

.subckt chargepump UP UPB DN DNB T0 T1 T2 T3 T4 RANGE CP_EN IBCP VCALM VOUT VDD VSS
* icp = (8 + trim) units of vcalm / 0.95 uA, halved by range
bcp VSS VOUT i = (v(CP_EN)>0.9) * 1e-6 * v(VCALM)/0.95
+ * (8 + (v(T0)>0.9) + 2*(v(T1)>0.9) + 4*(v(T2)>0.9) + 8*(v(T3)>0.9) + 16*(v(T4)>0.9))
+ / (1 + (v(RANGE)>0.9)) * (v(UP) - v(DN)) / 1.8
.ends chargepump

.subckt loopfilter VCTRL CAL_EN S0 S1 VCALM IBLDO VDD VSS
r1 VCTRL vc1 10k
c1 vc1 VSS 57p
c2 VCTRL VSS 1.05p
vcalm VCALM VSS 0.95
vcall vcall VSS 0.798
vcalh vcalh VSS 1.102
.ends loopfilter

.subckt ldo VCTRL VREG IBLDO LDO_EN VDD VSS
* unity follower with a 40 MHz pole
efollow drive VSS VCTRL VSS 1
rpole drive VREG 40
cpole VREG VSS 100p
.ends ldo

.subckt ring VREG B0 B1 B2 B3 OSC VSS
* 800 MHz at 0.95 V in band 5, kvco/f of 1.4 per volt, 7% a band
bband f VSS v = 0.8 * (1 + 1.4*(v(VREG) - 0.95)) * (1 - 0.07*((v(B0)>0.9) + 2*(v(B1)>0.9)
+ + 4*(v(B2)>0.9) + 8*(v(B3)>0.9) - 5))
aosc f dosc vco
aout [dosc] [OSC] to_analog
.model vco d_osc(cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high=1.0 t_rise=40p t_fall=40p)
.ends ring

.subckt outbuf IN VREG OUT VDD VSS
bout OUT VSS v = v(VDD) * (1 + tanh(40*(v(IN) - v(VREG)/2))) / 2
.ends outbuf

.subckt divider CLK P0 P1 P2 P3 E FB RESETB VDD VSS
ain [CLK] [dclk] to_digital
adiv dclk dfb divide
aout [dfb] [FB] to_analog
.model to_digital adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
.model divide d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=50p fall_delay=50p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.ends divider
