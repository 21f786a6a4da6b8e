# Settling runs stopping at their first time point at tt_1v80_27

Seen: in a clean-clone sign-off run (loop bench, tt_1v80_27, schematic), both settling runs
stopped at once with "Timestep too small; initial timepoint: trouble with node vsense#branch". The
decks hold the stand-in ring, output buffer and divider, and the pump's output through the 0 V
sense source into VCTRL, with `.ic v(vctrl)=0.934082`. The same deck run by hand without the
sign-off's start-up file went through.

Cause: the sign-off runs ngspice with the kit's compatibility mode (`ngbehavior=hsa` in the
start-up file that it writes). In that mode the operating point with an initial condition on
VCTRL alone fails gmin and source stepping and the transient operating point, because the pump's
output node on the other side of the sense source is left free. Run with the same start-up file
(`SPICE_USERINIT_DIR` pointing at a copy of it), the settling deck fails exactly as in the sign-off
run.

Fix: every closed-loop run that is not a pilot sets the same initial condition on both sides of
the sense source (`.ic v(vctrl)=... v(cp_out)=...`). With it the tt_1v80_27 settling deck from the
failed run solves its operating point and runs in the compatibility mode. A deck that is tried by
hand must be run with the sign-off's start-up file, or it may pass where the sign-off fails.
