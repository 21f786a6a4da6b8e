# Ring: band drivers too slow for a stepped band sweep

## Seen

The first stepped sweep on the ring bench at tt_1v80_27 (schematic) read code 4 faster than
code 3, code 8 faster than code 7 and code 12 no slower than code 11. Runs with the code held
from the start did not show it.

## Cause

Each switch gate was driven by a minimum inverter on VREG (nmos 1 um, pmos 2 um). Bank 3 has
192 um of switch gate, about 0.6 pF, and at VCAL low the driver took about 16 ns to swing it.
The bench reads each code 1 ns after the code changes, so the codes where a high bit sets
while the lower bits clear were read with the new bank still off.

## Fix

The second inverter of each driver is sized in proportion to its bank (nmos 1.6 um to 12.8 um,
pmos twice that), behind a 2 um and 4 um first inverter. Every bank gate now settles in about
1 ns at VCAL low, and the sweep agrees with held-code runs within 0.1%. Calibration holds each
code for far longer, so only the bench needed the speed, and the wider drivers also hold the
switch gates harder against coupling from the ring nodes.
