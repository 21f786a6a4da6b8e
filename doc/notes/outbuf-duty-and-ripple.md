# Output buffer: duty cycle and supply ripple

## Seen
Three problems showed up on the scratch output-buffer testbench (800 MHz, 250 fF load, schematic):

1. With a vreg-supplied lvt inverter between IN and the coupling capacitor, the output duty cycle
   was 60% at ff_1v89_105 with VREG = 0.67 V.
2. With a 220 kOhm bias resistor the output delay moved 52 ps peak to peak at ss_1v71_n40 for 20 mV
   of 10 MHz ripple on VDD, against 20 ps for the same step applied as a DC change.
3. With lvt gain stages followed by a regular-threshold second stage the duty cycle was 55% at
   ff_1v89_105 and low VREG.

## Cause
1. At 0.67 V the inverter's fall was several times slower than its rise. After ac coupling the
   waveform is centred on its mean, so asymmetric edges move the crossing points.
2. The bias corner of the coupled node was near 10 MHz, so the bias lagged the trip point of the
   first stage as VDD moved. The regular-threshold first stage also ran with little overdrive at
   ss_1v71_n40, which made its delay depend strongly on VDD.
3. With a small input swing the first stage does not reach the rails, and a second stage with a
   different trip point then slices its output off centre.

## Fix
IN now drives the coupling capacitor directly. The ring node is driven by devices far larger than
this load, so no buffer is needed. The bias resistor is about 45 kOhm (corner near 50 MHz), and the
first two stages are lvt devices at L 0.35 with the same n to p ratio as the replica, so both slice
at the replica's trip point. The ripple figure fell to 5 to 13 ps pp and the duty cycle to within
1% of the input's at the three corners, except at ss_1v71_n40 with VREG at 0.6 V (53.4%), which lies
below that corner's control floor (see the output buffer note).
