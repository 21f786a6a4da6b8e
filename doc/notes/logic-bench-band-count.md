# Logic bench: a band one count from the target

## Seen

In the logic bench's `picks_typical` cases (RTL in Verilator, the plant with the parameters of the
model bench's run at tt_1v80_27, schematic), the logic picks band 9 at N = 14 and band 6 at N = 16,
where the model bench picks bands 8 and 5. At N = 11, 12, 13 and 15 the bands agree and every trim
lies within one code. The two cases fail and stay in the bench.

## Cause

At VCAL mid, band 9 at N = 14 and band 6 at N = 16 give 31.38 and 31.65 FB periods in the
32-cycle search window (ring frequencies of that run). A counter reads 31 or 32 of them, depending
on where the window's edges fall against FB, and reads 32 with a probability equal to the
fraction. The model bench's picks (`calibration.fb_count`) always take the lower count, so they
drop such a band, while the logic keeps it whenever the window reads 32. Both readings are correct
counts. A band kept this way is at most 1.1% slow at VCAL mid, so it locks a little above VCAL mid,
inside its VCAL-low and VCAL-high counts, and its trim comes from its own three counts. The loop
locked with it in every lock case.

## Fix

Not made. The model bench can state both picks wherever a band's count at VCAL mid lies within one
of the target, and judge bandwidth and margin at both, or the search window can be lengthened,
which narrows the range of frequencies where the pick depends on the window's phase but does not
close it.
