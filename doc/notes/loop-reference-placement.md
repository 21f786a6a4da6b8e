# Reference placement for the closed-loop runs

Every closed-loop run of the loop bench starts with the pump enabled, VCTRL at its lock value and
the oscillator in phase, so the reference must be placed on FB before the run. A pilot run of the
same deck gives the placement. In the pilot the pump's output goes through the sense source into
a source held at the VCTRL preset, so the pump stays biased and switching as in the real run, but
the loop does not act and FB falls where the preset puts it.

The REF start is then shifted so that the REFD edge of the alignment cycle lies on that cycle's FB
edge (cycle 3 for the settling runs, cycle 1 for the transistor runs). The first REFD edge after
the operating point is not used, because the DTC's first delay differs from its later ones (1.34
against 0.72 ns at tt_1v80_27). From there the runs add their own offsets:

| run | REF against the placed start |
|---|---|
| settling, step | every edge from cycle 9 on 1 ns earlier, so REFD leads by 1 ns |
| settling, leading FB | 2 ns later from the start, so FB leads by 2 ns |
| transistor, ahead | 50 ps earlier |
| transistor, behind | 50 ps later |

An earlier form placed the reference from a run with CP_EN low, and repeated the placement until
it stood still, because the PFD's long pulses coupled into VCTRL through the pump's switches while
the pump was off. With the pump held at the preset in the pilot this coupling goes into the source,
and one pilot suffices.

The pilot also shows how close the preset is to lock. At tt_1v80_27 the stand-in oscillator ran
39 ppm fast in the settling pilot, and FB drifted by about 6.5 ps a cycle in the transistor pilot
(325 ppm), which the two transistor runs share.
