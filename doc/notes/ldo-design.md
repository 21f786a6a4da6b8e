# Regulator

The regulator is a unity-gain follower of VCTRL with a PMOS pass device (pfet_01v8_lvt, L 0.35 µm,
320 µm) in saturation and 100 pF of MIM decoupling on VREG. The error amplifier has two stages. The
first is an nfet_01v8_lvt pair with a pfet_01v8_lvt mirror load; VCTRL drives the output side and
VREG the mirror side. VCTRL sees two gates only, so it carries no DC current. The second stage is
a PMOS common source (XM5) whose current an nmos mirror (1:8) sinks from the diode-connected pass
finger XM8, which sets the pass gate. The pass is 16 such fingers, so the pass current is about 128
times the current of XM5, and the pass gate never needs more swing than its own VSG.

Every node of the amplifier that faces the pass gate is referred to VDD (the mirror load, XM5, the
lag-lead capacitor), so VDD ripple moves them together and the pass VSG stays put. What remains is
the output conductance of the pass device. XMX cancels most of it: its gate is a copy of the pass
gate low-passed to ground above 180 kHz, so its current rises with VDD and takes that current from
XM8, and the pass gate rises a little more than VDD. Its width is tuned at 10 MHz on the bench.

The output capacitor is the dominant pole. A series RC at the first-stage output (5.5 kΩ, 20 pF)
gives high gain at low frequency and a flat gain of about 1.4 above its zero near 1.4 MHz, so the
loop crosses over at 40 to 80 MHz with the ring's load. The pass-gate pole moves with the load
current and so does the crossover, so the ratio holds. XRG (10 kΩ from VDD to the pass gate) and
the 100 µA bleed keep that pole up with no load, and XMK keeps at least 10 µA in XM5 so that the
mirror load stays saturated at ff with a light load.

IBLDO is used through a 250 kΩ and 1.8 pF low-pass, because the pass mirror multiplies any ripple
on the tail, floor and bleed currents by about 130.

| port | use |
|---|---|
| VCTRL | reference, gate of XM2 only |
| VREG | output, 100 pF on chip |
| IBLDO | bias line, 2x tail, 1x floor, 10x bleed mirrors with L 2 |
| LDO_EN | high: on. low: pass gate and second stage to VDD, tail, floor and bleed cut, VREG pulled to VSS |
| VDD, VSS | supply |

## Results

Bench `ldo` (`signoff sim signoff/regstrobe.toml ldo --corner NAME`), schematic, with the bias
block as drawn in `spice/bias.spice` and a ring-like load of a resistor plus a pulse train: 1 mA at
0.7 V and 550 MHz, 2.5 mA at 1.0 V and 675 MHz, 4 mA at 1.3 V and 800 MHz. VCTRL is held by the loop
filter's capacitors for the transient figures. Bandwidth and phase margin come from the AC
response VCTRL to VREG; the loop gain is taken as H/(1-H), which holds because the feedback is
VREG itself (a loop broken at the XM1 gate gave 56 MHz and 54° against 54.5° from H at
tt_1v80_27, 1.0 V). Supply current is the VDD current less the load
current, so it includes the bleed and the bias block.

| figure | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|
| offset at 0.7 / 1.0 / 1.3 V (mV) | 1.3 / 0.1 / -1.3 | 0.6 / -0.5 / -2.1 | 3.6 / 1.1 / -0.8 |
| bandwidth at 0.7 / 1.0 / 1.3 V (MHz) | 85 / 112 / 128 | 103 / 139 / 155 | 66 / 89 / 104 |
| PSRR at 10 MHz, 0.7 / 1.0 / 1.3 V (dB) | 44.6 / 39.7 / 40.7 | 39.9 / 38.7 / 36.1 | 41.4 / 47.9 / 36.5 |
| phase margin with load, least (deg) | 53.7 | 51.8 | 55.2 |
| phase margin with no load at 0.6 / 1.3 V (deg) | 55.6 / 59.7 | 61.4 / 64.3 | 51.0 / 53.9 |
| supply current at 0.7 / 1.0 / 1.3 V (µA) | 273 / 437 / 655 | 283 / 465 / 711 | 262 / 412 / 609 |
| power at 1.0 V (mW) | 0.79 | 0.79 | 0.78 |
| 2 mA load step: dip / overshoot (mV) | 61 / 29 | 45 / 21 | 80 / 40 |
| VCTRL ripple from the load at 1.0 V (µV pp) | 180 | 164 | 203 |
| VREG noise, 10 kHz to 25 MHz at 1.0 V (µV rms) | 119 | 95 | 148 |

PSRR at 10 MHz misses 40 dB by up to 4 dB at the ends of the window and at 1.0 V at ss and tt,
and power passes 1 mW above about 3 mA of load (1.15 to 1.22 mW at 4 mA). A 2 mA load step leaves
25 to 44 mV of error 30 to 40 ns later, which the lag-lead path removes with a time constant of
some 100 ns. The noise figure includes the bias block and the bench's load resistor.

Not run: the real ring as the load, mismatch, the crossings of the specification's ranges, and a
start-up transient from LDO_EN. Disable was checked only at the operating point in a scratch run
(pass gate within 4 mV of VDD at ff_1v89_105).
