# Regulator: first-stage headroom at ff with a light load

## Seen

Scratch runs at ff 105 °C, 1.89 V, VCTRL 0.7 V with a 1 mA load, schematic: 31 mV of offset and
13 MHz of bandwidth with a 0.35 µm second-stage device, 11 mV and 27 MHz with 0.5 µm.

## Cause

At 1 mA the second stage carries 8 µA, at which the lvt pmos XM5 needs only 0.1 to 0.2 V of VSG at
ff 105 °C. The first-stage output then sits within 0.12 V of VDD and the mirror device XM4 leaves
saturation, so the first stage loses its gain.

## Fix

XMK sinks 10 µA (one IBLDO unit) from the second-stage mirror node, so XM5 always carries at least
10 µA more than the mirror passes on and its VSG stays above the mirror's saturation voltage. The
floor current is what made the no-load loop unstable before the gate resistor went in (see the
no-load note).

Since the mirror went to 1:2, XM5 carries about 41 µA at 1 mA of load, but it is four times as
wide, and the load devices of the low-noise first stage carry 113 µA each. The first-stage output
sits within 0.26 V of VDD at ff_1v89_105 and 0.7 V, and the bench gives 13.3 mV of offset and
50 MHz of bandwidth there (3.6 mV and 66 MHz before the noise fix).
