# Digital-to-time converter

The DTC delays each rising edge of REF by a start voltage that rises with the code, followed by a
discharge at constant slope, after the charge-redistribution constant-slope DTC article (sections
II and III). A 7-bit DAC of cap_mim_m3_1 units (10 fF, 2^k separate unit instances for bit k, as
the layout will have them, see the note on the DAC units) shares its top plate, vcap, with a fixed 2.2 pF capacitor. While REF
is high, vcap is precharged to VDD through a transmission gate with every bottom plate held at VDD.
At the fall of REF the gate opens, the ramp node joins vcap through an lvt pmos, and the bottom
plates of the unselected groups drop to ground. The charge left on the selected groups and the fixed
capacitor then sets the start voltage, about 0.61 VDD at code 0 and 0.97 VDD at code 127. On the
next rise of REF the join switch opens and a switch connects the ramp to the discharge device, so
the ramp falls at a constant slope from its start voltage. The two switches move within a gate of
each other, and any overlap only removes a fixed charge, the same for every code. The threshold inverter fires as the
ramp crosses about 0.9 V, and four inverters give OUT a clean 1.8 V edge. Code 0 is the shortest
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

Its gate comes from a switched-capacitor reference clocked by REF. Two 138 fF capacitors take
turns on a sense node, each for one period. The one coming on has been recharged to VDD, and the
sense device, a single unit of the discharge device, drains it during the period. A toggle flop
swaps them after each fall of REF through break-before-make selects, and once the swap has
settled the departing capacitor is joined to the held node until the next rise of REF. An
error amplifier compares the held voltage with VDD/3 from a res_xhigh_po divider during that
window only, and sees VDD/3 on both inputs outside it, so it integrates the difference into a
1.5 pF gate capacitor once a cycle. The loop therefore sets the sense current to
(2/3) VDD Csc fREF and the discharge current to four times that, so with the ramp capacitance
Cramp the step is

LSB = (Cu / Ctot) (Cramp / (k Csc)) TREF, with k = 8/3.

Supply, temperature and drive drop out. Most of Cramp is a 95 fF MIM capacitor, so the remaining
spread comes from the 30% of the ramp capacitance that is gate and junction. The amplifier is a
pmos lvt pair with 8 µA tails joined by 120 kOhm of res_high_po, which sets one gain of about
0.35 a cycle on the extracted layout, from the start through tracking (see the note on the
windowed reference loop). An off nfet clamps each tail node to ground, which removes a false operating point (see
the operating point note).

While REF is parked and in the operating point the sense device is diode-connected and carries a
mirror of IBDTC, so the gate starts near its running value. The held node is tied to vref until
the first sample that follows a whole period at that gate, and the sample of the capacitor that
sat on the diode is blocked. From the operating point the code-127 delay stays within 1 ps from
cycle 16 to 19 over tt, ss and ff (see the note on the windowed reference loop).

The toggle is a dynamic master-slave flop, so it is held while REF is parked. Every rise of REF
tops up an alive node for six gate delays through a pmos pair, and a 0.26 µA mirror of IBDTC
drains it, so it sits near VDD while REF runs and falls below the inverter threshold about
0.1 µs after REF stops (an estimate from the node's 32 fF). The top-up lifts it past the
threshold within the first high phase of REF. Its complement, hold_rst, forces the toggle high,
which fixes both selects in the operating point and after any pause of REF, and holds the
reference loop's preset.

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

Testbenches dtc and dtc_hold (schematic): REF at 50 MHz, 50% duty, through a kit inverter pair, D
and L through 1 kΩ, OUT loaded by a copy of the phase detector's REFD input stage, IBDTC from a
W 4 L 2 diode at 10 µA. On dtc, code 127 is held from the operating point through a lead-in of 22
cycles, and the code then steps down by one each cycle from 127 to 0, changed 15 ns after a REF
rise. On dtc_hold, code 127 is held from the operating point for 43 cycles, and the supply then
steps 10 mV up and 10 mV down, 12 cycles each, 6 ns after a REF rise (see the note on the bench
split). It then returns to nominal, and code 0 with load code 0, the loop's codes, is held for the
last 14 cycles. The post script reads each delay from REF's 50%
rise to OUT's 50% rise and pairs it with the code latched at the fall before. It also prints the
integrator gate and both amplifier sources at the operating point, and fails the run when one of
them is more than 10 mV outside the rails.

| figure | unit |
|---|---|
| range_ns, code 127 less code 0 | ns |
| step_min_ps, smallest step between neighbours | ps |
| inl_lsb, best-fit INL | LSB |
| lsb_ps, least-squares slope | ps |
| edge127_ns, code-127 edge after REF rises (dtc_hold) | ns |
| oddeven_ps, odd-cycle less even-cycle mean delay over the last 20 cycles at code 127 (dtc_hold) | ps |
| oddeven_ps, oddeven_signed_ps, the same over the lead-in's last 8 cycles (dtc), in size and signed | ps |
| oddeven_code0_ps, the same over the last 8 cycles at code 0 and load code 0 (dtc_hold) | ps |
| gain_fast, gain_track, median of 1 − e[n+1]/e[n] over cycles 1 to 8 and after, where the code-127 error e is 1 ps or more (dtc_hold) | |
| out_rise_ps, out_fall_ps, OUT's 10–90% edges, mean of the last ten cycles | ps |
| settle_cycles, first cycle from the operating point within 1 ps at code 127 (dtc_hold) | |
| supply_ps_per_mv, code 127, last cycle at +10 mV against last at −10 mV (dtc_hold) | ps/mV |
| supply_now_ps_per_mv, code 127, first cycle after the step to −10 mV against the cycle before (dtc_hold) | ps/mV |
| op_gate_v, op_src_a_v, op_src_b_v, operating point | V |

| run (schematic) | range (ns) | least step (ps) | INL (LSB) | LSB (ps) | code-127 edge (ns) | odd/even (ps) | supply, settled (ps/mV) | supply, immediate (ps/mV) | gate, src_a, src_b at the operating point (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27, sample 1 | 2.289 | 16.8 | 0.33 | 18.00 | 3.64 | 0.06 | +0.08 | +1.73 | 1.49, 1.56, 1.55 |
| tt_1v80_27, sample 2 | 2.121 | 14.7 | 0.29 | 16.69 | 3.40 | 0.42 | +0.03 | +1.52 | 1.49, 1.54, 1.55 |
| ss_1v71_n40, sample 1 | 2.404 | 17.0 | 0.18 | 18.92 | 3.81 | 0.16 | −0.66 | +0.94 | 1.06, 1.47, 1.47 |
| ss_1v71_n40, sample 2 | 2.224 | 13.0 | 0.19 | 17.51 | 3.57 | 0.03 | −0.74 | +0.62 | 1.31, 1.47, 1.48 |
| ff_1v89_105, sample 1 | 2.209 | 12.4 | 0.77 | 17.39 | 3.62 | 0.42 | +0.22 | +1.85 | 1.82, 1.84, 1.83 |
| ff_1v89_105 at −40 °C, nominal | 2.206 | 14.8 | 0.33 | 17.37 | 3.60 | 0.05 | +0.14 | +1.73 | 1.04, 1.44, 1.43 |

The last row is the DTC's fastest point. The ss and ff rows come from the decks that signoff
generated for those runs, run by hand with ngspice, because on the loaded machine they ran past
signoff's 30-minute limit. Samples 3 to 5 at each corner and the nominal runs at
the three corners were not run with this netlist. Power from VDD is 234 to 268 µW over these
runs. At ss_1v71_n40 the settled supply
figure misses the 0.3 ps/mV target, because the gate delays between IN and the ramp switch, and
between the threshold inverter and OUT, shrink with VDD faster there than at the other corners.

The settled supply figure is read once the reference loop has followed the step, and the
immediate one from the first ramp after it, which starts from a start voltage set at the new
supply while the current is still that of the old one. A supply ripple faster than the loop's
ten-cycle settling moves REFD by the immediate figure.

With REF at 40% and 60% duty (scratch tuning bench, codes 0 and 127 alternating, earlier netlist
with the same ramp and output stage) the range moved by less than 0.3% from the 50% figure at
tt_1v80_27 and ss_1v71_n40. REFD keeps a 37 ps rise and a 26 ps fall (20 to 80%), and falls
0.70 ns after the fall of REF at every code (tt_1v80_27, sample 1).

The table above was made with the single bench before the split and before the preset. A sweep
run takes about 6 minutes of CPU on one thread and a dtc_hold run about 3 (see the bench split
note).

## Timing inside a cycle

| event | after the REF edge |
|---|---|
| join switch opens, ramp isolated | rise + 2 gates |
| ramp switch closes, discharge starts | rise + 2 gates |
| bottom plates forced high | rise + 7 gates |
| precharge gate opens onto vcap | rise + 10 gates |
| sample window shuts | rise + 11 gates |
| recharge of the departed capacitor | rise + 23 gates to fall + 1 gate |
| ramp cleared and switch parked | after OUT fires |
| precharge gate closes | fall + 2 gates |
| ramp joins vcap, unselected plates drop | fall + 6 and 7 gates |
| toggle moves | fall + 9 gates |
| code latch closes | fall + 10 gates |
| swap settled, departing gate off two gates before the arriving one | fall + 15 gates |
| sample window opens | fall + 25 gates |

REF must stay high for at least the code-127 delay and low long enough for vcap and the bottom
plates to settle, about 2 ns at ss_1v71_n40. A duty cycle of 40 to 60% leaves several ns of margin
on both sides.
