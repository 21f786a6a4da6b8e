# Regulator: supply rejection at 10 MHz

## Seen

Scratch AC runs (kit `.lib` sections, ideal 10 µA into the IBLDO diode, a 533 Ω and 0.625 mA load
at VCTRL 1.0 V, schematic) gave these rejections at 10 MHz, in the order the fixes went in:

| step | tt | ss -40 °C 1.71 V | ff 105 °C 1.89 V |
|---|---|---|---|
| diode-mirror pass drive, nmos second stage | 20 dB | 20 dB | 20 dB |
| ripple cancellation XMX added | 28 dB | 28 dB | 27 dB |
| at 1.3 V, loop gain raised 1.8x | 32 dB | 30 dB | 32 dB |

At 1.3 V the rejection was flat at 32 dB from 100 kHz to 10 MHz, where the loop gain is large. On
the `ldo` bench with the drawn bias block and no filter on IBLDO it read 36.8 to 42.2 dB over the
window at the three corners.

## Cause

The pass gate follows VDD through the diode-connected finger, so the ripple reaches VREG through
the output conductance of the pass device, which is 1.3 mS at 2.5 mA and VSD 0.8 V (gds/gm 0.09)
and 3.3 mS at VSD 0.41 V at ss (gds/gm 0.15). The loop gain at 10 MHz is only 4 to 10 against
100 pF. The flat floor came from the amplifier itself: with an nmos second stage the
first-stage output is referred to ground while the mirror side follows VDD, so the input pair sees
unequal drain steps and refers about 25 mV/V of supply to its input. The bias block's line carries
its own supply ripple, which the tail, floor and bleed mirrors copy and the pass mirror
multiplies by about 130 (32 since the noise fix).

## Fix

A PMOS second stage (XM5) into an nmos mirror, so both first-stage outputs follow VDD. XMX, with a
gate low-passed to ground, injects a current that rises with VDD into the pass-gate node. The pass
gate then rises slightly more than VDD and cancels the pass conductance. The IBLDO mirrors use a
250 kΩ, 1.8 pF low-pass copy of the line.

The cancellation is exact only at one ratio of gds to gm of the pass device, which falls as VSD
grows, so the best XMX width is 4.5 µm at VREG 0.7 V and 6.5 µm at 1.3 V. A 5.5 µm device left 36.1
to 44.6 dB on the bench over the window. With the low-noise amplifier (degenerated mirror,
first-stage gain of about 2 above the zero) the width was retuned to 5.18 µm, which leaves 38.8 to
46.1 dB over the window and the three corners. The misses are at ss_1v71_n40 and 0.7 V (38.8 dB) and
at ff_1v89_105 and 1.3 V (39.5 dB), and every figure at tt_1v80_27 is 40.3 dB or more. In scratch
runs 5.1 µm gave 38.4 dB and 5.25 µm 38.2 dB at worst. Neither a pfet_01v8 series device on VREG
(its threshold spreads too far over corners) nor a pass of pfet_01v8 at L 0.18 µm (the best width
moved with the corner) closed the gap, and a cascode under the pass finger with its gate on VREG
latched at ss (positive feedback through the pass finger's drain). A longer pass (L 0.5 µm halves
gds/gm) would need twice the mirror current to keep the gate pole, which the power budget does not
allow.
