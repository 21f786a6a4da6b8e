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

The first form of the `picks_typical` case compared the logic's band with the lower-count pick
alone, and failed at N = 14 and 16 for that reason. Its expectation was wrong, not the logic. The
case now takes every band that the search reaches when each window reads either count
(`calibration.band_search_readings`), requires the logic's band to be one of them, and requires
the range and a trim within one code of the calibration law at the logic's own band. It still
prints the model bench's pick and whether the logic made it (`lower_count_pick`). All six N pass
at tt_1v80_27 (logic bench, `signoff sim`, plant with that corner's parameters).

The model bench judges bandwidth and phase margin at the lower-count picks only. Estimated from
the three-point ring curves of the model bench's records at the three CI corners (model, not a
bench row), the other readable picks give 1.82 to 1.97 MHz and 60.2 to 62.4 degrees, against
1.79 to 2.03 MHz and 60.0 to 62.1 degrees at the picks the bench judges. The same estimate at the
bench's own picks lands within 2% of the bench's bandwidth, which uses ring runs at the lock point.
Judging every readable pick in the model bench is left open.
