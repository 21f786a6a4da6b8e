* ring, output buffer and divider for the loop bench's settling runs, fitted at the corner
* the loop bench writes the parameters from its own runs of the transistor ring, buffer and divider:
* osc_f0, osc_f1, osc_f2 (ghz), osc_v0 (v), osc_i0 (a), osc_gi (s), div_n, the divider's starting
* count div_i_count, and FB's edge times and delays fb_rise_time, fb_fall_time, fb_rise_delay,
* fb_fall_delay (s)
* the oscillator's phase lives in the divider's d_osc, so no analog node carries the output clock
* and the run needs time steps only at the reference and FB edges

.subckt ring VREG B0 B1 B2 B3 OSC VSS
* output frequency in ghz as a quiet voltage
bfreq OSC VSS v = osc_f0 + osc_f1*(v(VREG) - osc_v0) + osc_f2*(v(VREG) - osc_v0)*(v(VREG) - osc_v0)
* supply current of the ring
bload VREG VSS i = osc_i0 + osc_gi*(v(VREG) - osc_v0)
.ends ring

.subckt outbuf IN VREG OUT VDD VSS
bcopy OUT VSS v = v(IN)
.ends outbuf

* FB rises one buffer and divider delay after an oscillator edge and stays high for one
* oscillator period, as the transistor divider's last flop gives it. RESETB low masks FB without
* stopping the count, so a run can start with the oscillator in phase and no FB pulse before the
* first reference edge.
.subckt divider CLK P0 P1 P2 P3 E FB RESETB VDD VSS
aosc CLK osc vco
adiv osc fbd divide
areset [RESETB] [resetd] to_digital
amask [fbd resetd] fbm mask
aout [fbm] [FB] to_analog
.model to_digital adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
.model mask d_and(rise_delay=1e-12 fall_delay=1e-12)
.model vco d_osc(cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
.model divide d_fdiv(div_factor={div_n} high_cycles=1 i_count={div_i_count} rise_delay={fb_rise_delay}
+ fall_delay={fb_fall_delay})
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise={fb_rise_time} t_fall={fb_fall_time})
.ends divider
