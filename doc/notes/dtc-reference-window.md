# DTC reference loop: windowed amplifier input and counted fast start

## Design
The error amplifier's held input (amp_in) is joined to held while the sample window is open, in
the low phase of REF, and to vref outside it. The pair therefore integrates the sampled error
into the gate once a cycle, early in the period of the capacitor that has just joined the sense
node, and the kicks on held while it floats through the high phase never reach the gate. The
hold device is gone, since held no longer has to keep the sample through the high phase. The
gate capacitor is 1.5 pF, and the vref divider runs at 4.8 µA, which holds vref within about
11 mV of its divider value against the charge of amp_in (27 to 46 mV at 1.2 µA).

For a counted start, a pmos (XMsh, W 0.42, L 1.5) across the 400 kΩ degeneration raises the
gain while fast_b is low. A latch sets fast while hold_rst is asserted. Three ripple stages
after the toggle, held by first, count the toggle's flips once first has cleared, and the latch
clears on the eleventh flip once late is high, so the shunt opens while the pair sees vref on
both inputs. The start is fast for eleven sample windows.

pick1 leaves on toggle and pick2 on toggle_d, an inverter after toggle, so both capacitors
leave the sense node one inverter after the edge that releases them.

| extracted, nominal, `dtc_hold`, commit dcc4d5d | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|
| fast gain, cycles 2 to 9 | 0.26, 0.33, 0.39, 0.41, 0.46, 0.53, 0.67, 1.43 | 0.13, 0.16, 0.18, 0.20, 0.24, 0.27, 0.34, 0.39 | 0.31, 0.35, 0.37, 0.38, 0.44, 0.49, 0.68, 1.33 |
| tracking gain, fitted from cycle 16 | 0.12 | 0.08 | 0.10 |
| settle_cycles | none within 43 | none within 43 | none within 43 |
| odd less even, last 20 cycles (ps) | 0.56 | 1.32 | −1.53 |
| code-127 delay, last cycle (ns) | 4.910 | 5.748 | 4.584 |
| processor time (s) | 220 | 229 | 195 |

With the selects as in c230f32 (pick2 on toggle_b) odd less even was −8.1, −4.2 and −8.3 ps.
With the window chain replaced by one slow stage (a91d2a9) odd less even is −0.09, −0.76 and
−1.74 ps, the code-127 delay 4.931, 5.799 and 4.607 ns, and the processor time 207, 178 and
158 s. The window opens later at ss_1v71_n40, where the fast gain over cycles 2 to 9 falls to
0.11 to 0.28; at tt_1v80_27 and ff_1v89_105 it is 0.23 to 0.70 and 0.28 to 0.76.

The gains are 1 − e[n+1]/e[n] of the code-127 delay's error about a constant plus one
exponential fitted to the mean of each odd and even pair from cycle 16 on. The loop no longer
rings: the error keeps its sign through the fast start at every corner, until it crosses the
final value near cycle 10 because the fast start settles about 20 to 27 ps short of it (item 1
under Open). The bench prints no figure, because the delay is still 1 to 4 ps off at cycle 43.

## Seen
On the committed drawing before this change (extracted, tt_1v80_27, 8188dab) the code-127 delay
rang 803, 694, 349, 22, −151, −182, −129, −66 ps about its final value over cycles 2 to 9.

## Cause
The amplifier integrated held against vref over the whole cycle, so each correction of the
gate was spread across the period of the capacitor that was then on the sense node, and about
half of it reached the next sample. That delay, not the hold node's memory, made the loop
second order. With the input windowed, a hand-edited extraction at tt_1v80_27 fell 902, 748,
589, 431, 322, 229 ps with no change of sign.

## Open
1. After the change-over the delay stands 20 to 27 ps off and the tracking gain needs about 20
   cycles to remove it. At tt_1v80_27 the gate settles 2.3 mV lower in tracking than at the end
   of the fast start (c230f32). The likely cause is the pair's systematic offset current, which
   flows over the whole cycle while the error is seen only in the window, so the settled held
   level depends on the pair's transconductance and differs between the two gains (attempts 7
   and 10).
2. At ss_1v71_n40 the fast start is slew limited: the 4 µA tails cannot carry the first
   corrections, so the gain is 0.13 to 0.27 over the first six cycles.
3. In the sampled sweep at ss_1v71_n40 (`dtc` bench, two mismatch samples, extracted,
   dcc4d5d) sample 2 settles (gate 1019.7 mV from 1.5 µs on, range 2.37 ns, smallest step
   8.2 ps, INL 2.06 LSB, steps at codes 120 to 127 alternating 17.2 to 17.9 and 21.4 to
   21.7 ps). In sample 1 the fast start runs as in the nominal runs, but after the change-over
   the gate falls steadily from 1019.7 mV at cycle 20 to 999 mV at 0.5 µs and 941 mV at 2.9 µs
   (read from the run and a 20-cycle copy of its deck), codes 120 to 126 fire
   7.59 to 7.84 ns after REF with steps alternating about +85 and −7 ps, and code 127 fires
   after the run's end, so the bench gives no figure. A copy of sample 1's deck stopped at
   0.7 µs, with more nodes saved, differs from the run from the first cycles (gate 972.9
   against 975.9 mV at 21 ns, 1014.7 against 1004.1 mV at 0.3 µs) and settles at 1022.3 mV.
   Two decks that differ only in their stop time and saved nodes should agree, so either the
   time step reaches a race in the counter or the latch, or the loop has a slow mode that the
   step sets off. The cause is not yet found.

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
   which fits item 1 under Open.
8. The shunt's gate driven by an inverter from fast, and the wiring from fast_b to the
   amplifier's nodes taken out of the extraction of c230f32 by hand (fast_b couples 7.5 fF to mid
   and 7.1 fF to join_b and rises 0.4 V above VDD at their edges): the delay after the
   change-over stood 23 to 28 ps off as before, so fast_b's coupling is not the cause of item 1
   under Open.
9. The selects of c230f32 kept sc1 on the sense node 0.54 ns longer than sc2 (644 against
   669 mV at the end of their periods, tt_1v80_27), because pick1 left on toggle, one inverter
   after the toggle_b that released pick2. With pick2 on toggle_d, odd less even fell to the
   figures of the table (dcc4d5d). In c230f32 the sample window also opened 2.88 ns after the
   fall of REF with pick2_d still rising (3.05 ns).
10. A second pair of 1.6 µA tails switched on by fast going low, so the tracking pair carries
    more tail current than the fast one (hand edit of dcc4d5d, all three corners). The fast
    start then ends within 2 ps of the final value (0.4, 2.4 and 1.8 ps at tt, ss and ff), but
    switching the tails kicks the delay by 16 to 20 ps, which the tracking gain again takes
    about 15 cycles to remove. The change-over needs a switch that moves no charge into the
    gate, or the offset current removed from the pair.
