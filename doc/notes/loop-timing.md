# Loop bench run time and the two-run form

Before the loop bench's length was chosen, 100 ns of the whole transistor deck (every block as
transistors except the DTC, which was not drawn yet and stood in behaviourally) was timed with one
ngspice thread, trapezoidal integration and a 25 ps step limit.

| corner | CPU for 100 ns | one-run form, about 2.7 µs |
|---|---|---|
| tt_1v80_27 | 211 s | 95 min |
| ss, 1.71 V, −40 °C, kit ss models | 154 s | 69 min |

Both are far over 30 minutes a corner. The matrix load (device evaluation) took 147 of the 211 s
at tt, so the cost follows the device count (about 550 MOSFETs), and the ring's edges hold the
step near 10 ps. The loop bench was therefore built in the two-run form of the specification:

- a settling run, in which bias, DTC, PFD, pump, filter and regulator are transistors and the
  ring, output buffer and divider are stand-ins fitted to the corner's own ring runs
  (`behavioural/oscillator.spice`: frequency against VREG as a quadratic about the lock point,
  the ring's supply current as a conductance on VREG, the phase in an XSPICE oscillator and
  divider), so no analog node carries the 800 MHz clock and the step grows to 1 ns between edges;
- a transistor run of ten reference cycles, every block as transistors, started at the settled
  VCTRL with REFD 50 ps ahead of its settled phase, which shows the FB count and the sign of the
  correction, and gives the power and the reference spur.

The first complete run at tt_1v80_27 (DTC stand-in) took 113 s of CPU for the calibration runs,
328 s for the settling run (three placements included) and 606 s for the transistor run, 17.5 minutes of wall time in all.
