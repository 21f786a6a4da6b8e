# DTC bench: run time

## Seen
A run of the DTC bench takes about 10 minutes of CPU on a machine with six of its eight cores
busy (tt_1v80_27 and ss_1v71_n40, nominal and sample 1, schematic, 596 to 656 s), and 753 to
782 s with the machine's load above seven, against the 3 minutes planned. Fifteen such runs hold
up the loop bench in the sign-off run.

## Cause
The run is 196 reference cycles of 20 ns at about 530 time points a cycle (tt_1v80_27, nominal):

| part of the cycle | time points |
|---|---|
| first ns after the rise of REF | 160 |
| ramp, 1 to 4 ns | 77 |
| first 1.5 ns after the fall of REF | 190 |
| code change, 15 ns | 15 |
| rest, set by the 200 ps step limit | 76 |

The bursts after each edge of REF are the DTC's own logic (delay chains, latches, toggle, sample
window), which trap at trtol=0.1 follows in steps of a few ps. None of the cycles can go. The
reference loop needs the 25 lead-in cycles: the code-0 delay is still moving by 1 to 2 ps a cycle
at cycles 22 to 24 at tt_1v80_27 and settles by cycle 20 at ss_1v71_n40. The sweep needs its 128
cycles, the odd and even figure its 20 held cycles, and the delay after the 10 mV down step is
still moving by 0.5 ps a cycle at the last of its 12 cycles.

## What was tried
All on the bench at tt_1v80_27, nominal, with the earlier phase detector load, against the
committed settings (trtol=0.1, 200 ps step limit). CPU times are on the loaded machine.

| change | CPU | result |
|---|---|---|
| none | 607 s | range 2.293 ns, least step 14.8 ps, INL 0.26 LSB, odd and even 0.12 ps |
| trtol=1 | 344 s | range 2.268 ns, least step −10.4 ps, INL 1.42 LSB, odd and even 4.6 ps |
| trtol=7, first 1 µs | 0.3 of the time a cycle | delays up to 40 ps off |
| breakpoints at each REF rise and each output edge, trtol=2, 30 cycles | 0.71 of the time a cycle | delays within 0.6 ps |
| the same at trtol=7, 30 cycles | 0.44 of the time a cycle | delays 2 to 4 ps off |
| breakpoints moved to each expected output edge during the run, trtol=2 | 379 s | delays tens to hundreds of ps off from mid-sweep |
| the same at trtol=7 | 300 s | delays up to 700 ps off |
| trtol=0.1 or 0.2 with a 1 ns step limit | over 500 s | stopped unfinished, no faster |
| KLU in place of the default sparse solver, 30 cycles, committed load | 0.80 of the time a cycle | delays within 0.2 ps |

At trtol=1 the integrator gate stays within 0.04 mV of the committed run, so the reference loop
is not what moves. A 30-cycle diagnostic run shows where the error is made: the ramp switch
closes 1 ps late after the rise of REF, the ramp is 0.5 mV lower 0.5 ns into its fall, and the
threshold inverter and output buffer are 1.5 ps fast, with single cycles up to 6 ps off. All of
it is in the delay path, at the edges.

Breakpoints placed from the committed run's own edge times (pulse sources on a dummy node with
corners every 12 ps from each rise of REF to 288 ps after it and from 200 ps before to 40 ps after
each output edge) bring the delays back within 0.6 ps at trtol=2, but the pulse corners cost
about four time points each, so the run is still 0.71 of the committed one. At trtol=7 the
integrator gate is 0.2 to 0.5 mV off, and breakpoints over the first 0.8 ns after the fall of REF
did not mend it. The breakpoints of a real run cannot come from a reference run, and moving them
during the run (a stop 300 ps after every rise of REF, the pulse sources moved to the edge the
last two cycles predict, then resume) gave errors of tens to hundreds of ps from the middle of
the sweep on, whose cause was not found.

## Status
The bench keeps trtol=0.1 and the 200 ps step limit. No setting tried brings a run to 3 minutes
of CPU with its figures within a tenth of an LSB. KLU (`.options klu`) gives the same time points
and iterations as the sparse solver and about a fifth less CPU on 30 cycles, run one after the
other on the loaded machine, but it has not been run over the whole bench or at another corner.
