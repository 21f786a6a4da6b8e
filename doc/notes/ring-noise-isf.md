# Ring phase noise from the impulse sensitivity function

ngspice has no periodic noise analysis and its devices are silent in transient, so the ring's phase
noise is an estimate. It follows the linear time-variant theory of Hajimiri and Lee as given in the
usual textbooks: a simulated impulse sensitivity function (ISF) of each stage node, weighted by the
drain noise of the devices that drive that node at each point of the cycle. `regstrobe/ringnoise.py`
makes the estimate, and `phase_noise(setup, band, vreg)` is what the model calls at each corner.

## Measurement

One ngspice process runs two decks. The first holds the ring of the netlist with its inner stage
nodes brought out as ports (the subcircuit text is copied, not redrawn), VREG from a quiet source,
10 fF of wire on OSC, the output buffer with 230 fF on CLK_OUT and a kit inverter of the divider's
clock input. The deck runs three transients from the same start:

1. 14 ns to read the period and the ring current over four cycles.
2. The unkicked run.
3. The kicked run, with 48 current pulses (5 ps rise and fall, 10 ps flat) taking the nodes n1, n2
   and OSC in turn. Kicks are 2.02 periods apart, so each node's 16 kicks step through the cycle in
   sixteenths, and every kick has at least one period to settle before its shift is read.

Each kick carries 2% of qmax, where qmax = I·T/3 is the charge that each node draws from VREG in a
cycle. A kick's time shift is read at the last OSC rising edge before the next kick, against the
same edge of the unkicked run, less the shift read before the kick. Its phase is taken from the last
OSC rising edge of the kicked run before it. Γ(x) is −2π·Δt/T·qmax/Δq, so a kick that advances the
ring is positive.

The second deck holds 96 copies of the six inverter devices, one for each kick phase of the node
each device drives, with gate and drain held at the node voltages of the unkicked run at that phase
and source and bulk on their rails. Each drain current passes a 0 V source, and unity
current-controlled sources sum them into one output, so the per-device contributions of `.noise`
are drain current densities. The thermal part is everything but the `1overf` term at 1 GHz. The
flicker part is fitted as a power law from 1 kHz to 100 MHz.

With h(x) = Γ(x)/qmax, the cycle mean over the unevenly spaced kick phases gives each device's
shares of the single-sided output phase noise:

| part | S_φ(Δf) |
|---|---|
| white | mean(h²·S_white) / (2πΔf)² |
| flicker | mean(h·√S_flicker(Δf))² / (2πΔf)² |

Flicker is taken as one slow process modulated over the cycle, so its effective ISF is the cycle mean
of Γ·α. The shares are summed by group (nmos thermal, nmos flicker, pmos thermal, pmos flicker).

The two decks take 105 to 117 s of one thread at a corner on a shared machine. The noise deck runs on
the default solver, because KLU breaks `.noise`.

## Results

Command bench `phase` of a private configuration calling `phase_noise` through
`loopbench.signoff_setup()` (`signoff sim`, schematic, one ngspice process). VREG was found by
secant from 30 ns ring runs with the same loads, within 0.02% of 800 MHz. The jitter row is the
ring's own noise as a type-II loop of 2 MHz bandwidth (C1/C2 = 50) leaves it, integrated from 10 kHz
to 25 MHz, with the reference and every other source left out.

| figure | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|
| band, VREG (V) | 7, 0.9363 | 10, 1.0759 | 3, 0.8075 |
| frequency (MHz) | 799.98 | 799.99 | 799.97 |
| qmax (fC) | 1116 | 1462 | 875 |
| Γrms, mean over n1, n2, OSC | 0.966 | 0.954 | 1.005 |
| Γdc, mean over n1, n2, OSC | 0.071 | 0.134 | 0.029 |
| Γdc of n1, n2, OSC | 0.070, 0.072, 0.071 | 0.135, 0.164, 0.102 | 0.029, 0.032, 0.027 |
| L(1 MHz), free-running (dBc/Hz) | −109.6 | −111.5 | −107.2 |
| white part at 1 MHz (dBc/Hz) | −111.1 | −114.1 | −107.9 |
| flicker part at 1 MHz (dBc/Hz) | −115.1 | −114.8 | −115.7 |
| flicker corner (kHz) | 422 | 846 | 200 |
| shares at 1 MHz, nmos thermal / nmos flicker / pmos thermal / pmos flicker (%) | 45 / 16 / 27 / 12 | 31 / 18 / 23 / 28 | 57 / 10 / 28 / 4 |
| ring jitter left by a 2 MHz loop, estimate (ps rms) | 0.84 | 0.66 | 1.13 |
| the same at 1.4 and 2.8 MHz (ps rms) | 1.06, 0.68 | 0.86, 0.52 | 1.40, 0.93 |

The nmos flicker exponent is 1.20 and the pmos one 0.88 at every corner, so the flicker part falls
as 1/Δf^3.2 and 1/Δf^2.9 rather than 1/Δf³. The sampled ISF is close to a sine (about ±1.3 at its
peaks), because the banks keep every node in transition for most of the cycle.

The ss_1v71_n40 and ff_1v89_105 runs had a trial stop detector in the output buffer (see the note on
the buffer's stopped-ring current), which sits behind the same 72 fF input. At tt_1v80_27 the buffer
in its present form gave the same figures to three digits.

At tt_1v80_27 a run with kicks of 4% of qmax gave the same Γrms and S_φ(1 MHz) within 1% and Γdc
within 3%, so the kicks stay linear and the sampling error of Γdc is a few percent.

## Not included

The thermal noise of the bank switches, the band drivers and the off-state holders, the output
buffer's own noise and the regulator's noise on VREG are left out; the regulator has its own term
in the model. Γ is sampled at 16 phases a node, and the noise of each device is read at those
phases only. The crossings of the corners have not been run.
