# Regulator

The regulator is a unity-gain follower of VCTRL with a PMOS pass device (pfet_01v8_lvt, L 0.35 µm,
320 µm) in saturation and 100 pF of MIM decoupling on VREG. The error amplifier has two stages. The
first is an nfet_01v8_lvt pair (W 112, L 0.5, 225 µA of tail) with a pfet_01v8_lvt mirror load;
VCTRL drives the output side and VREG the mirror side. VCTRL sees two gates only, so it carries no
DC current. The second stage is a PMOS common source (XM5) whose current a degenerated nmos mirror
(1:2) sinks from the diode-connected pass finger XM8, which sets the pass gate. The pass is 16 such
fingers, so the pass current is at most 32 times the current of XM6, and the pass gate never needs
more swing than its own VSG.

Every node of the amplifier that faces the pass gate is referred to VDD (the mirror load, XM5, the
lag-lead capacitor), so VDD ripple moves them together and the pass VSG stays put. What remains is
the output conductance of the pass device. XMX cancels most of it: its gate is a copy of the pass
gate low-passed to ground above 180 kHz, so its current rises with VDD and takes that current from
XM8, and the pass gate rises a little more than VDD. Its width is tuned at 10 MHz on the bench.

The output capacitor is the dominant pole. A series RC at the first-stage output (920 Ω, 40 pF)
gives high gain at low frequency and a flat gain of about 2 above its zero near 4.3 MHz, so the
loop crosses over at 29 to 95 MHz with the ring's load. The pass-gate pole moves with the load
current and so does the crossover, so the ratio holds. XRG (10 kΩ from VDD to the pass gate) and
the 100 µA bleed keep that pole up with no load, and XMK keeps at least 10 µA in XM5 so that the
mirror load stays saturated at ff with a light load.

The amplifier is sized for an output noise of 10 nV/√Hz or less from 100 kHz to 10 MHz. The pair
runs at a high current for its shot-like noise, and the mirror XM6 to XM7 sits on res_high_po
source resistors that drop about 0.1 V at the lock point, which halves the mirror's noise. The
noise note gives the cause and the sizes. The drop grows with the load, and the resistors are as
large as the pass's load range allows: the regulator holds VREG up to 8 mA at ss_1v71_n40 and
1.3 V, above the ring's 6.3 mA at VCAL high in its fastest band (the load range note).

IBLDO is used through a 250 kΩ and 1.8 pF low-pass, because the pass mirror multiplies any ripple
on the floor current by up to 32. With the mirror gates the low-pass holds about 4 pF, which
through 250 kΩ would take some 5 µs to charge from 0 V. At start a switch (XMSB) shorts the
resistor while a copy of the filtered current (XMC1, 0.75 of the line) is below a copy of the line
itself (XMC4, 0.5 of it), so the filter charges at the line's own 10 µA from BIAS_EN on and the
switch opens at about two thirds of the settled current. The comparator is not gated by LDO_EN,
because the filter must already be charged when the regulator is enabled, and it draws 10 µA
while the bias runs. Once the filter has settled XMC1 holds the switch's gate near 0.1 V, so the
switch is off with its gate about 0.6 V below its source at every CI corner.

From LDO_EN the first stage's output starts at VDD and the tail must pull it, and the lag-lead
capacitor with it, about 0.6 V down before XM5 and the pass device conduct. XMS adds a pull-down
from that node into VREG while VREG is more than a threshold below VCTRL, which happens only at
start, so it is off in regulation with its gate and source a few millivolts apart. XMSS opens its
path while the regulator is disabled and VREG is held low.

| port | use |
|---|---|
| VCTRL | reference, gate of XM2 only |
| VREG | output, 100 pF on chip |
| IBLDO | bias line, 22.5x tail, 1x floor, 10x bleed mirrors with L 2 |
| LDO_EN | high: on. low: pass gate and second stage to VDD, tail, floor and bleed cut, VREG pulled to VSS |
| VDD, VSS | supply |

## Results

Bench `ldo` (`signoff sim signoff/regstrobe.toml ldo --corner NAME`), schematic, with the bias
block as drawn in `spice/bias.spice` and a ring-like load of a resistor plus a pulse train: 1 mA at
0.7 V and 550 MHz, 2.5 mA at 1.0 V and 675 MHz, 4 mA at 1.3 V and 800 MHz. VCTRL is held by the loop
filter's capacitors (57 pF, 10 kΩ, 1.1 pF) for the transient figures. Bandwidth and phase margin
come from the AC response VCTRL to VREG; the loop gain is taken as H/(1-H), which holds because the
feedback is VREG itself (a loop broken at the XM1 gate gave 56 MHz and 54° against 54.5° from H at
tt_1v80_27, 1.0 V, in the first design). Supply current is the VDD current less the load current,
so it includes the bleed and the bias block. The noise densities are read at 1.0 V with the ring
as 350 Ω from VREG and VCTRL from a quiet source, the bias block included.

| figure | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|
| offset at 0.7 / 1.0 / 1.3 V (mV) | 3.7 / 2.4 / 1.0 | 2.3 / 1.4 / 0.0 | 13.3 / 5.8 / 2.7 |
| bandwidth at 0.7 / 1.0 / 1.3 V (MHz) | 92 / 144 / 170 | 120 / 187 / 207 | 50 / 100 / 129 |
| PSRR at 10 MHz, 0.7 / 1.0 / 1.3 V (dB) | 40.3 / 40.9 / 45.0 | 38.8 / 40.5 / 41.8 | 43.2 / 46.1 / 39.5 |
| phase margin with load, least (deg) | 53.3 | 50.5 | 58.5 |
| phase margin with no load at 0.6 / 1.3 V (deg) | 55.6 / 58.5 | 61.0 / 63.5 | 42.6 / 53.6 |
| supply current at 0.7 / 1.0 / 1.3 V (µA) | 486 / 727 / 1019 | 477 / 754 / 1085 | 490 / 705 / 969 |
| power at 1.0 V (mW) | 1.31 | 1.29 | 1.33 |
| 2 mA load step: dip / overshoot (mV) | 44 / 39 | 32 / 27 | 59 / 57 |
| held 2 mA step: error 100 ns / 300 ns after (mV) | -2.1 / 0.03 | -2.4 / 0.02 | -1.5 / 0.08 |
| held 2 mA step: time to stay within 1 mV (ns) | 127 | 139 | 111 |
| VCTRL ripple from the load at 1.0 V (µV pp) | 526 | 479 | 600 |
| VREG noise, 10 kHz to 25 MHz at 1.0 V (µV rms) | 29.4 | 23.0 | 39.5 |
| VREG noise density, largest from 100 kHz to 10 MHz (nV/√Hz) | 6.44 | 5.73 | 8.15 |
| VREG noise density at 2 MHz (nV/√Hz) | 5.48 | 4.55 | 6.58 |

PSRR at 10 MHz misses 40 dB by 1.2 dB at ss_1v71_n40 and 0.7 V and by 0.5 dB at ff_1v89_105
and 1.3 V. Power passes the 1 mW budget at every load, because the pair's current is set by its
noise. The larger pair couples the tail's ripple into VCTRL through its gate capacitance, so the
kickback is about three times that of the first design; the pair adds about 70 fF to VCTRL
(101 fF at 2 MHz, tt). The offset at ff with 1 mA of load comes from the mirror load, whose output
side sits within 0.26 V of VDD there.

The small-signal transfer VREG/VCTRL at 1.0 V with the ring as a resistor fits
H(s) = k (1 + s/ωz) / (1 + s/ωp) / (1 + s/(ω0 Q) + s²/ω0²) / (1 + s/ωx) within 0.1% from 1 to
30 MHz and 1% from 1 to 100 MHz (scratch `.ac` runs, schematic). The lag-lead network leaves the doublet
ωz, ωp, and above it the gain is lower by 1 - ωp/ωz.

| load | corner | k | fz (MHz) | fp (MHz) | 1 - fp/fz | f0 (MHz) | Q | fx (MHz) |
|---|---|---|---|---|---|---|---|---|
| 500 Ω (2 mA) | tt_1v80_27 | 0.998 | 4.33 | 4.29 | 0.9% | 110 | 0.98 | 253 |
| 500 Ω (2 mA) | ss_1v71_n40 | 0.999 | 3.52 | 3.47 | 1.2% | 139 | 1.08 | 295 |
| 500 Ω (2 mA) | ff_1v89_105 | 0.992 | 7.18 | 7.17 | 0.1% | 84 | 0.77 | 224 |
| 350 Ω (2.9 mA) | tt_1v80_27 | 0.998 | 4.32 | 4.20 | 2.7% | 123 | 1.08 | 277 |
| 350 Ω (2.9 mA) | ss_1v71_n40 | 0.998 | 3.51 | 3.43 | 2.4% | 151 | 1.20 | 316 |
| 350 Ω (2.9 mA) | ff_1v89_105 | 0.994 | 5.46 | 5.30 | 3.1% | 99 | 0.88 | 250 |
| 250 Ω (4 mA) | tt_1v80_27 | 0.997 | 4.32 | 4.13 | 4.4% | 137 | 1.17 | 304 |
| 250 Ω (4 mA) | ss_1v71_n40 | 0.997 | 3.51 | 3.38 | 3.6% | 164 | 1.33 | 339 |
| 250 Ω (4 mA) | ff_1v89_105 | 0.994 | 5.44 | 5.14 | 5.6% | 113 | 0.97 | 277 |

A second doublet near 146 kHz, from the filter at the gate of XMX, is about 0.1% or less.
The first design gave 1.2 / 1.1 MHz (8%) at tt, 1.0 / 0.94 MHz (6%) at ss and 1.5 / 1.3 MHz (10%)
at ff with 350 Ω.

The start is read on the `coldstart` bench with the real ring, pump, filter, output buffer and
divider, from VDD at 0 V with every node at 0 V in the sequencer's order, and on the `restart`
bench after EN is cleared for 0.5 µs from the settled state. VREG stays within 10 mV of its
settled value from the times below after LDO_EN (schematic, nominal). At the CI corners they are
runs of the two benches at commit 47c7aaa, at the crossings runs of commit 18cfa3c, whose one deck
ran the power-up exactly as the coldstart deck does and then the restart.

| start | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 | ss 1.71 V 105 °C | ff 1.71 V 105 °C | ff 1.89 V −40 °C | ss −40 °C, rc low | ff 105 °C, rc high |
|---|---|---|---|---|---|---|---|---|
| from power-up (µs) | 0.31 | 0.52 | 0.21 | 0.46 | 0.23 | 0.19 | 0.32 | 0.36 |
| after EN cleared for 0.5 µs (µs) | 0.21 | 0.32 | 0.16 | 0.29 | 0.17 | 0.15 | 0.23 | 0.24 |

The ldo bench at ss_1v71_n40 with the bypass and pull-down reads the offset, bandwidth, PSRR and
phase margin of the table above to within 0.1 dB and 0.1 mV, and 7 to 8 µA more supply current
(commit 18cfa3c, 1.30 mW at 1.0 V). The other corners' rows of that table are from the regulator
without them.

Not run: the real ring as the load on the ldo bench, mismatch, the ldo bench at the crossings with
the bypass and pull-down, and the start with mismatch. Disable was checked only at the operating point in a scratch run
of the first design (pass gate within 4 mV of VDD at ff_1v89_105).
