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

The model bench first judged bandwidth and phase margin at the lower-count picks only. Estimated
from the three-point ring curves of the model bench's records at the three CI corners (model, not
a bench row), the other readable picks give 1.82 to 1.97 MHz and 60.2 to 62.4 degrees, against
1.79 to 2.03 MHz and 60.0 to 62.1 degrees at the picks the bench judged. The model bench now also
finds every other band that band search can end at with either reading, each with the trim and
range of the calibration law on that band's own trim-window counts, its lock point and KVCO from
ring runs either side of it, the pump current at its code and the regulator at its lock voltage,
and prints its figures beside the lower-count pick's (`n14_b9_bandwidth_mhz` and the like). The
bandwidth and phase margin rows take their extremes over every pick, and the lower-count pick
alone still serves the step, the noise at N = 16 and the plant's parameters.

In the model bench's run at tt_1v80_27 (`signoff sim`, nominal, schematic, model), the other picks
are band 15 at N = 11, 13 at N = 12, 11 at N = 13, 9 at N = 14 and 6 at N = 16, and they give 1.84
to 1.97 MHz and 61.4 to 62.0 degrees. Over every pick the bandwidth is 1.84 MHz (N = 14, band 9)
to 1.97 MHz (N = 13, band 11) and the least phase margin is 61.4 degrees (N = 13, band 11), against
1.84 to 1.90 MHz and 61.6 degrees at the lower-count picks alone. Every other figure of that run but
its run time equals the model bench's earlier run at the same corner. In the clean-clone run of
2cf63ef, over every pick, the bandwidth is 1.89 to 2.03 MHz at ss_1v71_n40 and 1.79 to 1.92 MHz at
ff_1v89_105, and the least phase margin 61.1 degrees (N = 11, band 15) and 60.0 degrees (N = 14,
band 5).
