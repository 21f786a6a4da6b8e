# DTC reference loop: capacitor swap and sampling

## Seen
In one mismatch sample at ss_1v71_n40 (dtc bench, schematic) a code stepped back by 14.9 ps and
the best-fit INL reached 2.03 LSB. On the scratch bench the two sense capacitors' transmission
gates conducted together for about 57 ps at each swap, the pmos pair at one swap and the nmos
pair at the next, and the hold switch was still closed during the swap.

## Cause
Both selectors were driven straight from toggle and toggle_b, one inverter apart, so the
arriving capacitor at VDD and the departing one near 0.6 V shared charge through the sense node
at every swap. The pmos and nmos halves pass that level differently, so the departing
capacitor's end voltage, and the value held for the amplifier, differed between odd and even
cycles. The integrator turns that into a discharge current that alternates from cycle to cycle.
A 1% alternation moves the top codes by about 33 ps, so the sweep, one code per cycle, sees a
sawtooth on its steps. The sample switches were gated by late_b, which rose in the same gate
delay as the swap, and the toggle flop had no reset, so its state after power-up or a parked
reference was left to leakage.

## Fix
The selects come from a cross-coupled pair of NOR gates, each followed by two inverters that
drive the pmos and then the nmos of its transmission gate. Each NOR waits for the other side's
nmos gate to fall, so the departing gate is fully off about two gate delays before the arriving
pmos starts to conduct. The sample switches now close on a window that opens 14 inverters after
late, about six gate delays after the swap has settled at every corner. It shuts as late rises
after the next rise of REF, 13 inverters before the recharge of the departed capacitor starts. The toggle output is a NOR with
hold_rst, which asserts while the reference is parked (see the design note), so the toggle and
both selects have one state in the operating point and after any pause of REF.

| event, at ss_1v71_n40 (scratch bench, schematic) | after the fall of REF |
|---|---|
| toggle moves | 0.76 ns |
| departing nmos gate off | 0.90 to 0.94 ns |
| arriving pmos gate on | 1.01 to 1.05 ns |
| arriving nmos gate on | 1.09 to 1.12 ns |
| sample window opens | 1.39 ns |

The testbench holds code 127 for 20 reference cycles and prints the difference between the mean
delay of odd and even cycles (oddeven_ps).
