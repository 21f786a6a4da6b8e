# DTC reference loop: start from the operating point

## Seen
From its operating point the DTC's reference loop needed 26 reference cycles before the code-0
delay stayed within 1 ps of its settled value (tt_1v80_27, scratch start-up deck with the bench's
sources and load, code 0 held, schematic). Every DTC run paid for it: 25 cycles of lead-in on
each DTC bench run, 24 cycles of state run in the loop bench, and the same again after each
loss of reference.

## Cause
Three things added up, all visible in that run.

- In the operating point nothing switches, the sense capacitor on the sense node is drained to
  ground and the integrator gate sits wherever the DC solution leaves it, 1.454 V against the
  0.965 V it holds while REF runs. The 4 µA tails slew the 1 pF gate by about 45 mV a cycle, so
  the gate took cycles 5 to 17 to come down.
- The alive node rose by about 0.2 V for each top-up window, so hold_rst kept the toggle forced
  for the first four cycles and the loop saw no valid sample before cycle 5.
- The loop then rang for about six more cycles on its way in.

## Fix
While hold_rst is asserted (in the operating point and about 0.1 µs after REF stops) the sense
device is diode-connected through a transmission gate and carries 9.8 µA from a mirror of IBDTC,
so the gate starts near its running value. The held node is tied to vref at the same time, which
balances the amplifier and keeps it from pulling the gate. The alive node now clears its
threshold within the first top-up window (pmos pair W 4, hold capacitor W 2 L 2, 32 fF), so
hold_rst releases at the first rise of REF.

The capacitor that sat on the diode is the first to be sampled after the release, and its
voltage means nothing. Two set-clear stages block that sample: armed is set by hold_rst and
clears in the first low phase of REF after the release, and first is set by armed and clears
at the next rise once late is high, when the sample window is already shut. While first is
high the sample window stays shut and held stays at vref. The first sample that reaches the
amplifier is therefore of a capacitor discharged for one whole period at the preset gate, taken
after the second fall of REF. The degeneration stays at 400 kΩ.

The preset current is fixed by IBDTC while the running sense current follows VDD, the MIM
capacitance and fREF, so the preset leaves the gate off by 4 mV at tt_1v80_27, 22 mV low at
ss_1v71_n40 and 19 mV high at ff_1v89_105 (scratch start-up deck). One picosecond of code-0
delay is about 0.25 mV of gate, so the loop itself still has to remove most of the error. With
IBDTC from the bias block rather than the bench's ideal 10 µA, the preset error also carries the
bias current's spread over corners, which has not been measured with this netlist.

## Figures
Cycles are counted from the first rise of REF; a cycle counts as settled when it and every later
one stay within 1 ps of the settled delay. All from the schematic, nominal.

| run | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|
| code 0, scratch start-up deck, before | 26 | | |
| code 0, scratch start-up deck, preset | 9 | 15 | 10 |
| code 127, `dtc_hold` bench, preset | 12 | 20 | 19 |

Code 127 takes longer because its ramp is three times as long, so the same current error moves
it three times as far. At ff_1v89_105 the last picosecond comes in slowly: the code-127 delay is
1.15 ps short at cycle 17 and creeps on to 0.45 ps long at cycle 42 (`dtc_hold`, nominal), which
is about 0.5 ps at code 0 over the whole sweep. The three-cycle target was not reached: the preset would have to put the
gate within about 1 mV at every corner, and the loop as built cannot remove a 20 mV error in two
cycles (at ss_1v71_n40 it rings with a period of about six cycles).

The lead-ins are cut to what this needs: 16 cycles at code 0 on the `dtc` bench (its first
sweep cycle is cycle 17, when the worst corner's code-0 residual is about 0.4 ps), and 22 at
code 127 on `dtc_hold`, whose odd and even figure reads the last 20 of its 43 held cycles. A
DTC state run from the operating point at code 0 needs 16 cycles on the same grounds.

The preset does not move the settled figures beyond the extra load on the input: with the alive
pair at W 4 the code-0 delay is 5 ps longer at tt_1v80_27 (1358.75 against 1353.60 ps), the same
for every code. The restart after a loss of reference now starts from the same preset, since
hold_rst asserts about 0.1 µs after REF stops. With REF stopped for 0.6 µs after 20 cycles at
code 0 (tt_1v80_27, scratch start-up deck), the first edge after the pause came 19.4 ps late and
the delay stayed within 1 ps from the ninth cycle after the restart, as from the operating point.

## Attempts
All on the scratch start-up deck at code 0, nominal, schematic, unless stated.

1. Preset with the alive node unchanged and first held by a weak keeper (9.8 µA preset not yet
   centred, 8 µA). The three-high clear stack could not overcome the keeper, so first never
   cleared, held stayed at vref and the gate drifted 0.6 mV a cycle (tt_1v80_27, 12 cycles).
   The keeper was removed; both stages are refreshed every cycle while REF runs.
2. Alive pair W 6 with a W 3 L 3 hold capacitor, preset 10.2 µA: settled within 1 ps from
   cycle 8 at tt_1v80_27, but the load on in_b made the code-0 delay 11 ps longer.
3. Alive pair W 3 with a W 2.5 L 2.5 capacitor: alive reached only 0.91 V in the first window,
   at the inverter's threshold, so hold_rst hung between the rails for a cycle, the toggle was
   half forced and the gate was kicked up by 67 mV (tt_1v80_27, cycle-2 delay 1137 ps against
   1355 ps settled).
4. armed cleared while late was low, which includes the first gates after the rise, so at
   ss_1v71_n40 it cleared in the same window in which hold_rst released and the sample of the
   diode's capacitor reached held (0.41 V against 0.57 V). The clear stack now also needs IN low
   (early).
5. Degeneration 800 kΩ: 7 cycles at tt_1v80_27 and 12 at ss_1v71_n40, but ff_1v89_105 crept in
   at 0.6 ps a cycle and was still moving at cycle 14. At ss_1v71_n40 the response barely
   changed with the resistor, so something other than the resistor sets the amplifier's gain
   there; the cause was not looked into.
6. Degeneration 600 kΩ: 14 cycles at ss_1v71_n40 and 9 at ff_1v89_105, one cycle better than
   400 kΩ at the worst corner. It was not kept, because it changes the loop's supply-step and
   odd and even behaviour, which were not rerun with it.
