# Ring: oscillator gain above the loop budget

## Seen

The ring bench (schematic) reads KVCO/f at the lock point of 2.72 per volt at tt_1v80_27 and
2.75 per volt at ss_1v71_n40, against the 1.2 to 1.7 per volt that the loop budgets assume.
Every band and corner reads 2.6 to 3.0 per volt at VCAL mid.

## Cause

An inverter ring on its own supply runs at about f ∝ (V − Vt)^α / V, so
KVCO/f = α/(V − Vt) − 1/V. The loop filter places VCAL mid 0.40 to 0.45 V above the larger
lvt threshold of the ring's devices at L = 0.35 (linear extrapolation: nfet 0.54 V at
tt_1v80_27, pfet 0.66 V at ss_1v71_n40, nfet 0.47 V at ff_1v89_105). With α near 1.35 that
gives 2.6 to 2.9 per volt. A bare ring reaches 1.7 per volt only at 1.15 V and 1.46 at 1.25 V
(tt_1v80_27), which would put VCAL high past the 1.3 V ceiling at ss_1v71_n40.

## What was tried

All at tt_1v80_27 with an ideal VREG at VCAL mid, schematic.

| change | KVCO/f, per volt | speed against the plain ring |
|---|---|---|
| plain ring, pmos/nmos width 1, 2 or 3 | 2.6 to 2.8 | 1 |
| MOS capacitors on the stage nodes | 2.4 | (adds load) |
| source resistors, R·W = 1.5 kΩ·µm | 2.15 | 0.76 |
| source resistors, R·W = 6 kΩ·µm | 1.74 | 0.47 |
| MIM behind an always-on switch on each node | 2.5 to 2.8 | no useful change |

Source degeneration lowers the gain because the current grows more nearly linearly with the
overdrive, but the ring must then be made proportionally wider to keep 800 MHz, and its own
gate capacitance sets the power. Reaching 1.7 per volt needs about four times the ring current
budget, and the resistors add thermal noise.

## Status

Open. The ring keeps plain inverters and the bench reports the measured gain. The loop must be
worked with it. The pump trim still reaches the bandwidth target (the calibration reads the
gain from its own counts), but the regulator noise and supply terms of the jitter budgets scale
with the gain, by about 1.9 against the 1.45 per volt assumed.
