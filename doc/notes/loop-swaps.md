# Loop swaps from stand-ins to transistors

The loop was first closed at tt_1v80_27 with behavioural stand-ins (`behavioural/blocks.spice`) at
every block's own ports, to settle R, C1, C2, ICP and KVCO before any transistor. Blocks were then
swapped for their transistors one at a time, keeping the loop locked after each swap, with the
loop bench as it then stood (one run of the whole deck, the stand-ins of `behavioural/blocks.spice`
for every block not yet swapped, listed after the transistor blocks so that the transistor
definitions were kept). Each run is the loop bench's own sequence: band search and trim from the ring runs, VCTRL
preset, REFD 1 ns ahead of FB, 2.5 µs of closed loop.

| run | transistor blocks | band, trim | KVCO/f (1/V) | step (ps) | lock error (ps) | static phase error (ps) | loop CPU (s) |
|---|---|---|---|---|---|---|---|
| stand-ins only | none | 4, 8 | 1.50 | 944 | 1.1 | −0.6 | 18 |
| swap 1 | ring | 2, 2 | 2.42 | 978 | 18.1 | −16.1 | 213 |
| swap 2 | ring, bias, loopfilter | 2, 2 | 2.42 | 978 | 22.4 | −12.6 | 1075 |

The stand-in ring was written with 7% a band and 1.4 per volt. The transistor ring's gain at the
lock point at typical came out at 2.4 per volt, so the trim fell to 2 (10 µA) to hold the
bandwidth. The remaining static phase error with stand-in pump and PFD comes from settling that
is not complete at the end of the run (the slow tail of the filter zero), not from mismatch.

The swaps stopped here, because the whole transistor deck turned out to need far over 30 minutes
a corner (see the run-time note). The loop bench was then rebuilt in the two-run form, and the
first complete two-run result at tt_1v80_27 stands in the README.
