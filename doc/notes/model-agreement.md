# Model against the transistor phase step

The model's agreement row compares the settling time of a 1 ns phase step to 100 ps, model
against the loop bench's settling run, with `measure.settling_time` on both records.

## Failure at tt_1v80_27

In one run of `benches/model.py --loop` at tt_1v80_27 (schematic, run looptt, one loop process
at a time), the shared calibration picked band 7, trim 10 and range 0, with KVCO/f of 2.79 per
volt and ICP of 17.8 µA at the lock point. The model's step settled in 0.42 µs and the settling
run's in 0.26 µs, a model error of 61% against the specification's 20%. The bench was stopped
after the settling step run, so the lead run and both transistor runs were not made, and the
figure was computed from the step run's record with the bench's own definitions. Neither
ss_1v71_n40 nor ff_1v89_105 was run.

| cycle after the step | 0 | 1 | 2 | 3 | 4 | deepest undershoot |
|---|---|---|---|---|---|---|
| settling run, FB − REFD (ps) | 941 | 735 | 504 | 291 | 102 | −302 (cycle 8) |
| model (ps) | 1000 | 830 | 636 | 463 | 319 | −113 (cycle 15) |

The model's row is the step record of the model bench run tt4, with the same picks and gains
within 0.1%.

The settling run had not settled when the step came. Over the five cycles before it the phase
error went 236, 159, 89, 28 and −23 ps, still falling by about 50 ps a cycle, and that tail of
the start runs on under the step's response. Continuing the tail at its own decay (0.85 a cycle)
and taking it off the settling run leaves 1006, 837, 637, 450 and 283 ps for cycles 0 to 4,
against the model's 1000, 830, 636, 463 and 319 ps, and about −53 ps at cycle 8, where the
settling run reads −302 ps. This is a hand estimate from the two records, not a run. It puts the
first cycles' difference in the settling run's start rather than in the model's gains, but not the
tail: the settling run is back within 10 ps of its final phase by about 0.5 µs, while the model
creeps back from its −113 ps undershoot over some 1.5 µs, close to the filter's R·C1 of 0.57 µs.
That slower tail is not explained yet and stays open with the row.

Because the loop undershoots by about 10%, the settling time to 100 ps also jumps when the
undershoot crosses the tolerance (see the model's design notes), so the row is sensitive to a few
picoseconds of either response.

## Fix

The settling run must start its step from a steady state: the phase error over the cycles before
the step should move by well under the tolerance, for example by more settled cycles or a preset
of VCTRL and the C1 node from the pilot's settled values. The row stays open until the loop bench
runs as `benches/model.py --loop` at three corners with that start.

## Sign-off run at ff_1v89_105

In the clean-clone sign-off run the loop bench ran to its end only at ff_1v89_105 (band 3, trim
13, KVCO/f 2.79 per volt, ICP 19.6 µA, schematic). The settling run now starts from a steady state
with the pump on. The model settled in 0.48 µs and the settling run in 0.34 µs, a model error of
40.9%.

| cycle after the step | 0 | 2 | 4 | 6 | 8 | 10 | deepest undershoot |
|---|---|---|---|---|---|---|---|
| settling run, FB − REFD (ps) | 884 | 471 | 106 | −145 | −313 | −427 | −439 (cycle 11) |
| model (ps) | 1000 | 634 | 317 | 106 | −19 | −88 | −134 (cycle 15) |

The first cycles now agree within the step's first-cycle offset, but the settling run falls
faster and undershoots more than three times as deep, which points to more loop gain or less
damping in the run than the model holds (the stand-in's gain, the pump current during the PFD's
pulses, or the filter as the run sees it). The cause is not found, and the row stays open. At
tt_1v80_27 and ss_1v71_n40 the bench stopped before its settling figures (open items
`loop_settling_tt` and `loop_dtc_start`).
