# Settling runs stopping at their first time point at tt_1v80_27

Seen: in the clean-clone sign-off run (loop bench, tt_1v80_27, schematic), both settling runs
stopped at once with "Timestep too small; initial timepoint: trouble with node vsense#branch". The
decks hold the stand-in ring, output buffer and divider, the pump's output through the 0 V sense
source into VCTRL, and `.ic v(vctrl)=0.934082`. The transistor runs of the same bench at the same
corner ran, and so did both settling runs at ff_1v89_105, so the loop bench gave no settling
figures at tt_1v80_27 and stopped there.

Cause: not found. The failure is at the first time point, so it lies in the start state that the
settling decks build (the stand-in divider's mask, the reset release and the preset of VCTRL
through the sense source) rather than in the loop's response.

Fix: not made yet. The decks are kept in the run folder as written (`settling_step.sp`,
`settling_lead.sp`) for the next run.
