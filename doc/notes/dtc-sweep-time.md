# DTC sweep: time a point on the extracted layout

## Seen
The held-code bench (`dtc_hold`, 66 cycles) at tt_1v80_27 on the extracted layout of 852a2e3
takes 174.3 s of CPU (`signoff sim`, nominal). A 15-cycle cut of the same deck, run by hand,
takes 34.2 s for 10,380 accepted and 3,915 rejected time points (692 a cycle, steady from the
third cycle), 3.1 Newton iterations a point tried and 2.4 ms a point tried. Device evaluation is
68% of the time and the factorisation 16%.

## Cause
The step is set by the switching edges, which trap at trtol=0.1 follows for 10 to 20 points each.
The capacitors cost little: with the 53 dummy MIM capacitors removed the run has the same points
and iterations, and abstol=1e-10 with vntol=1e-5 saves nothing. The largest block is the sample
window chain, whose thirteen stages ripple after every edge of late (1.8 to 2.3 ns after each
edge of REF). Taking late1 to late12 out (a probe, with late13 driven from late) leaves 546
points a cycle, so the chain costs 146 points a cycle, 21% of the run.

| part of the cycle, from the rise of REF | points |
|---|---|
| 0 to 1 ns | 110 |
| 1 to 4 ns | 165 |
| 4 to 6.5 ns (output edge) | 84 |
| 6.5 ns to the fall of REF | 125 |
| 0 to 1.5 ns after the fall | 138 |
| rest | 71 |

## Fix
One long inverter (nmos W 0.42 L 0.5, pmos W 1.5 L 0.5) on a 32 fF MOS capacitor and a squaring
inverter stand in for late1 to late12 and keep about 1 ns from late to late13. On the extracted
netlist of 852a2e3 with these devices added by hand, the held-code bench at tt_1v80_27 took
138.7 s against 174.3 s, with the code-127 edge at 4.9174 against 4.9188 ns. The stage is now
drawn (a91d2a9). With the windowed reference loop the held-code bench takes 207, 178 and 158 s
at tt_1v80_27, ss_1v71_n40 and ff_1v89_105 against 220, 229 and 195 s with the chain (dcc4d5d),
extracted, nominal. The window then opens later at ss_1v71_n40 and the fast start there is
slower (see the note on the windowed reference loop).

reltol=2e-3 saves a further fifth of the points but moves the code-127 edge by 2.6 ps and odd and
even to 6.23 ps, more than a tenth of an LSB, so the bench keeps the default.
