# Pump: extra charge of the short pulse at lock

## Seen
The phase detector and pump together did not deliver ICP times FB − REFD. Past about 100 ps of
error the net charge of a cycle exceeded ICP × (FB − REFD) by a nearly constant amount of the
pulse's own sign, and the excess fell through zero at lock, so the gain near lock was about 1.3
to 1.4 ICP. The scratch deck below gave, at tt_1v80_27 with trim 10 (17.77 µA):

| FB − REFD (ps) | −1000 | −300 | −100 | −50 | −25 | 0 | 25 | 50 | 100 | 300 | 1000 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| extra charge over ICP (ps) | −15.8 | −17.3 | −15.5 | −12.8 | −8.7 | −0.2 | 9.8 | 16.8 | 24.4 | 32.7 | 31.4 |

The scratch deck holds the phase detector, the pump, the bias and the loop filter (schematic),
REFD and FB from 80 ps edges through 200 Ω, VOUT held at VCALM by a source, one reference cycle
for each FB − REFD, a 5 ps step limit, and the charge into VOUT integrated over each 20 ns cycle.
The extra charge is that charge over ICP minus FB − REFD at the detector's pins.

## Cause
The drive chains were not the cause. At lock the switch gates swing rail to rail (up3 to −0.04 V,
dn2 to 1.89 V) for the 157 ps reset pulse, and the windows at their half-supply crossings are 174
and 169 ps and grow one for one with the detector's pulses. The detector's UP − DN width follows
FB − REFD within 5 ps from 25 to 1000 ps.

The steering pairs were. Each dump switch was driven one stage ahead of its VOUT switch, so at
turn-on the dump side opened before the VOUT side closed. The pmos switches conduct only in the
last 0.1 V of their gate swing (upc sits at 1.08 V and the body is at VDD), and the nmos switches
only in the top 0.4 V, so both switches of a pair were off for about 50 ps. The sources piled
their current onto the cascode drains, upc rose by 80 mV and dnc fell by 200 mV, and that charge
then reached VOUT through the switch with a time constant near 100 ps. A long pulse delivered all
of it, about 32 ps of ICP on the UP side and 16 ps on the DN side. A pulse of the reset width ended
while upc was still about 20 mV high, and the rest went to the dump node at turn-off. At lock both
sides lose the same share, so the excess is zero there and grows with the error until the longer
pulse has settled.

## Fix
Each dump switch now takes the stage after its VOUT switch (up4 and dn3, which were load twins),
so VOUT is connected before the dump is released and no charge piles up at turn-on. The gap moves
to turn-off, where its charge goes to the dump node in every pulse alike. The stages that lost or
gained a switch carry dummy gates so that every stage keeps its load. What remained was the
settling of the cascode drains at turn-on, about 10 ps of ICP with the 157 ps reset pulse, so the
detector's reset node carries a 50 fF MIM capacitor, which lengthens the reset pulse to about
285 ps at tt_1v80_27. The pull-down of the up3 stage (XMIU3N) is 1.1 µm instead of 1 µm, which
brings the lock share back near zero: the share moves by about 20 ps for each µm of that width,
because the pmos switch turns on at the very end of the up3 fall. The dump node's capacitor
(XMCD) is four times its first size, about 1.6 pF, so that a long pulse, which steers one source
away from the dump node for its whole width, moves that node by about 10 mV instead of 20 mV
(see below).

## Results
Extra charge over ICP at the lesser current that the pump bench judges, from its `extra_charge_ps`
run (one 10 ns cycle each, 100 ps step limit, schematic, nominal run). The earlier netlists were
run through the same bench from copies of the files as they stood before this change.

| corner, trim | netlist | −300 | −50 | 50 | 300 | `extra_charge_ps` |
|---|---|---|---|---|---|---|
| tt_1v80_27, 7 | before | −16.8 | −14.2 | 15.7 | 33.8 | 33.8 |
| tt_1v80_27, 7 | after | 0.6 | −1.0 | 1.9 | 1.4 | 1.9 |
| ss_1v71_n40, 5 | before | −14.2 | −9.8 | 7.7 | 18.7 | 18.7 |
| ss_1v71_n40, 5 | after | 0.2 | −1.4 | 0.8 | −0.9 | 1.4 |
| ff_1v89_105, 9 | before | −9.8 | −10.7 | 27.3 | 46.3 | 46.3 |
| ff_1v89_105, 9 | after | 0.6 | −2.0 | 1.5 | 2.6 | 2.6 |

At tt_1v80_27 the bench's 100 ps step and 10 ns cycles agree within 1.5 ps with the scratch deck's
5 ps step and 20 ns cycles on the earlier netlists. The scratch deck over the whole range, at trim
10 (tt_1v80_27) and trim 8 (ss_1v71_n40), first with the dump capacitor at its first size:

| FB − REFD (ps) | −1000 | −300 | −100 | −50 | −25 | 0 | 25 | 50 | 100 | 300 | 1000 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 8.3 | 1.6 | −0.6 | −1.1 | −1.0 | −0.3 | 0.5 | 1.3 | 1.7 | 0.8 | −4.6 |
| ss_1v71_n40 | 17.1 | 2.1 | 0.0 | −0.7 | −0.5 | −0.4 | −0.3 | 0.0 | 0.1 | −0.1 | −1.1 |

Past 300 ps the pulses lost charge. A long pulse steers one source away from the dump node for its
whole width, so the dump node drifted from its idle level, by 21 mV during a 1 ns DN pulse and
−21 mV during a 1 ns UP pulse at tt_1v80_27. When the other side's reset-width pulse then starts,
its VOUT and dump switches are on together for a moment and pass current between VOUT and the
displaced dump node, against the long pulse. With the capacitor at 1.6 pF the drift is 9.7 and
−9.1 mV, and the same deck gives:

| FB − REFD (ps) | −1000 | −300 | 0 | 300 | 1000 |
|---|---|---|---|---|---|
| tt_1v80_27 | 1.2 | −0.7 | −0.3 | 2.0 | 0.3 |
| ss_1v71_n40 | 9.8 | −0.3 | −0.3 | 0.1 | −0.1 |
| ff_1v89_105, trim 13 | 3.9 | −1.2 | −1.5 | 3.5 | 1.1 |

At ss_1v71_n40 a 1 ns DN pulse still delivers 9.8 ps of ICP too little. Its cause was not found.

The reset pulse is now 287, 432 and 214 ps at the three corners (pfd testbench, schematic), against
157, 226 and 129 ps before. Its cost is a longer time with both sources on at lock, which adds to
the pump's share of the on-time noise and to the charge of a current mismatch. The sigma of the pump
bench's share over five mismatch samples at tt_1v80_27 is 7.96 ps, against 8.32 ps for the earlier
netlists on the same five samples; 30 samples were not run. ICP at the judged trims is 0.1 to
0.3% higher, and CP_EN to 90% of ICP is 0.27, 0.36 and 0.22 ns (pump bench). The share at the ends
of the VOUT range moved, to −11.1 and 12.7 ps at 0.7 and 1.3 V at tt_1v80_27 (before 1.7 and
5.3 ps) and to 32.7 ps at 1.3 V at ff_1v89_105 (before 16.8 ps), because the gap of each pair now lies at turn-off, where its
length follows the switch thresholds at that VOUT (see the pump design note for the full table).
In the clean-clone sign-off run on these netlists the sigma over 30 samples at tt_1v80_27 is
9.23 ps (7.86 ps before), with a mean of 4.06 ps against −0.89 ps for the nominal run, so the
static phase error goal (the closed loop's worst figure plus three sigma) came to 31.9 ps against
30. The same run gives the model's agreement at 5.0, 0.0 and 4.0% and the transistor pair's
judged cycles at 6, 5 and 6 (loop bench, schematic), where they were 50.0, 0.0 and 13.0% and 4,
4 and 6 with the earlier pump.

## Later change
The steering pairs now have about twice their first gate area (pmos W 5 L 0.15, lvt nmos W 1.4
L 0.5), the stages that drive them are twice as wide, and XMIU3N is 2.2 µm, twice the 1.1 µm
above, so the UP and DN windows keep their ratio. Every VOUT switch still closes one stage before
its dump switch opens. The pump bench's `extra_charge_ps` on that netlist is 1.77, 1.54 and
3.23 ps at tt_1v80_27, ss_1v71_n40 and ff_1v89_105 (nominal runs, schematic), and the share at the
lock point is 0.13 and −1.07, 0.56 and −2.77, and −4.44 and −2.72 ps at the two trims (see the
note on the steering switch area).

## Trials
All at tt_1v80_27 on the scratch deck with FB − REFD of −300, −50, 0, 50 and 300 ps unless noted,
extra charge in ps of ICP at trim 10.

| netlist | lock | −300 | −50 | 50 | 300 |
|---|---|---|---|---|---|
| committed before | −0.2 | −17.3 | −12.8 | 16.8 | 32.7 |
| dump switch one stage after VOUT switch (A) | −6.6 | −14.3 | −14.5 | 2.5 | 6.4 |
| lvt pmos switches L 0.35, old order | 15.1 | −7.4 | −1.7 | 32.0 | 42.1 |
| A with lvt pmos switches | 23.4 | 13.9 | 12.0 | 33.9 | 34.9 |
| old order, 32 fF on reset (reset 246 ps) | 9.3 | 4.7 | 5.9 | 14.6 | 21.1 |
| A, 32 fF on reset | −4.2 | −3.4 | −5.7 | −2.0 | −1.5 |
| A, 32 fF on reset, at ss_1v71_n40 (trim 8) | −4.4 | −2.1 | −4.8 | −3.7 | −3.7 |
| A, 32 fF on reset, at ff_1v89_105 (trim 13) | −6.5 | −4.8 | −8.9 | −2.1 | −0.1 |
| A, 32 fF on reset, XMIU3N 2 µm | 15.2 | 16.4 | 14.0 | 16.9 | 15.9 |
| A, 50 fF on reset, at ff_1v89_105 (trim 13) | −4.5 | −1.8 | −6.2 | −1.4 | −0.5 |
| A, 50 fF on reset, XMIU3N 1.2 µm | 2.4 | 4.2 | 1.6 | 3.9 | 3.2 |
| the same at ff_1v89_105 (trim 13) | 0.9 | 3.9 | −0.6 | 3.7 | 4.0 |
| A, XMIU3N 2 µm and XMID2P 4 µm, no capacitor | −10.6 | −14.4 | −16.3 | −3.8 | −2.7 |

Faster switch-drive edges alone do not settle the cascode drains within the 157 ps pulse, and
lvt pmos switches shift the lock share without making the pulses linear.

A pump with make-before-break at both edges (the dump gate a NOR of up1 and up3, and a NAND of
dne and dn2) was linear within 3 ps of its lock share on the pump bench at tt_1v80_27, but the
overlap split the current by the switches' conductances, and the share at trim 7 was 29.3 ps at
the lock point, 51.4 ps at 0.7 V and −7.7 ps at 1.3 V. It was dropped.

## Reset length against mismatch
The longer reset pulse raised the sigma of the pump's share, so the pump bench was run with 30
mismatch samples at tt_1v80_27 on copies of the committed netlists with only the reset capacitor
changed (`signoff sim ... pump --corner tt_1v80_27`, schematic, the sign-off run's seeds):

| reset capacitor | reset pulse at tt_1v80_27 (ps) | sigma of 30 samples (ps) | mean (ps) | `extra_charge_ps` |
|---|---|---|---|---|
| 50 fF (committed) | 287 | 9.23 | 4.06 | 1.94 |
| 32 fF | about 246 | 8.76 | 3.25 | 2.31 |
| none | 157 | 7.33 | −2.40 | 11.29 |
| none, earlier switch order | 157 | 7.86 | | 33.8 |

The sigma grows by about 1 ps for every 65 ps of reset pulse, far more than the mirrors' own
current mismatch gives over that time, so some charge that flows while both sides are on depends
on mismatch. The note on the mismatch in the share at lock traces it to the steering switches
and their drive chains, mainly the UP pmos pair. With the closed loop's 4.22 ps the goal needs a
sigma of 8.6 ps at most, which none of the linear variants reaches.
