# Output buffer: current with the ring stopped

## Seen

With the ring stopped (IN parked, VREG at 0 or 0.25 V) the outbuf bench reads a supply current of
144 µA at tt_1v80_27, 50 µA at ss_1v71_n40 and 272 µA at ff_1v89_105 (schematic, operating point).
OUT sits at VDD.

## Cause

The input is ac coupled and the coupled node is biased by the replica, so it sits at the trip point
whatever IN does. With no edges the replica and the first two stages stay at their trip points and
draw class-A current, and nothing inside the buffer knows that the ring is off.

## What was tried

A stop detector on VREG: an lvt nfet (W 4, L 0.35) with its gate on VREG pulls a node OFF low against
a long pfet, and OFF high opens a pfet switch (W 40) in series with the replica and pulls the
coupled node to VSS through a minimum nfet, so the stages rest at the rails with OUT low. On the
outbuf bench it cut the stopped current to 0.013 µA at tt_1v80_27, under 0.001 µA at ss_1v71_n40
and 5.0 µA at ff_1v89_105 (driver leakage), and in normal operation moved the delay by at most
2 ps, the duty cycle by 0.25% and the ripple spread by 0.25 ps (13.3 ps pp at ss_1v71_n40 with VREG
at 0.6 V, against 13.4). OFF crossed VDD/2 at a VREG of 0.42 to 0.55 V over the corners.

| change | result |
|---|---|
| detector load of one pfet_01v8 at L 20 | the kit's L 20 bin fails its parameter check at ss_1v71_n40 (Pclm negative) |
| replica switch of W 8 | 12.7 mV drop at tt_1v80_27, which moved the duty cycle at VREG 0.6 V from 50.0 to 49.5% |
| switches in series with the replica and both gain stages (W 8, 16, 32) | 6 to 7 ps more delay and 0.8% more duty error at ss_1v71_n40 |
| detector load of two pfets of L 8 in series | the ring bench at ss_1v71_n40 stopped with "out of range for ^" in the regulator's resistor model, during dynamic gmin stepping of an operating point taken after a transient |
| detector load of one pfet of L 8 | ring bench clean at tt_1v80_27 (supply TIE 19.94 ps) and ss_1v71_n40 (22.53 ps against 22.55 with the first buffer), but at ff_1v89_105 its ripple run stopped at 2 ns with a time step too small at OFF |

## Status

Open. The buffer is back in its first form, because the ring bench, which every other block's
work relies on, must run at every corner. OFF is a node of about 10 fF driven by under 2 µA, so
its edge after the ring's kick is released is both slow and stiff. A next attempt should give OFF a
defined slope (a MIM capacitor, or a second inverter so that no gate hangs on the weak node) and
must be checked on the ring bench at all three corners before it lands.
