# Output buffer: current with the ring stopped

## Seen

With the ring stopped (IN parked, VREG at 0 or 0.25 V) the outbuf bench read a supply current of
144 µA at tt_1v80_27, 50 µA at ss_1v71_n40 and 272 µA at ff_1v89_105 (schematic, buffer as first
built, operating point).

## Cause

The input is ac coupled and the coupled node is biased by the replica, so it sits at the trip point
whatever IN does. With no edges the replica and the first two stages stay at their trip points and
draw class-A current, and the buffer had no connection to anything that knows the ring is off.

## Fix

VREG now enables the buffer. Below 0.42 to 0.55 V of VREG (over the corners), well under the lowest
VCAL low of 0.68 V, a detector raises OFF, which opens a switch in series with the replica and pulls
the coupled node to VSS. The stages then rest at the rails with OUT low. The stopped current fell to
0.013 µA at tt_1v80_27, under 0.001 µA at ss_1v71_n40 and 5.0 µA at ff_1v89_105 (driver leakage at
105 °C). In normal operation the delay moved by at most 2 ps, the duty cycle by 0.25%, the ripple
spread by 0.25 ps and the power at 800 MHz by under 0.01 mW (see the output buffer note for the
figures). The ring bench at ss_1v71_n40 read a supply TIE of 22.53 ps pp at the buffer's output,
against 22.55 ps with the first buffer on the same deck.

## What was tried

All on the outbuf bench, schematic.

| change | result |
|---|---|
| detector load of one pfet_01v8 at L 20 | the kit's L 20 bin fails its parameter check at ss_1v71_n40 (Pclm negative) |
| detector load of two pfets of L 8 in series | the ring bench at ss_1v71_n40 stopped with "out of range for ^" in the regulator's resistor model, during the dynamic gmin stepping of an operating point taken after a transient; the same bench with the first buffer and with one L 8 load ran clean, so the load is one pfet of L 8 |
| replica switch of W 8 | 12.7 mV drop at tt_1v80_27, which lowered the coupled node by 5 mV and moved the duty cycle at VREG 0.6 V from 50.0 to 49.5% |
| W 8, 16 and 32 switches in series with the replica and both gain stages, so all trip points move alike | 6 to 7 ps more delay and 0.8% more duty error at ss_1v71_n40 |
| replica switch alone at W 40 | kept, delay within 1 ps at ss_1v71_n40 and ripple spread 13.3 ps against 13.4 |
