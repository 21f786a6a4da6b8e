# DTC reference loop: windowed amplifier input and one fixed gain

## Design
The error amplifier's held input (amp_in) is joined to held while the sample window is open, in
the low phase of REF, and to vref outside it. The pair therefore integrates the sampled error
into the gate once a cycle, early in the period of the capacitor that has just joined the sense
node, and the kicks on held while it floats through the high phase never reach the gate. The
hold device is gone, since held no longer has to keep the sample through the high phase. The
gate capacitor is 1.5 pF, and the vref divider runs at 4.8 µA, which holds vref within about
11 mV of its divider value against the charge of amp_in (27 to 46 mV at 1.2 µA).

The loop has one gain from the release of the preset to the end. The pair's tails carry 8 µA
each and are joined by 120 kΩ of res_high_po, which gives about 0.35 a cycle at tt_1v80_27 and
ff_1v89_105 once the error is small. The pair's systematic offset current flows over the whole
cycle while the error is seen only in the window, so the settled level depends on the pair's
transconductance. A start that changed the gain part way therefore ended off the final level
(see the section on the counted fast start), and a fixed gain avoids that.

pick1 leaves on toggle and pick2 on toggle_d, an inverter after toggle, so both capacitors
leave the sense node one inverter after the edge that releases them.

| extracted, nominal, `dtc_hold`, commit 02ae715 | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|
| gain, cycles 3 to 10 | 0.27, 0.34, 0.40, 0.40, 0.43, 0.41, 0.41, 0.43 | 0.15, 0.18, 0.21, 0.23, 0.29, 0.33, 0.42, 0.48 | 0.32, 0.35, 0.36, 0.34, 0.34, 0.33, 0.34, 0.34 |
| settle_cycles | 16 | 19 | 17 |
| odd less even, last 20 cycles (ps) | 2.51 | 2.26 | −0.40 |
| code-127 delay, last cycle (ns) | 4.843 | 5.695 | 4.496 |
| source nodes at the operating point (V) | 1.452, 1.453 | 1.525, 1.526 | 1.362, 1.365 |
| processor time (s) | 200 | 211 | 183 |

Each gain is 1 − e[n]/e[n−1], where e is the code-127 delay less the mean of the last 20 cycles
of the same parity. At tt_1v80_27 the error falls 866, 632, 418, 253, 151, 86, 51 ps over cycles
2 to 8 and stays within 1 ps from cycle 16, with no change of sign. At ff_1v89_105 it falls from
651 ps at the same rate and crosses zero once, by 0.4 ps at most. At ss_1v71_n40 the 8 µA tails
slew for the first cycles (1162, 983, 809, 637 ps), the gain rises to 0.72 as the error falls, and
the delay passes its final value at cycle 13, reaching −3.5 ps at cycle 14 before it stays
within 1 ps from cycle 19. The processor times were read on a loaded machine. The same decks in
a scratch copy took 140, 148 and 148 s.

## Counted fast start
The previous design kept 4 µA tails on 400 kΩ, a tracking gain near 0.1 a cycle, and raised the
gain for the first eleven sample windows with a pmos (W 0.42, L 1.5) across the degeneration,
cleared by a three-stage ripple counter on the toggle and a latch. The fast start settled 20 to
27 ps off the tracking level, which the tracking gain took about 20 cycles to remove, so the
bench gave no figure within 43 cycles. The counter, the latch and the shunt are removed.

| extracted, nominal, `dtc_hold`, commit dcc4d5d | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|
| fast gain, cycles 2 to 9 | 0.26, 0.33, 0.39, 0.41, 0.46, 0.53, 0.67, 1.43 | 0.13, 0.16, 0.18, 0.20, 0.24, 0.27, 0.34, 0.39 | 0.31, 0.35, 0.37, 0.38, 0.44, 0.49, 0.68, 1.33 |
| tracking gain, fitted from cycle 16 | 0.12 | 0.08 | 0.10 |
| settle_cycles | none within 43 | none within 43 | none within 43 |
| odd less even, last 20 cycles (ps) | 0.56 | 1.32 | −1.53 |
| code-127 delay, last cycle (ns) | 4.910 | 5.748 | 4.584 |

With the window chain replaced by one slow stage (a91d2a9) odd less even was −0.09, −0.76 and
−1.74 ps at the tracking gain.

## Seen
Before the input was windowed (extracted, tt_1v80_27, 8188dab) the code-127 delay
rang 803, 694, 349, 22, −151, −182, −129, −66 ps about its final value over cycles 2 to 9.

## Cause
The amplifier integrated held against vref over the whole cycle, so each correction of the
gate was spread across the period of the capacitor that was then on the sense node, and about
half of it reached the next sample. That delay, not the hold node's memory, made the loop
second order. With the input windowed, a hand-edited extraction at tt_1v80_27 fell 902, 748,
589, 431, 322, 229 ps with no change of sign.

## Open
1. Odd less even at tt_1v80_27 grows with the gain: 1.87, 2.39, 2.51 and 3.40 ps in attempts
   13, 11, the committed design and attempt 12, against about 0.1 ps at a gain of 0.1. A fixed
   difference between the two capacitors' samples reaches the gate in proportion to the gain,
   and the difference comes from the drawn wiring of the selects. On the extraction of 02ae715
   pick1_b couples 3.03 fF to sc1 and pick2_b 2.07 fF to sc2, and sc2 couples 0.96 fF to sense
   against 0.33 fF for sc1. With 0.96 fF added from pick2_b to sc2 and 0.63 fF from sc1 to
   sense in a copy of the tt_1v80_27 deck, odd less even fell from 2.51 to 0.31 ps, with
   settle_cycles still 16. Adding 1.61 fF from pick2_b to sense as well, to match pick1_b's
   2.48 fF, gave 1.19 ps, and that capacitor alone gave 3.59 ps. The coupling from each select
   to its own capacitor and from each capacitor to sense must therefore match between the two
   sides. Until they are drawn alike the committed design keeps 0.5 ps of margin at
   tt_1v80_27.
2. The sampled sweep at ss_1v71_n40 (`dtc` bench, two mismatch samples, extracted, 02ae715)
   gives figures for both samples. Their gates settle by 0.3 µs and hold within about 1 mV to
   the end of the run (1020.2 to 1021.5 mV and 1048.6 to 1049.8 mV).

   | sample | range (ns) | smallest step (ps) | INL (LSB) | LSB (ps) |
   |---|---|---|---|---|
   | 1 | 2.526 | 14.41 | 0.87 | 19.87 |
   | 2 | 2.196 | 10.62 | 0.79 | 17.29 |

   Each sample took 345 to 358 s of processor time.

   On dcc4d5d, with the counter in place, sample 1's gate walked from 1019.7 to 941 mV after the
   change-over and code 127 fired after the run's end, while a copy of its deck with more saved
   nodes settled at 1022.3 mV. The draws of 02ae715 are not those of dcc4d5d, because the device
   list changed, so this shows the walk is gone for these draws and not that its cause was the
   counter.

## Attempts
All on the held-code bench at tt_1v80_27, extracted, nominal, unless stated. The probes were
run on the extraction of 8188dab with devices added by hand, for 36 cycles.

1. A resistor in series with the gate capacitor (a zero at half the sample rate). 5, 10 and
   20 kΩ settled faster (855, 428, 157, 8 ps at 20 kΩ) but the odd and even difference rose to
   10, 14 and 21 ps, since the proportional path passes each path's error at once.
2. The windowed input with 400, 200 and 100 kΩ of degeneration on the 1 pF gate: gains of
   0.17 to 0.29, 0.22 to 0.64 and 0.29 to 0.92 a cycle, the last overshooting by 47 ps.
3. Windowed input, no hold device, 2 pF gate: tracking gain 0.11 to 0.15, still moving at cycle
   43, odd and even about 3 ps. With a pmos across the degeneration (L 1.2 and 0.5) the gains
   were 0.21 to 0.52 and 0.25 to 0.70.
4. Drawn, 2 pF gate, shunt L 0.5, two ripple stages (seventh flip): fast until cycle 8, then
   the delay stood about 20 ps off and crept in at 0.6 ps a cycle; odd and even about 8 ps.
   The vref node sat 27 to 46 mV above its divider value, dragged by amp_in.
5. Drawn, 1.5 pF gate, divider at 4.8 µA, three stages reset by hold_rst: at ff_1v89_105 the
   fast start ended at cycle 3. Each stage's slave held the opposite of its reset output, so
   every stage flipped as the reset released and the count began from a wrong state.
6. Stages reset by first instead: still at ff_1v89_105, because the cause was the slave state.
   The master of each stage is now a nand with first_b, so the slave holds the reset state.
7. Extra tail current in the fast start (a second pair of tails switched by fast_b, hand
   edit of c230f32). With 8 µA more in each tail the gains were 0.51 and 0.76, and the delay
   then stood about 90 ps off its tracking value until the change-over; with 2 and 4 µA more it
   stood about 45 and 65 ps off. The level reached in the fast start follows the tail current,
   which fits the offset current as the cause of the fast start's error.
8. The shunt's gate driven by an inverter from fast, and the wiring from fast_b to the
   amplifier's nodes taken out of the extraction of c230f32 by hand (fast_b couples 7.5 fF to mid
   and 7.1 fF to join_b and rises 0.4 V above VDD at their edges): the delay after the
   change-over stood 23 to 28 ps off as before, so fast_b's coupling is not the cause of the
   fast start's error.
9. The selects of c230f32 kept sc1 on the sense node 0.54 ns longer than sc2 (644 against
   669 mV at the end of their periods, tt_1v80_27), because pick1 left on toggle, one inverter
   after the toggle_b that released pick2. With pick2 on toggle_d, odd less even fell to the
   figures of the fast start's table (dcc4d5d). In c230f32 the sample window also opened 2.88 ns after the
   fall of REF with pick2_d still rising (3.05 ns).
10. A second pair of 1.6 µA tails switched on by fast going low, so the tracking pair carries
    more tail current than the fast one (hand edit of dcc4d5d, all three corners). The fast
    start then ends within 2 ps of the final value (0.4, 2.4 and 1.8 ps at tt, ss and ff), but
    switching the tails kicks the delay by 16 to 20 ps, which the tracking gain again takes
    about 15 cycles to remove. The change-over needs a switch that moves no charge into the
    gate, or the offset current removed from the pair.
11. Counter, latch and shunt removed, one gain from 100 kΩ with the 4 µA tails (e23ef06, all
    three corners). settle_cycles 20, 24 and 18 at tt, ss and ff, odd less even 2.39, −0.98
    and −1.21 ps. At ss_1v71_n40 the tails slewed, with gains of 0.11 to 0.23 over cycles 3 to
    10, so the start there missed 22 cycles. The tails were doubled for the committed design.
12. 60 kΩ with the 4 µA tails (scratch copy of e23ef06): settle_cycles 13, 18 and 18, but odd
    less even 3.40 ps at tt_1v80_27, over its 3 ps limit, against −0.16 and −0.41 ps.
13. 150 kΩ with the 8 µA tails (scratch copy of 02ae715): settle_cycles 19 and odd less even
    1.87 ps at tt_1v80_27, but ss_1v71_n40 and ff_1v89_105 gave no figure, because single
    cycles late in the run stood 1.2 ps off the settled value (cycle 43 at ss, cycle 26 at ff).
