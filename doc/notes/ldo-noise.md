# Regulator: output noise

## Seen

A `.noise` run of the first regulator at tt_1v80_27 (bias block and regulator as built, VCTRL
from a quiet source at 1.0 V, the ring as 350 Ω from VREG, schematic) gave 22 to 35 nV/√Hz on
VREG from 10 kHz to 20 MHz. Scratch runs of the same form gave these densities between 100 kHz
and 10 MHz:

| corner | largest (nV/√Hz) | at 2 MHz (nV/√Hz) |
|---|---|---|
| tt_1v80_27 | 28.8 | 28.5 |
| ss_1v71_n40 | 24.2 | 23.5 |
| ff_1v89_105 | 33.7 | 33.7 |

Through the measured oscillator gain this alone is an estimated 11.5 ps rms of random jitter,
against 15 ps for the whole loop, so the regulator is budgeted at 10 nV/√Hz or less from 100 kHz
to 10 MHz at every corner.

## Cause

Inside the regulator's bandwidth VREG carries the error amplifier's input-referred noise at
unity gain. Above the lag-lead zero the first stage's gain is gm·RZ, which was about 1.3 (RZ
6.4 kΩ at tt), so every noise source of the second stage reached VREG almost undivided.
At 2 MHz (tt) the diode XM6 (nfet_01v8, W 2.5, L 0.5, 1.25 µm²) gave 19.2 nV/√Hz, nearly all
flicker, which the 1:8 mirror passed on to the pass gate. XM7 gave 7.3, the floor source XMK
4.5 and XM5 5.5. The input pair ran at 10 µA a side and gave 10.7 nV/√Hz each, and the mirror
load XM3 and XM4 5.7 to 5.9 each. RZ gave 6.5 nV/√Hz. Below the zero the first stage's gain is high, so
at 100 kHz the pair and its load dominated (11.7 and 8.5 nV/√Hz a device), the load mostly
through its flicker.

## Fix

The pair, its load and every device of the second stage were sized for noise, with the crossover
held near where it was.

| change | from | to |
|---|---|---|
| tail current (XMT) | 20 µA | 225 µA |
| pair XM1, XM2 (nfet_01v8_lvt) | W 20, L 1 | W 112, L 0.5, same current density |
| load XM3, XM4 (pfet_01v8_lvt) | W 10, L 1, gm/ID 9 | W 55, L 1, gm/ID 7.3 |
| RZ, CZ | 6.4 kΩ (0p35), 20 pF | 920 Ω (1p41), 40 pF |
| XM5 | W 12, 42 µA at the lock point | W 48, 143 µA, same density |
| mirror XM6 to XM7 | 1:8, nfet_01v8 W 2.5 L 0.5 | 1:2, nfet_01v8_lvt W 12 L 0.5, on 740 Ω |
| XMX | W 5.5 | W 5.18, retuned for supply rejection |

The pair's noise is shot-like, so its density falls as the square root of its current at a
fixed gm/ID. Eleven times the current gives about 3.3 nV/√Hz a device at tt. With gm1 eleven
times larger (2.3 mS), RZ is cut to 920 Ω, so gm1·RZ rises only from 1.3 to 2.1 and the crossover
at tt and 1.0 V from 58 to 75 MHz. The zero moves to about 4.3 MHz, which the settling note
covers.

The mirror sources sit on res_high_po resistors (XRS6 about 740 Ω, XRS7 two of the same units) that
drop about 0.1 V at the lock point, which is about 1/gm of XM6. The degeneration halves the mirror's
own noise current, and the resistors' thermal noise is smaller. Whatever the mirror's size, its
noise at VREG scales with its noise current relative to its own bias current, so the ratio of 1:2,
which gives XM6 four times the current, also helps, and so does the larger current of XM5 for its
own thermal noise. The floor current of XMK is then a smaller part of the current it adds to. A form
of this fix with 1:4 (XM5 W 24, XM6 W 6 on about 3 kΩ, 850 Ω and 60 pF) gave 10.1 nV/√Hz at
ff_1v89_105 with VCTRL at 0.8 V, near that corner's lock point, against 8.9 with the committed sizes
(scratch runs).

The lvt devices keep the drive node within the reach of XM5 at high load and ss_1v71_n40, where
the drop is largest. With nfet_01v8 devices on 3.9 kΩ at 1:4 the drive node rose to 1.63 V there
at 4 mA and left XM5 in triode. A larger resistor (1.5 kΩ) divided the mirror's noise by about
three, but the regulator then stopped near 5.5 mA at ss_1v71_n40 (the load range note).

The figures after the fix, from the `ldo` bench (`noise_max_nv`, `noise_2mhz_nv`) at each corner,
schematic:

| corner | largest, 100 kHz to 10 MHz (nV/√Hz) | at 2 MHz (nV/√Hz) |
|---|---|---|
| tt_1v80_27 | 6.44 | 5.48 |
| ss_1v71_n40 | 5.73 | 4.55 |
| ff_1v89_105 | 8.15 | 6.58 |

At tt and 2 MHz the pair gives 3.3 nV/√Hz a device, the load 1.6 to 1.7 each and XM5 0.9. The
largest density lies at 100 kHz at tt and ss, where the flicker noise of the load and the pair
adds, and at 10 MHz at ff_1v89_105, where XM5 gives 2.8 nV/√Hz and XM6 2.4 against the pair's
3.9 each. The
fix costs about 290 µA of supply current at the lock point and 0.01 mm² more MIM, and it adds
about 70 fF to VCTRL (101 fF against 29 fF at 2 MHz, tt).
