# Sign-off run: planted faults and the DTC configuration on long benches

## Seen
The clean-clone run of 3ada5eb spent 16.5 minutes of wall time in the planted faults and 42.3
processor minutes in `signoff/dtc.toml`. The band-bank fault reran the whole ring bench at three
corners (448 to 548 s of processor time a run), the trim-mirror fault reran the model bench at
three corners (318 to 631 s a run), and the DTC configuration's one row ran three extracted code
sweeps (808 to 875 s a run).

## Cause
A fault reruns the row it names at every corner of that row, with every bench that the row
reads. Both faults named locked rows on long benches, although each fault shows itself in one
small part of the bench. The band-bank fault moves only bands 7 and 8, because only the largest
bank is drawn at the wrong size, and the trim-mirror fault halves ICP at every corner alike. The
DTC configuration's range row read the full sweep of 128 codes to take two of them.

## Fix
The band-bank fault is aimed at `band_overlap_bank`, a project row on the `ring_bank` bench. The
bench holds the regulator and ring at their operating point as the ring bench does, runs code 7
and then code 8 at the corner's VCAL low and VCAL high with the ring bench's segments, steps and
bit order, and prints the overlap of the two bands. The ring bench keeps `band_overlap`.

| corner | overlap of bands 7 and 8 (%) | with the fault (%) | processor time a run (s) |
|---|---|---|---|
| tt_1v80_27 | 76.44 | -68.13 | 16.1 |
| ss_1v71_n40 | 86.80 | -76.58 | 14.6 |
| ff_1v89_105 | 64.89 | -59.49 | 14.2 |

The design's figures come from `signoff sim` of commit 1bf1b6b (schematic, nominal). The fault's
come from `signoff run --only faults -j 1` on a copy of commit 9985412, which holds the same bench,
with the loop bench's WORKERS at 1 so that the model bench ran at most two simulations at once. At tt_1v80_27 the full ring
bench reads 449.9 and 421.4 MHz at VCAL low and 1065.0 and 999.8 MHz at VCAL high for bands 7 and
8, an overlap of 75.86%, and the short bench 449.5, 420.7, 1065.6 and 1005.7 MHz. The difference
comes from the regulator's state, which the ring bench reaches through codes 0 to 6.

The trim-mirror fault is aimed at `bandwidth_low_tt`, the bandwidth row at tt_1v80_27 alone. With
the fault planted the model bench reads 0.988 MHz against 1.4 MHz there, in 181.5 s of processor
time.

`signoff/dtc.toml` reads the range from the `dtc_range` bench. It holds code 0 from the operating
point for 28 reference cycles and then code 127 for 28, and takes each code's delay as the mean of
its last eight cycles, so the odd and even cycles weigh alike. The locked `dtc_range` row of the
main configuration still reads the sweep.

| corner | code 0 (ns) | code 127 (ns) | range (ns) | processor time (s) |
|---|---|---|---|---|
| tt_1v80_27 | 2.6555 | 4.9211 | 2.2656 | 133.9 |
| ss_1v71_n40 | 3.2567 | 5.6897 | 2.4330 | 143.2 |
| ff_1v89_105 | 2.4528 | 4.5871 | 2.1343 | 135.9 |

These come from `signoff sim signoff/dtc.toml dtc_range` of commit 9985412 (extracted, nominal).
Read cycle by cycle, code 0 settles within 1 ps by cycle 17 at tt_1v80_27 and ff_1v89_105, while at
ss_1v71_n40 it still rings by about 8 ps with a period of about ten cycles over its last eight
cycles, so the range there may be a few picoseconds off. Code 127 follows within two cycles at
every corner and alternates by 4 to 6 ps between odd and even cycles at tt_1v80_27 and
ff_1v89_105.
