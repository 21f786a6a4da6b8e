# Reference placement for the closed-loop runs

Every closed-loop run of the loop bench starts with the pump enabled, VCTRL at its lock value and
the oscillator in phase, so the reference must be placed on FB before the run. A pilot run of the
same deck gives the placement. In the pilot the pump's output goes through the sense source into
a source held at the VCTRL preset, so the pump stays biased and switching as in the real run, but
the loop does not act and FB falls where the preset puts it.

The REF start is then shifted so that the REFD edge of the alignment cycle lies on that cycle's FB
edge (cycle 1 for the settling runs, cycle 0 for the transistor runs). Every run starts its DTC
and PFD from the DTC state run, so the DTC's delay is settled from the first REFD edge on. The
settling pilot starts its reference at 7 ns, and the settling runs keep the placement by starting
the stand-in divider's count later by whole oscillator cycles. The transistor pilot starts as its
pair does, with the reference running and REFD on the divider's first FB edge, and its placement is
not moved by whole periods (see the note on the pair's centring). From there the runs add their
own offsets:

| run | REF against the placed start |
|---|---|
| settling, step | every edge from cycle 5 on 1 ns earlier, so REFD leads by 1 ns |
| settling, leading FB | 2 ns later from the start, so FB leads by 2 ns |
| transistor, ahead | 80 ps earlier |
| transistor, behind | 80 ps later |

An earlier form placed the reference from a run with CP_EN low, and repeated the placement until
it stood still, because the PFD's long pulses coupled into VCTRL through the pump's switches while
the pump was off. With the pump held at the preset in the pilot this coupling goes into the source,
and one pilot suffices.

The pilot also shows how close the preset is to lock. At tt_1v80_27 the stand-in oscillator ran
39 ppm fast in the settling pilot, and FB drifted by about 6.5 ps a cycle in the transistor pilot
(325 ppm). The transistor preset is therefore moved by the pilot's own FB period after the aligned
edge, and the start by the time that edge moves at the corrected frequency.
