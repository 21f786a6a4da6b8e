# DTC reference loop: what the held node sees

## Seen
The committed DTC (extracted layout, nominal) was run for 36 reference cycles on a scratch copy of
the held-code bench. The copy saved held, sc1, sc2, sense, sample, vref, gate and the amplifier's
sources, and listed them at each sample window. The held node does not hold. While the sample
window is shut it falls by about 20 mV over the high phase of REF. It then drops by 200 mV at the
fall of REF, before the window opens (tt_1v80_27, 573 to 366 mV, cycle 32). It jumps up by about
80 mV at the rise of REF, and falls by about 60 mV when the window shuts. With the window open,
held follows the departed capacitor (673 to 684 mV at tt_1v80_27 once settled).

The amplifier integrates held against vref over the whole cycle, so the loop settles where the
cycle's mean of held equals vref. The sampled end voltage then settles at 648 and 660 mV on odd
and even cycles at tt_1v80_27, against a vref of 603 mV. At ss_1v71_n40 it settles at 612 to
635 mV against 573 mV. The held level seen by the amplifier just before each window differs
between odd and even cycles by 9.5 mV at tt_1v80_27 (491.9 against 501.4 mV) and by about 7 mV
at ss_1v71_n40.

| extracted, nominal | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|
| code-127 delay, cycles 2 to 12 (ns) | 5.72, 5.62, 5.27, 4.94, 4.77, 4.74, 4.79, 4.86, 4.92, 4.94, 4.96 | 6.84, 6.82, 6.43, 6.01, 5.64, 5.40, 5.39, 5.53, 5.72, 5.83, 5.84 | 5.18, 5.09, 4.86, 4.68, 4.58, 4.53, 4.54, 4.54, 4.57, 4.57, 4.59 |
| odd less even delay, cycles 33 to 36 (ps) | −4.3 | not settled (5.680 to 5.696 ns over cycles 30 to 36) | −6.1 |
| OUT rise, 10 to 90%, last ten cycles (ps) | 269 | 326 | 243 |
| OUT fall, 90 to 10% (ps) | 164 | 170 | 157 |

## Cause
The extracted netlist gives held these couplings to switching nets: 4.25 fF to join_b, 4.33 fF to
sense, 2.72 fF to sample, 2.71 fF to src_a, 1.99 fF to mirror, and 1.41 and 1.46 fF to first and
first_b. Its own wiring to VSS is 3.96 fF. The hold device XMhold sits near 0.6 V, below its
threshold, so it is in depletion and adds far less than the 19 fF of its comment. A 1.8 V edge
on join_b through 4.25 fF therefore moves held by some hundreds of millivolts. These kicks reach
the integrator on every cycle. Those on the sense node and in the swap differ between the two
capacitors' paths, so they are the likely source of part of the odd and even difference; no run
has yet shown it by removing them.

## Attempts
1. Held tied to vref whenever the sample window is shut, through the existing hold switches
   driven by sample and a new inverter (sample_b). The output stage was also widened (XMbuf1 W 1.5
   and 3, XMbuf2 W 8 and 16). Extracted, nominal, 23 cycles of the scratch bench: the delay no
   longer rang. It fell in one direction at tt_1v80_27 (5.73, 5.54, 5.38, 5.24, 5.14, 5.05, 5.00,
   4.94, 4.90 ns and on to 4.68 ns at cycle 23) and at ss_1v71_n40 (6.83 ns down to 5.37 ns at
   cycle 23), but it had not settled by cycle 23. The join_b kick now lands on vref, whose
   divider has about 125 kΩ behind 0.4 pF, so vref fell from 603 to 564 mV at tt_1v80_27 and from
   573 to 521 mV at ss_1v71_n40 and was still moving. OUT rose in 158 and 166 ps and fell in 106
   and 119 ps at tt_1v80_27 and ss_1v71_n40. That is still about twice FB's edge. DRC and LVS were
   clean. The change was not kept, because the loop's settling became longer and its level
   followed a coupling.

## Still to do
The amplifier now sees held only while the sample window is open, so the kicks on held while it
floats no longer reach the gate, and the hold device is gone (see the note on the windowed
reference loop). The output edge is treated in the note on the DTC output edge.
