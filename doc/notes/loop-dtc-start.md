# DTC start in the closed-loop runs at ss_1v71_n40

Seen: in the loop bench at ss_1v71_n40 (schematic, DTC at code 0), both pilot runs gave no REFD
edge for the first REF edge after the operating point, and the REF-to-REFD delay of the following
cycles fell by about 0.5 ns a cycle: 3.32, 2.76, 2.27 and 1.93 ns in the settling pilot (REF edges
at 30, 50, 70 and 90 ns), and 3.38 and 2.77 ns in the transistor pilot. At tt_1v80_27 only the
first delay differs from the rest (1.34 against 0.72 ns), and the second cycle is settled. That
first cycle alone gives both transistor runs at tt_1v80_27 a DN pulse of 0.57 ns (10 fC) before
their first judged cycle, which moves their phase errors by about 90 ps before it.

Cause: the DTC's reference loop starts from its operating point far from the state that it holds
while REF runs, and at ss it needs several reference cycles to follow. The bench places the
reference on FB from the pilot's first cycles, and the loop cannot start in lock while REFD still
moves by half a nanosecond a cycle.

Result: the loop bench stops at ss_1v71_n40 with "the pilot run misses a REFD edge in its first 4
cycles", so neither the settling nor the transistor runs are made there. The bench refuses the
missing edge rather than skipping it, as it does in the transistor runs' count.

Fix: in the DTC, which must give a REFD edge for every REF edge from the first, with its delay
settled within a cycle or two of the operating point. A bench that started REF some cycles early
would hide the same start-up from the loop after a lock loss.
