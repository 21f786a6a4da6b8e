# Phase-domain model

The model in `model/` describes the locked loop in the phase domain. Its open loop is

    G(s) = (ICP / 2π) · Z(s) · Hldo(s) · KVCO · e^(−s(T/2 + td)) / (s · N)

where Z(s) is R in series with C1, shunted by C2, Hldo(s) is the regulator's transfer from VCTRL
to VREG, KVCO is the ring's gain against VREG at the lock point (Hz/V, taken as 2π·KVCO rad/s/V),
T/2 is half the reference period and stands for the PFD's sampling, and td is the delay of the
PFD, the pump and the divider. The bandwidth is the frequency where |G| falls through one, and the
phase margin is 180° plus the phase of G there, unwrapped from low frequency. Both are read for
N = 11 to 16, each with the band and trim that calibration picks at that corner.

## Parameters

Every parameter comes from a run of the corner's own netlist, made by the model bench
(`benches/model.py`) through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. The deck names below are
those the bench writes in its run folder.

| parameter | run |
|---|---|
| VCAL low, mid and high | `model_vcal`, operating point of the bias and loop filter |
| ring frequency of every band at VCAL low, mid and high | `model_ring_sweep*`, one deck a ring, ring and output buffer with the clock load, VREG held |
| band, trim and range for each N | `calibration.band_search`, `predicted_lock`, `trim_code` on the swept counts |
| lock VREG, KVCO and ring current for each N | `model_ring_lock*`, the picked band 10 mV either side of the estimate |
| ICP for each N | `model_pump`, UP alone and DN alone at the picked code, VOUT at that N's lock voltage; ICP is their mean |
| Hldo for each N | `model_regulator`, `.ac` with the ring as its averaged load (measured current and slope at lock) |
| R, C1, C2 | `model_filter`, `.ac` of the impedance at VCTRL with the pump, regulator and wire load attached, fitted from 30 kHz to 30 MHz |
| td | `model_delays`, REFD or FB edge to half the pump current, plus CLK to FB of the divider |
| pump on-time at lock | `model_delays`, width of UP and DN with REFD and FB together |
| DTC threshold and discharge gate | `model_pathnoise_bias`, dc sweeps of the ramp and of the discharge gate |
| edge noise of the DTC, PFD and divider | `model_pathnoise_*`, one deck for each switching point, `.op`, `.ac` and `.noise` |

The event-driven part needs Hldo in state-space form, so `model.Regulator` keeps a rational fit
beside the measured table. The fit takes the lowest order that is stable and within 0.5% up to
50 MHz. The frequency-domain figures use the measured table itself.

## Noise

Each source reaches the output phase through its own transfer. The loop high-passes the ring's
free-running phase noise by 1/(1 + G). Regulator output noise on VREG goes through KVCO/f and the
same high-pass. Pump and bias current noise go through Z·Hldo·2π·KVCO/s and 1/(1 + G), scaled by
the fraction of the reference period for which the pump's sources are on at lock (both sides
conduct for the reset pulse). The filter resistor's 4kTR reaches VCTRL through the divider of C2
against R and C1. Pump and regulator noise come from `.noise` with per-device contributions,
grouped by instance: the pump's own devices, and the bias block with the VCAL generator that sets
the pump's unit. The ring's noise comes from `regstrobe.ringnoise.phase_noise`, which builds it
from the ring's impulse sensitivity function and `.noise` at the cycle's bias points. The bench
stops with an error if that module is missing, and no ring figure is printed then.

The DTC, the PFD and the divider move the REFD and FB edges that the PFD compares. An edge early by
t is a reference phase of 2π·fREF·t, so a block's edge-time density S_t (s²/Hz, sampled once a
reference period) reaches the output as (2π·fout)²·|G/(1 + G)|²·S_t, low-passed by the closed loop.
`regstrobe.pathnoise` measures S_t from `.noise` at each edge's switching point, as the note on the
reference path's noise describes.

Random jitter is integrated from 10 kHz to 25 MHz at N = 16 and is always a model estimate from
device noise. The reference clock is not the IP's and its own noise is left out. So is the noise
of the DTC's reference loop (its error amplifier and the sense and hold capacitors), which the bench
does not measure.

## Phase step

`model.phase_step` runs the loop cycle by cycle with the same parameters. Each reference cycle
the pump delivers ±ICP for the time between the REF and FB edges, both delayed by td, and the
filter, the regulator's fitted states and the oscillator's phase are propagated exactly over each
interval of constant current. A step moves REF 1 ns earlier, and the phase error FB minus REF at
each reference edge is read with `measure.settling_time(times, errors, 100e-12)`, the definition
used for the transistor runs.

In the loop bench the model's REFD edges also move with the DTC's delay from a run of the DTC alone,
started as the settling run starts it, and its oscillator starts off lock by the frequency error
that the settling pilot measures (see the note on the model's agreement).

## Bench run time

The bench takes 6.5 to 10.5 minutes a corner with one ngspice process on the shared machine
(386, 430 and 624 s in the runs below, with the machine's load near 10). About 200 s of it is the
60 ring runs. One deck holding many rings was tried first and ran slower: 80 rings in one
transient had not finished after five minutes, because every ring's edges hold down the shared
time step, while the corner's header loads in under a second, so one deck a ring costs little.
The ring-noise runs take 90 to 240 s.

## Settling to 100 ps

The loop undershoots a 1 ns step by about 100 ps (−98 ps at ss_1v71_n40, −113 ps at
tt_1v80_27 in the runs below) before it creeps back through the zero. The settling time to
100 ps therefore jumps between about 0.14 µs and 0.4 µs as the undershoot crosses the tolerance,
and a difference of a few picoseconds between the model and the transistors can move the model
error by a factor of two. The step records are written beside the figure so that the whole
response can be compared.

## Results

Model figures from the model bench on the schematic (`signoff sim` with every block in `cell`,
one corner a call, runs tt4, ss4 and ff4, started at 15:27, 15:50 and 15:58 on the tree as it
stood then). Limits are the specification's.

| figure | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 | limit |
|---|---|---|---|---|
| least bandwidth over N = 11..16 (MHz) | 1.87 | 1.89 | 1.80 | 1.4 min |
| greatest bandwidth over N = 11..16 (MHz) | 1.95 | 1.96 | 1.90 | 2.8 max |
| least phase margin (°) | 61.3 | 61.4 | 60.0 | 55 min |
| random jitter at N = 16, estimate, reference left out (ps) | 5.05 | 4.60 | 5.65 | 15 max, 12 stretch |
| ring share (ps) | 0.96 | 0.76 | 1.31 | |
| regulator share (ps) | 2.56 | 2.10 | 3.22 | |
| pump share (ps) | 1.57 | 1.79 | 1.40 | |
| bias share through the pump (ps) | 0.68 | 0.59 | 0.78 | |
| filter resistor share (ps) | 3.88 | 3.56 | 4.15 | |
| largest regulator output noise, 100 kHz to 10 MHz (nV/√Hz) | 6.3 | 5.6 | 7.6 | |
| regulator gain at the bandwidth | 0.96 | 0.95 | 0.95 | |
| KVCO/f at the lock point, N = 16 (1/V) | 2.79 | 2.85 | 2.79 | |
| ICP, N = 16 (µA) | 17.8 | 16.7 | 19.6 | |
| R, C1, C2 as built (kΩ, pF, pF) | 5.02, 114.0, 2.38 | 5.51, 127.4, 2.64 | 4.52, 101.2, 2.15 | |
| loop delay td (ps) | 538 | 622 | 420 | |
| settling of a 1 ns step to 100 ps, N = 16 (µs) | 0.42 | 0.14 | 0.48 | |

The filter resistor is the largest share at every corner, because KVCO/f is 2.8 per volt. The
band and trim picks at each corner are printed by the bench (`nN_band`, `nN_trim`, `nN_range`),
and calibration picks range 0 for every N at all three corners.

With the planted fault (the trim DAC's reference drawn at twice its ratio) the bench gave a least
bandwidth of 1.00 MHz at tt_1v80_27 (run fault_tt on a patched copy of the tree), ICP 9.07 µA at
N = 16, so the bandwidth_low row fails.
