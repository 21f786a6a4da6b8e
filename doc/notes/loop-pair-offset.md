# Transistor pair at 75 ps either side

The transistor pair starts 75 ps ahead of and 75 ps behind the settled phase that the pilot finds.
It started 80 ps either side until the DTC's output stage was rebuilt for its drawn load.

## Seen

With the four-stage output buffer (REFD rising in 55.9, 64.0 and 53.4 ps at tt_1v80_27,
ss_1v71_n40 and ff_1v89_105) the loop bench at ss_1v71_n40, pair at 80 ps, withheld its sign
errors: the behind run started at −81.1 ps and peaked at −101.0 ps, past the 100 ps of lock. The
ahead run peaked on its first cycle at 79.6 ps (`signoff sim ... loop` at 5be4ca3, extracted DTC).

## Cause

Each run's own start frequency, read from its first FB edges, is about +700 and −600 ppm
(`transistor_ahead_own_start_frequency_error_ppm` 714, `transistor_behind_...` −594 ppm in the
same run), so the behind run loses about 12 ps a cycle before the loop turns it. In the run of
3ada5eb, with the slower REFD edge, the same run peaked at 94.8 ps. The drift common to both runs
stays open (`pair_common_drift`).

## Fix

The offset is 75 ps. At ss_1v71_n40 the behind run now peaks at 96.5 ps and the pair still judges
7 cycles, with 8 at ff_1v89_105, against the 6 needed (loop bench at ss and ff, 75 ps, extracted
DTC, same commit with the offset changed).
The typical corner was not rerun at 75 ps; at 80 ps its runs peaked at 77.9 and 82.1 ps with 7
judged cycles.
