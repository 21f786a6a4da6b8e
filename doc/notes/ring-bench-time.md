# Ring bench: run time

## Seen

The ring bench took 570.5 s of CPU at tt_1v80_27 (`signoff sim signoff/regstrobe.toml ring --corner
tt_1v80_27`, schematic), and 805 to 827 s of ngspice wall time a run for the band-bank fault in the
clean-clone run, the longest runs of the planted faults. A copy of the same deck that prints its
processor time after every transient gave 561.7 s, split as follows:

| part | transients | CPU (s) |
|---|---|---|
| current estimates before each run, 10 ns each | 12 | 37.1 |
| band sweep at VCAL low, 303 ns at 20 ps | 1 | 60.5 |
| band sweep at VCAL mid, 191 ns at 12.5 ps | 1 | 46.7 |
| band sweep at VCAL high, 143 ns at 10 ps | 1 | 40.0 |
| gain runs 10 mV either side of the lock point | 2 | 7.8 |
| lock point without ripple, 420 ns at 6.25 ps | 1 | 190.5 |
| lock point with ripple, 420 ns at 6.25 ps | 1 | 178.9 |

Both runs printed every figure exactly as the clean-clone run did (supply TIE 17.30 ps, least band
overlap 71.63%, cover 319.52 to 1551.35 MHz), so the bench repeats to its last printed digit.

## What was tried

The two lock-point runs hold two thirds of the time, and their length is set by the four ripple
periods that the TIE is read over. Cutting the records of the run above at the end of fewer periods
gives what shorter runs would give, because a transient up to a time does not depend on what follows:

| ripple periods read | run length (ns) | supply TIE (ps pp) | TIE of the run without ripple (ps pp) |
|---|---|---|---|
| 4 (as built) | 420 | 17.30 | 5.36 |
| 3 | 320 | 17.18 | 2.95 |
| 2 | 220 | 17.22 | 1.09 |

The TIE of each ripple period on its own is 16.98, 17.25, 17.19 and 17.18 ps, and the peak-to-peak
over the whole window also holds the small offsets between periods, so a shorter window reads low.
Two periods would save about 185 s a run but lower the row's figure by 0.08 ps, so the window was
not cut. The sweeps' segments are set by the slowest band at ss 1.71 V 105 °C, the bench's slowest
point, and the time steps by the 50 and 200 steps a period that frequency and jitter need, so
neither was changed.

## Status

The bench is unchanged. Its CPU is one process, so only a split would shorten its wall time: the
VCAL low and high sweeps need nothing from the rest, and the run with ripple needs only the lock
point and the start current of the run without it. Run as three processes the bench's longest
chain would be the mid sweep, the gain runs and one lock-point run, about 270 s at tt_1v80_27
(estimated from the table above), with the same CPU. That needs the bench as a command bench and
was not built.
