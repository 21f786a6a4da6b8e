# Pump bench accuracy

## Seen
The net charge at zero phase is about 0.2 fC in 5 fC moved by each source. On the first pump
bench (VCTRL held by a source behind 10 Ω, tt_1v80_27, schematic) the source current rang from
step to step and the UP and DN currents read from 5 ns pulses disagreed by 5% against 0.1% at dc.
With 100 Ω and the 1.1 pF shunt capacitor the ringing stopped, but the result at ff_1v89_105 moved
by 40 ps between a 50 ps and a 10 ps step limit.

## Cause
Trapezoidal integration of a stiff node (10 Ω, tens of fF) rings. Then the default charge
tolerance of ngspice (chgtol 1e-14 C) lets the step control accept steps that lose a few tenths of
a femtocoulomb at each switching edge, which is the size of the result.

## Fix
VCTRL is held through 1 kΩ with a 1.1 pF cap_mim_m3_1, the filter's shunt capacitor, and the charge
is integrated in the holding source. The pump currents are read in a 0 V source at the pump pin,
averaged over the last nanosecond of each 5 ns pulse, after the dump node has recovered.
`.options chgtol=1e-16 trtol=1` with a 100 ps step limit agrees within 0.2 ps with a 5 ps step
limit at tt and costs about 20 s of transient for the three window points.

## Later change
Since the bench carries the real loop filter on VCTRL, C1 takes part of each cycle's charge and
returns it over hundreds of ns, so the holding source no longer sees the whole charge within a
cycle. The charge is now integrated in the 0 V source at the pump pin, which counts it exactly
whatever the load. To keep a mismatch sample short, the zero-phase charge is read in the first
reference cycle after the operating point (0.25 ps from the second cycle at tt_1v80_27), and the
pump current is read only at the lock point, in the last nanosecond of one 10 ns UP pulse at each
of the two trims. The step limit of 100 ps agrees within 0.25 ps with 5 ps on this bench at
tt_1v80_27 (first filter, trim 13).
