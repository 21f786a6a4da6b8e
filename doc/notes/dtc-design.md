# Digital-to-time converter

The DTC delays each rising edge of REF by a start voltage that rises with the code, followed by a
discharge at constant slope, after the charge-redistribution constant-slope DTC article (sections
II and III). A 7-bit DAC of cap_mim_m3_1 units (10 fF, drawn as seven binary groups of one unit
each with mult and m of 2^k) shares its top plate, vcap, with a fixed 2.2 pF capacitor. While REF
is high, vcap is precharged to VDD through a transmission gate with every bottom plate held at VDD.
At the fall of REF the gate opens, the ramp node joins vcap through an lvt pmos, and the bottom
plates of the unselected groups drop to ground. The charge left on the selected groups and the fixed
capacitor then sets the start voltage, about 0.61 VDD at code 0 and 0.97 VDD at code 127. On the
next rise of REF the join switch opens and a switch connects the ramp to the discharge device, so
the ramp falls at a constant slope from its start voltage. The two switches move within a gate of
each other, and any overlap only removes a fixed charge, the same for every code. The threshold inverter fires as the
ramp crosses about 0.9 V, and two inverters give OUT a clean 1.8 V edge. Code 0 is the shortest
delay.

The code is held by seven clocked-inverter latches, transparent while a delayed copy of REF is high
and closed 0.4 ns after REF falls. The value on D6..D0 at the fall of REF is therefore the one that
sets the next ramp, and a code that changes while REF is low waits a cycle. Nothing downstream of
the latches moves the ramp while REF is high, because the bottom plates are forced high then.

## Discharge current

The discharge device is four units of nfet_01v8 W 1 L 2. Between ramps its current is steered to a
park switch, so it stays saturated and its gate never sees the channel charge of a device
entering triode. The ramp switch works as a cascode, which keeps the drain of the discharge device
near 0.9 V for every start voltage and removes most of its channel-length modulation from the
slope.

Its gate comes from a switched-capacitor reference clocked by REF. Two 136 fF capacitors take
turns on a sense node, each for one period. The one coming on has been recharged to VDD, and the
sense device, a single unit of the discharge device, drains it during the period. At the end of
the period the departing capacitor is sampled onto a 19 fF hold node for the rest of the low
phase of REF, and an
error amplifier compares the held voltage with VDD/3 from a res_xhigh_po divider and integrates
the difference into a 1 pF gate capacitor. The loop therefore sets the sense current to
(2/3) VDD Csc fREF and the discharge current to four times that, so with the ramp capacitance
Cramp the step is

LSB = (Cu / Ctot) (Cramp / (k Csc)) TREF, with k = 8/3.

Supply, temperature and drive drop out. Most of Cramp is a 95 fF MIM capacitor, so the remaining
spread comes from the 30% of the ramp capacitance that is gate and junction. The amplifier is a
pmos lvt pair with its two tails joined by 400 kOhm of res_high_po, which keeps its gain per
cycle near 0.3 at every corner while its 4 µA tails slew the gate quickly at start-up. The loop settles in about 400 ns from
power-up and in ten cycles after a supply step.

## Load bank

Four binary groups of nfet_01v8 gate capacitors (W 0.42 L 0.5, 1.8 fF a unit) hang on the ramp,
with source and drain tied to L0..L3. A low bit leaves its group in inversion over the whole ramp,
a high bit turns it off. The bank trims the ramp capacitance, and with it the step, by about 10%
either way, and its gate capacitance adds to the slope of the ramp capacitance against voltage. The design code is 8 (L3
high, 7 units on), the reset value of DTC_LOAD. It centres the step near 18 ps, and the INL at this
code stays below 1 LSB at every corner run. Because the cascode holds the discharge current flat
over the start-voltage range, little channel-length modulation is left to shape, and the INL was
not swept over the load codes with the final netlist.

| port | use |
|---|---|
| IN | REF, rising edge delayed |
| OUT | REFD to the phase detector, rises after IN by the code's delay |
| D6..D0 | code, latched at the fall of IN |
| L3..L0 | load bank, 1 turns a group off, design code 8 |
| IBDTC | gate line of the bias, one mirror nfet W 1.6 L 2 (4 µA) |

## Results

Testbench dtc (schematic): REF at 50 MHz, 50% duty, through a kit inverter pair, D and L through
1 kΩ, OUT loaded by a copy of the phase detector's REFD input stage, IBDTC from a W 4 L 2 diode at
10 µA. After 25 cycles at code 0 the code steps by one each cycle from 0 to 127, changed 15 ns
after a REF rise. At code 127 the supply then steps 10 mV up and 10 mV down, 15 cycles each. The
post script reads each delay from REF's 50% rise to OUT's 50% rise and pairs it with the code
latched at the fall before.

| figure | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 | ff, 1.89 V, −40 °C |
|---|---|---|---|---|
| range, code 127 less code 0 (ns) | 2.298 | 2.407 | 2.226 | 2.212 |
| step, least-squares slope (ps) | 18.09 | 18.95 | 17.48 | 17.40 |
| smallest step between neighbours (ps) | 15.0 | 14.2 | 11.0 | 13.1 |
| best-fit INL (LSB) | 0.28 | 0.21 | 0.85 | 0.40 |
| code-0 delay (ns) | 1.33 | 1.37 | 1.40 | 1.40 |
| code-127 edge after REF rises (ns) | 3.63 | 3.78 | 3.62 | 3.61 |
| supply sensitivity at code 127, settled (ps/mV) | +0.16 | −0.42 | +0.25 | +0.29 |
| power from VDD (µW) | 234 | 224 | 253 | 232 |

The last column is the DTC's fastest point, run as the ff_1v89_105 corner at −40 °C. Five mismatch
samples at tt_1v80_27 gave a range of 2.168 to 2.335 ns, a smallest step of 13.8 to 16.7 ps, an
INL of 0.26 to 0.28 LSB, a step of 17.1 to 18.4 ps and a code-127 edge at 3.46 to 3.69 ns.

The supply figure is read once the reference loop has followed the step. During the ten cycles
it takes, the code-127 delay moves by up to 37 ps for the 20 mV step from +10 to −10 mV, about
1.8 ps/mV, because the start voltage follows VDD at once and the current only through the loop.
At ss_1v71_n40 the settled figure misses the 0.3 ps/mV target: the gate delays between IN and the
ramp switch, and between the threshold inverter and OUT, shrink with VDD faster there than at the
other corners.

With REF at 40% and 60% duty (scratch tuning bench, codes 0 and 127 alternating) the range moved
by less than 0.3% from the 50% figure at tt_1v80_27 and ss_1v71_n40.

A bench run takes about 5.5 minutes on one thread (85 000 time points, see the time step note).

## Timing inside a cycle

| event | after the REF edge |
|---|---|
| join switch opens, ramp isolated | rise + 2 gates |
| ramp switch closes, discharge starts | rise + 2 gates |
| bottom plates forced high | rise + 7 gates |
| precharge gate opens onto vcap | rise + 10 gates |
| ramp cleared and switch parked | after OUT fires |
| precharge gate closes | fall + 2 gates |
| ramp joins vcap, unselected plates drop | fall + 6 and 7 gates |
| code latch closes | fall + 10 gates |
| sense capacitors swap | fall + 8 gates |
| departing capacitor sampled | fall + 9 gates to rise + 9 gates |

REF must stay high for at least the code-127 delay and low long enough for vcap and the bottom
plates to settle, about 2 ns at ss_1v71_n40. A duty cycle of 40 to 60% leaves several ns of margin
on both sides.
