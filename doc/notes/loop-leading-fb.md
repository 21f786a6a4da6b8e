# Settling run with FB leading

Seen: the settling run that starts with FB 2 ns ahead of REFD (tt_1v80_27, schematic, stand-in
divider with its one-period FB pulse) did not lock. The phase error grew from −2.6 ns to −7 ns
within four cycles while VCTRL rose, cycle slips followed, and after 2.5 µs VCTRL stood at 1.025 V
and the oscillator at 1.17 GHz. The lock error over the last ten cycles was 6.5 ns.

Cause: the PFD in that run was the one before its hold-until-reset change. Its first stage is
precharged while its input is low, so DN ended when the 1.26 ns FB pulse fell and UP ran to the end
of the 10 ns REFD pulse, a net UP for an oscillator that is already fast. With the earlier stand-in
divider, whose FB was high for N/2 periods, the same run would have locked, which is why the fault
stayed hidden.

Fix: in the PFD, which now holds UP and DN until reset whatever the input's duty. The same deck
with the committed PFD in place of the old one (other cells unchanged) locked: the error fell from
−2.64 ns to within 100 ps in 0.96 µs, with a lock error of 11.4 ps and a static phase error of
10.6 ps over the last ten cycles, still creeping by a few ps on the filter zero's tail at 2.5 µs.
The run is to be repeated in the whole bench at every corner.
