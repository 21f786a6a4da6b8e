# Pump delay after enable

## Seen
In the settling run of the loop bench at ss_1v71_n40 (sign-off run, schematic), CP_EN rose at
137 ns and VCTRL stayed flat until about 680 ns while the phase error grew from 1 ns to 9 ns. The
settling times printed at the three corners were those of this start-up, not of the phase step.

## Cause
CP_EN low opened the switch between the trim DAC and the nmos mirror and pulled both mirror gates
to their rails. At enable, the mirror current (about 9 µA at the trims then picked) had to charge
about 1300 µm² of gate, mostly the pmos mirror of the UP source (two devices of W 160, L 4), by
about 0.6 V. That takes an estimated 0.5 to 0.7 µs, and the DN source came up first, because the
pmos mirror gate charges through the nmos mirror.

## Fix
The mirrors, the unit reference and the replica buffer stay biased while CP_EN is low. CP_EN now
enters a NAND gate and an inverter ahead of each switch chain, so a disabled pump steers both
sources into the dump node, which the replica buffer holds at VCTRL. The stages that drive the
switches are those of the enabled pump. On the pump bench the current reaches 90% of ICP, and
stays there, within about 1 ns of CP_EN (the first crossing comes earlier, on an overshoot of the
switch edge).

| figure | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|
| CP_EN to 90% of ICP, worse of the two trims (ns) | 0.97 | 0.88 | 1.01 |

Since the dump capacitor grew to about 1.6 pF and the dump switches moved one stage later (see the
note on the short pulse's extra charge), the same figure is 0.27, 0.36 and 0.22 ns (pump bench,
schematic). With the steering pairs at about twice their first gate area and
their drive stages twice as wide it is 0.27, 0.36 and 0.23 ns (pump bench, nominal runs,
schematic).

The gates were first placed as the first stage of each chain, which put the NAND's stacked
pull-down on the DN dump switch. With the first phase detector this raised the zero-phase share at
tt_1v80_27 from about 1 to 4 ps. Ahead of the chains, at minimum size, it came back to 1.1 to
1.7 ps, and at inverter strength to 0.4 to 0.7 ps. At ff_1v89_105 the share stayed about 3 ps
above that of the pump before the change with the same filter (4.6 against 1.5 ps at trim 13,
scratch decks), which fits the added stages widening the UP and DN pulses by different amounts
for that phase detector's unequal output edges. With the matched phase detector the share at
ff_1v89_105 is 1.9 ps at trim 13 (pump bench, schematic).

A disabled pump now draws what an idle enabled one draws at the same trim.
