# Centring of the transistor pair

The loop bench's two transistor runs start with REFD 75 ps ahead of and 75 ps behind the phase at
which the transistor pilot puts FB, and are judged on ten reference cycles from their first REFD
edge (cycle 0). Each run must keep its phase error within the 100 ps that the lock rows call lock,
so the bench prints each run's peak error (`transistor_ahead_peak_ps`, `transistor_behind_peak_ps`)
and fails when either is over 100 ps. The pair's midpoint on cycle 0 is printed as
`transistor_midpoint_first_ps`.

## Seen

In the clean-clone run at 50 ps either side (schematic) the first judged cycle read +23 and −59 ps
at tt_1v80_27, +6.6 and −78.5 ps at ss_1v71_n40 and +14.1 and −68.6 ps at ff_1v89_105, so the
pair's midpoint sat 18 to 36 ps below the placed phase. The transistor pilot's FB ran 420 to
1340 ppm fast.

## Cause

The pilot did not start as its pair did, and the placement was moved by a reference period that
the pilot's FB did not keep.

| | pilot, before | transistor runs |
|---|---|---|
| REF at the start | low, first rise at 7 ns | high, first rise about 19 ns, on the divider's first FB |
| DTC's first period | one period | long by REFD's delay plus 0.8 ns less the time to the first rise (1.35 ns at ss_1v71_n40) |
| PFD in cycle 0 | UP for about 13 ns, into the held source | a short pulse into VCTRL |

The DTC measures the period from one fall of REF to the next, and the long first period of the
transistor runs moved its delay to 1468.0, 1485.8 and 1472.6 ps on cycles 0 to 2 at ss_1v71_n40,
against 1455.5 ps on the pilot's cycle 1 (see the note on the DTC start). REFD therefore came about
30 ps late on the first judged cycle in both runs.

The pilot placed REFD of its cycle 1 on the divider's first FB edge, and the start was then folded
one reference period later into the runs' window, so that the runs' cycle 1 fell on the pilot's
second FB edge. That edge lies one FB period after the first, not one reference period, so the
runs' midpoint was low by the reference period times the pilot's frequency error (8 to 27 ps for
420 to 1340 ppm). The preset correction did not remove it, because it moved the start by the
change of the second edge while the fold had counted from the first.

## Fix

The transistor pilot starts as its pair does. Its reference runs from the start, high, with the
first rise where REFD meets the divider's first FB edge as the calibration's lock run gives it
(that edge less the DTC state run's REF to REFD delay), and the DTC and PFD start from the same
state as in the pair. The pilot places REFD of cycle 0 on that FB edge without folding, and the
pair starts there, so the DTC's first delays are the same in the pilot and in both runs and drop
out of the placement. The preset correction moves the start by the time that this edge moves when
the ring runs at 800 MHz from its start, from the FB period that follows it. The pilot ends 2 ns
after that next FB edge. Judging from cycle 0 also adds a judged cycle, because the difference on
cycle 0 has not yet been reduced by the loop.

## Results

Loop bench, `signoff sim ... loop --samples 0`, schematic, one corner at a time.

| figure | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|
| pilot FB less REFD on cycle 0 (ps) | 37.7 | −10.4 | −58.5 |
| pilot FB frequency error (ppm) | 937 | 447 | 1500 |
| preset correction (mV), start shift (ps) | −0.336, 17.8 | −0.157, 9.2 | −0.538, 28.4 |
| ahead and behind on cycle 0 (ps) | 77.9, −82.1 | 79.8, −81.7 | 77.1, −83.0 |
| midpoint on cycle 0 (ps) | −2.1 | −1.0 | −2.9 |
| peak of each run (ps) | 77.9, 82.1 | 79.8, 84.4 | 77.1, 83.0 |
| judged cycles, sign errors, count errors | 7, 0, 0 | 7, 0, 0 | 8, 0, 0 |

Each cycle at ss_1v71_n40:

| cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| ahead (ps) | 79.8 | 51.9 | 49.0 | 50.3 | 44.5 | 31.7 | 17.7 | 7.1 | 0.7 | −2.1 |
| behind (ps) | −81.7 | −84.4 | −54.1 | −21.2 | −2.6 | 3.0 | 2.3 | 1.6 | 2.7 | 5.0 |
| difference (ps) | 161.5 | 136.3 | 103.1 | 71.6 | 47.1 | 28.8 | 15.4 | 5.5 | −2.0 | −7.1 |
| midpoint (ps) | −1.0 | −16.3 | −2.5 | 14.5 | 21.0 | 17.4 | 10.0 | 4.4 | 1.7 | 1.4 |
| charge difference (fC) | 2.70 | 2.27 | 1.74 | 1.20 | 0.81 | 0.48 | 0.27 | 0.09 | −0.04 | −0.12 |

At tt_1v80_27 the difference ran 160.0, 132.5, 100.5, 72.1, 49.1, 30.6 and 16.0 ps on cycles 0 to
6, and the midpoint rose steadily from −2.1 to 20.1 ps over the ten cycles, about 2.4 ps a cycle.

At ss_1v71_n40 the midpoint moves by up to 21 ps after cycle 0. Its first swing is the DTC's
delay on cycle 1, about 16 ps longer than on cycle 0 after the long first period, and the rest is
the loop's answer to it. The pair shares that movement, so it leaves the difference and the sign
alone, but it adds to each run's peak. A DTC whose delay does not depend on the length of its
first period would remove it.
