# Stand-ins of the settling runs

The settling runs keep bias, DTC, PFD, pump, filter and regulator as transistors and replace the
ring, output buffer and divider by the stand-ins of `behavioural/oscillator.spice`. The loop bench
fits them at each corner from its own runs of the transistor blocks, so no analog node carries the
800 MHz clock and the run steps only at the reference and FB edges.

| property the loop sees | stand-in | fitted from |
|---|---|---|
| ring frequency against VREG | quadratic about the lock voltage (`osc_f0`, `osc_f1`, `osc_f2`) | the four ring runs nearest the lock voltage, band picked by calibration |
| ring supply current on VREG | line about the lock voltage (`osc_i0`, `osc_gi`) | the same runs |
| buffer and divider delay, OSC to FB | `fb_rise_delay` of the XSPICE divider, less half the bridge's ramp | lock run |
| FB pulse | high for one oscillator period, as the divider's last flop gives it; `fb_fall_delay` trims the width to the lock run's | lock run |
| FB edge rate | `fb_rise_time`, `fb_fall_time`, the lock run's 20 to 80% times over 0.6 | lock run |

The ring runs hold VREG with a source and load the ring with the transistor output buffer, the
transistor divider at N = 16, the PFD's FB input and the top's wire loads. The lock run is the
same deck at the lock voltage with a 10 ps step, and gives the delays, the FB pulse and the edges.
The stand-in check runs the fitted stand-ins alone at their lock voltage and compares FB's period,
width and rise time and the ring's current with the lock run. The loop bench prints every row
below at each corner (loop bench calibration, schematic).

| figure | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|
| band, lock VREG (V) | 7, 0.9366 | 10, 1.0762 | 3, 0.8077 |
| KVCO/f at the lock point, secant over ±10 mV (1/V) | 2.788 | 2.847 | 2.790 |
| largest residual of the frequency law at its points (%) | 0.034 | 0.026 | 0.030 |
| stand-in lock voltage less the ring's (mV) | −0.13 | −0.09 | −0.15 |
| ring current at lock (mA) | 2.687 | 3.515 | 2.108 |
| stand-in current error at lock (%) | −0.07 | −0.07 | −0.06 |
| output buffer delay, OSC to CLK_OUT (ps) | 341 | 364 | 349 |
| divider delay, CLK_OUT to FB (ps) | 196 | 263 | 163 |
| FB high time against the clock period (ps) | 1263.6, 1249.1 | 1262.5, 1249.4 | 1264.8, 1249.1 |
| stand-in FB high time error (ps) | 0.9 | 0.6 | 0.9 |
| FB 20 to 80% rise and fall (ps) | 39.0, 29.5 | 56.8, 34.6 | 39.6, 31.1 |
| stand-in FB rise error (ps) | 0.0 | 0.0 | 0.0 |
| stand-in FB period error at its lock voltage (ps) | −0.02 | 0.02 | 0.01 |

The divider bench at tt_1v80_27 gives a ratio of 16.0 at N = 16 and 75 µA, with FB held at
54 µV in reset, which agrees with the lock run's count. The ring bench read KVCO/f at the lock
point of 2.72 per volt at tt_1v80_27 (its own lock voltage, with the regulator), against 2.787 here
with VREG held by a source.

Two properties are not reproduced. The stand-in ring has no band drivers on VREG, whose current is
a few µA, and its frequency does not follow the ripple that the ring's own current pulses put on
VREG. The transistor runs carry both.

The earlier stand-in divider held FB high for N/2 periods. The PFD of that time ended DN when FB
fell, because its first stage was precharged while its input was low, so the long stand-in pulse
hid the wrong-way push of a leading FB that the transistor divider's one-period pulse showed. The
PFD now holds UP and DN until reset, and the stand-in gives the one-period pulse, so the settling
runs see the FB that the transistor divider gives.
