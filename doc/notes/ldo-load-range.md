# Regulator: load range with the degenerated mirror

## Seen

The `ring` bench at ss_1v71_n40, schematic, failed at VCAL high (1.26 V) with its fastest band:
after a transient that drew 6.16 mA from VREG, the next operating point stopped in gmin stepping
with `Error: 6.82859e+226, 2 out of range for ^`, and the band cover, overlap and supply-ripple
figures were lost. The same deck with the first regulator drew 6.33 mA there and went on. An
operating point of the regulator alone at ss_1v71_n40 and 1.26 V (scratch run) held VREG within
2 mV up to 5 mA and fell to 1.18 V at 6.5 mA and 0.76 V at 8 mA.

## Cause

The low-noise second stage had its mirror sources on about 1.5 kΩ (XRS6, and two units for XM7),
a drop of 0.2 V at the lock point. The drop grows with the load, and with the body effect on XM6
the drive node reached 1.55 V at 6 mA, beyond what XM5 can reach in saturation from a 1.71 V
supply. The second stage then lost its gain, and the ring's load at the top
of its range pulled VREG down. The bench's load runs stop at 4 mA, so they did not show it.

## Fix

The mirror resistors are res_high_po_1p41 with L 2 (about 740 Ω, 0.1 V at the lock point, about
1/gm of XM6), which halves the mirror's noise rather than dividing it by three. The regulator
alone now holds VREG within 4 mV up to 8 mA at ss_1v71_n40 and 1.26 V, and within 7 mV up to
8 mA at 1.3 V (scratch runs), against about 9 mA for the first design. The output noise rose by
0.3 nV/√Hz at ff_1v89_105 and not at all at the other corners, and with XMX retuned the supply
rejection at 10 MHz rose by 1.5 dB at its worst (the supply rejection note). The `ring` bench at
ss_1v71_n40 then drew 6.36 mA at VCAL high and met its band cover, overlap and supply-ripple rows
(23.4 ps pp).
