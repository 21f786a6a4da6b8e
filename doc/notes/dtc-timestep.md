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
1 ps, and the code-0 and code-127 delays agree with a 20 ps fixed-step run within 1.5 ps. The
cost is about 85 000 points for the 3.7 µs bench, most of them on the logic edges next to each REF
edge.
