# DTC bench: time step and edge resolution

## Seen
The first scratch runs of the DTC at tt_1v80_27 (schematic) stopped with "timestep too small" at
the seventh fall of REF whenever the transient had no maximum step. With a 200 ps maximum step
the run finished, but the delay at a fixed code alternated by 30 ps from cycle to cycle, and a
sweep showed steps from -83 ps to 169 ps. With 50 ps the sweep was clean but single cycles still
jumped by 25 ps.

## Cause
Trap's truncation limit at its default of 7 lets the solver cross the output edge, about 40 ps
long, in a single step, so both the solution and the linear interpolation of the 50% crossing
are off by a large part of a step. Without a maximum step the first step after a REF edge
started from a 4 ns guess.

## Fix
The bench runs trap with trtol=0.1 and a 200 ps maximum step. The solver then takes steps of a
few picoseconds on every edge and long ones on the ramp. At a fixed code the delay repeats within
1 ps, and the code-0 and code-127 delays agree with a 20 ps fixed-step run within 1.5 ps.

The reference loop is as sensitive to the step as the edge itself. On the scratch bench at
tt_1v80_27 with code 127 held (schematic), trtol=1 moved the settled code-127 delay by 1.5 ps and
left a 1.2 ps alternation between cycles, trtol=2 left 10 ps, and a 1 ns maximum step at trtol=1
left 26 ps, against 0.5 ps at the bench's settings. Gear at trtol=1 was worse than trap. The
looser settings also saved little time: trtol=1 cut the run time by about 12%, because a fifth of
its steps were rejected and each took more Newton iterations.

The bench now runs 3.93 µs (25 lead-in cycles, 128 codes, 19 more cycles at code 127 and 24
with the supply stepped), about 470 time points a cycle at 4 Newton iterations each. That is
about 7 minutes of CPU on one free thread, most of it in the device models of the logic edges
that follow each edge of REF. On a machine loaded with more processes than cores a run took 13 to
15 minutes of CPU and up to 30 minutes of wall time.
