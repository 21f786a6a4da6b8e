# Ring: band chosen at one end of the temperature range, run at the other

## Hung operating point

### Seen

The first run of the temperature swap at ss_1v71_n40 stopped at its 20-minute guard. Its ring
run at 105 °C (band 15, VREG 1.006 V) failed dynamic gmin, true gmin and source stepping and then
stayed in ngspice's transient operating point.

### Cause

The same as in the loop bench's calibration runs at ff_1v89_105 (see the note on the operating
point of the whole transistor deck). With RESETB high, the divider's TSPC flops sit on a clock at
the buffer's trip point while the ring sits at its metastable point, and the solver wanders
between the two.

### Fix

The swap measures every ring through the calibration's own ring run, so it took up the divider
held in reset through the operating point (RESETB released at 0.2 ns) when the calibration did.
The same ring run at 105 °C (band 15, 1.006 V) now converges directly. Every ring run at ff 1.89 V
−40 °C still fails dynamic gmin stepping and completes true gmin stepping, and none of the 53 ring
runs of the four swap runs falls back to the transient operating point. Each swap run takes 9 to
13 minutes.

## Slow ring at the window floor

### Seen

At ff 1.89 V the band chosen at 105 °C for N = 11 (band 15) runs at 562 MHz at −40 °C with that
end's VCAL low (0.842 V), above the 550 MHz target. The bench's first lock search went straight to
the control window's floor (0.6 V), where the ring gave only two clock edges in its 20 ns window,
and the bench stopped.

### Cause

Near its threshold the cold ring is slow (band 15 about 89 MHz and band 3 about 150 MHz at 0.6 V
and −40 °C), and the ring run needs four edges after its 15 ns settling time.

### Fix

Beyond VCAL low or high the search widens in steps of 50, 100, 200 and 400 mV before it tries the
window's edge, so the bracket closes long before the ring slows that much. Band 15 then locks at
0.836 V at ff 1.89 V −40 °C.

## Lock points outside the other end's calibration voltages

### Seen

Five of the eight swaps reach their target only outside the other end's VCAL low and high, while
every lock VREG stays at least 207 mV inside the control window (see the crossings record,
Temperature swap). The largest miss is at ss 1.71 V, where band 10, chosen at −40 °C for N = 16,
runs at 670 MHz at 105 °C with that end's VCAL high (1.006 V) and at 800 MHz at 1.093 V.

### Cause

VCAL follows the ring's lvt thresholds, and its mid value falls by 219 mV from −40 to 105 °C at
ss 1.71 V (1.089 to 0.870 V) and by 187 mV at ff 1.89 V. A band's lock VREG moves far less (at
N = 16 it stays within 40 mV of the VCAL mid at which the band was chosen), so the other end's
calibration span, 0.16 of VCAL mid either side, has moved past it.

### Consequence

The loop holds lock across the range from a calibration at either end, which is what the plan
asks of a band, and a calibration repeated at the other end picks its own band. The pump trim,
though, was set from the gain at the first lock point, and the loop's bandwidth after the drift
has not been measured.
