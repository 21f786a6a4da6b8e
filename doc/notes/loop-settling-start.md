# Start of the settling runs

Seen: the first settling run with the pump enabled from the operating point (tt_1v80_27,
schematic) did not start from a steady state. VCTRL fell by 3 mV before the first REFD edge, the
oscillator ran at 795 MHz in the first cycle, and the phase error before the 1 ns step was still
135 ps on average, with a peak of 162 ps, when the step came at cycle 9. The step was therefore
not the only disturbance.

Cause: the stand-in divider counts from t = 0, so its first FB pulse came 1.2 ns after the start,
while the first REF edge was placed at 20.5 ns. The PFD held DN for the 19 ns between them, which
is 0.34 pC at 17.8 µA. The pilot run did not show it, because there the pump's output goes into a
source.

Fix: the stand-in divider takes RESETB as a mask on FB that does not stop its count, so the
oscillator keeps the phase the pilot measured. The settling runs hold RESETB low until 1 ns before
the first REF edge, and the first FB pulse that the PFD sees is the one placed on the first REFD
edge. The mask lifts 1 ns early because an XSPICE event on the same time point as the source's
breakpoint collapsed the time step ("timestep too small", at the sense source).

The transistor runs hold the transistor divider in reset until 0.2 ns, and its first FB edge then
comes near the first REFD edge. At tt_1v80_27 the DTC's first delay after the operating point is
0.6 ns longer than its later ones, so cycle 0 still gives a DN pulse of about 10 fC in both
transistor runs (see the note on the DTC start).
