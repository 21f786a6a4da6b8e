# Results history

The regstrobe manual gives the figures of the latest clean-clone runs, and this note keeps how they
got there.
Two runs are named throughout. The run of 3ada5eb is `.ci/run` on a clean clone with an empty HOME
of commit 3ada5eb, started at 01:09 on 22 December, the first with the extracted DTC. The
clean-clone run is the same of commit 2cf63ef, started at 18:21 on 21 December, with every block
as a schematic. Older runs are named by their commit.

## Closed loop with the extracted DTC

With the extracted DTC the transistor loop's step response undershoots to −98.5 ps at tt_1v80_27,
just inside the 100 ps band that defines settling, so it counts as settled after 0.14 µs, while
the model undershoots to −114.5 ps and settles at 0.42 µs. At ss_1v71_n40 the same happens against
0.32 µs (loop bench, run of 3ada5eb). With the schematic DTC both had undershot past the band and
agreed within 5 to 8% (loop bench, clean-clone run). The model agreement row has been open since.

The static phase error at the end of the step run rose from 0.8 to 6.0 ps with the schematic DTC
(loop bench, clean-clone run) to 9.4 to 28.6 ps with the extracted one (loop bench, run of
3ada5eb). Its cause is not yet found. The extracted DTC's reference loop, slower at tt_1v80_27 and
ringing at ss_1v71_n40, was suspected first. REFD's slow edge on the drawn DTC (10 to 90% rise of
246 to 326 ps against FB's 53 to 76 ps, the step runs' last ten cycles, clean-clone run of
7e3301a) is now the first suspect.

In the same run four of the five DTC samples at ss_1v71_n40 have a step just below zero (down to
−2.24 ps), so the DTC's monotonic and INL rows there are open. The held-code bench gave no figure
at ss_1v71_n40, because its reference loop had not settled. The attempts on the extracted layout
are in the note on the DTC from schematic to extracted layout.

The first drawing ran the DTC's internal sequence about five times slower than the schematic and
left the shut code latches floating beside the bottom-plate and clock lines. The delay chains and
the drivers of the long nets were then sized for their wiring, each code latch got a clocked
keeper, the sense capacitors went to 7.1 µm for the 65 fF of wiring that the layout adds to each,
and the code lines and the toggle lines were kept off the reference loop's nets.

## Transistor pair

The pair now starts about 80 ps either side of the phase it really starts from, and judges seven
or eight cycles at every corner with no wrong sign and no miscounted cycle (loop bench, run of
3ada5eb). Its midpoint had sat 18 to 36 ps low, because the pilot started its reference low while
the pair's ran, so the DTC saw another first period, and because the placement was folded onto the
pilot's second FB edge, which carried the pilot's frequency error (see the note on the pair's
centring).

Read cycle by cycle, the runs of 815311a showed two things that no row judges. The two transistor
runs drift together by about 20 to 30 ps over their ten cycles at tt_1v80_27 and ff_1v89_105, so
they start near but not exactly at the settled state. In the settling runs at ff_1v89_105 REFD's
period alternates by about 16 ps between odd and even cycles, which the DTC's own bench at code 127
does not show (0.10 ps). Both are open items.

## Pump steering switches

The pump's steering pairs are at about twice their first gate area, with equal areas on the UP
and DN sides and the drive stages twice as wide. Four times the area broke the linearity row or
the lock share at some corner in every sizing tried (see the note on the steering switch area).
The sigma at tt_1v80_27 fell from 9.23 to 7.37 ps over 30 samples (pump bench, clean-clone run).
With the schematic DTC's worst closed-loop figure of 6.0 ps the goal was then 28.1 ps. The step
run's static phase error still moves by 0.1 to 0.2 ps a cycle at its end, so it reads about 1.5 ps
short of its settled value (see the note on the loop's timing), and the goal with that added is
about 29.6 ps. With the extracted DTC the goal is missed (50.7 ps, run of 3ada5eb), and the locked
limits now judge a loop row, a pump row and a goal at each corner.

## Ring bands and supply TIE

The ring's band units went from 57 to 71 fF, so the slowest band reaches 506.8 MHz at ff 1.89 V
−40 °C, where it had stopped at 570 MHz (ring bench, crossings run, schematic). The ring's start
left up to 8.6 ps pp of slow wander in the ripple window that the ripple did not cause (see the
note on the ripple run's start), so the supply TIE became the ripple run less the same run without
ripple, edge by edge, with the second run's own TIE printed beside it. At ss 1.71 V 105 °C it reads
21.2 ps (ring bench, crossings run, schematic), where it had read 30.94 ps.

## Planted faults

The band-bank fault was caught in the clean-clone run: the largest band bank drawn at the next
one's size gives an overlap of −76 to −60% (`band_overlap`). The pump trim-mirror fault had no
clean figure to be judged against in that run, because the model bench stopped without it too.
With the mended model bench, a model run at tt_1v80_27 on a copy with the patch applied gives a
least bandwidth of 0.99 MHz, so `bandwidth_low` fails there (run by hand outside CI).

## CI time

| run | whole `.ci/run` on 8 cores (min) | spec check (min) | planted faults (min) |
|---|---|---|---|
| 815311a | 82 | 67 | 14 |
| 2cf63ef (clean-clone run) | 76 | 53.5 | 18.3 |
| 3ada5eb, first with the extracted DTC | 103.6 | 86 | 16.5 |
| 7e3301a, the same circuits and layout | 93 | 77 | 15 |
| 7b37827, windowed DTC reference loop | 37.2 | 34.0 | 3.9 |
| 6c60c10, the cold start in one deck | 50.2 | 46.7 | 4.8 |
| abd6e1f, the cold start in two decks | 44.4 | 41.3 | 4.0 |

Two clean-clone runs before that of 815311a took 96 and 86 minutes (Design review, Review of the
repairs, R16), and the figures of 7e3301a are those of the Review of the drawn DTC (R23). The 60 minutes aimed at were not reached in the first four. In the run of 6c60c10 the cold start's one deck (761 to 1005 s a corner) started some 21 minutes in and set the spec check's end with cores idle, so it became two decks, which the run of abd6e1f finished with 7.3 cores busy. The clean-clone run of
2cf63ef then stopped on the ledger, which read the reset test's own Icarus log inside the logic
bench's run folder as a run and found no processor time in it. The ledger now reads only the logs of
the run folders that `signoff run` makes. Its table of that run:

| part | bench | runs | time of one run (s) | total (min) | share (%) |
|---|---|---|---|---|---|
| spec | loop | 3 | 3707 to 3995 | 190.5 | 41.3 |
| spec | dtc | 15 | 386 to 596 | 128.9 | 28.0 |
| spec | ring | 3 | 643 to 677 | 33.0 | 7.2 |
| faults band_bank run | ring | 3 | 526 to 560 | 27.3 | 5.9 |
| spec | pump | 33 | 28 to 179 | 26.9 | 5.8 |
| spec | model | 3 | 307 to 362 | 16.8 | 3.7 |
| faults pump_trim_mirror run | model | 3 | 282 to 360 | 15.5 | 3.4 |
| spec | dtc_hold | 3 | 194 to 247 | 11.1 | 2.4 |
| spec | pfd | 3 | 132 to 152 | 7.2 | 1.6 |
| faults band_search run | logic | 1 | 128 | 2.1 | 0.5 |
| spec | logic | 1 | 93 | 1.5 | 0.3 |
| all | | 71 | | 461.0 | 100 |

Every figure there is processor time. The spec check held 416 processor minutes, 52 minutes on
eight cores at best, and took 53.5. The faults run one after another, each at its three corners
side by side, so the fault stage is the sum of its longest runs (the band-bank fault's ring bench,
the trim-mirror fault's model bench and the band-search fault's logic bench) and leaves most cores
idle. The loop benches start first, hold four ngspice processes each, and took 28 to 38 minutes of
wall time. The ring bench's two lock-point runs could run beside its sweeps as separate processes,
which would bring its wall time to about 270 s at tt_1v80_27 (estimated from its processor time
by run) and shorten the fault stage by about four minutes. The bench is a deck and was not split.

With the extracted DTC the sweep costs about twice the schematic's processor time with only about
14% more time points. A run with every coupling capacitor moved to ground cost the same, so the
wiring capacitors are not the cause (see the note on where the extracted sweep spends its time
points).

### Cuts between the runs of 815311a and 2cf63ef

The benches below were run one at a time with `signoff sim ... --corner X` (schematic, the machine
about half loaded), before and after each change, and every figure they print was compared.

| bench, corner | CPU before (s) | CPU after (s) | figures |
|---|---|---|---|
| model, tt_1v80_27 | 403.0 | 273.3 | all 127 printed values the same |
| model, ss_1v71_n40 | 341.6 | 231.0 | all 127 printed values the same |
| pump sample 1, tt_1v80_27, two runs side by side, twice | 46.4, 44.4 | 39.3, 40.5 | the same to the last digit |
| pump, tt_1v80_27, 30 samples and nominal | | | every printed value as in the run of 815311a |
| pump nominal, ss_1v71_n40, two runs side by side | 135.8 | 128.4 | all 18 printed values the same |
| ring, tt_1v80_27 | 570.5 | not changed | every printed value as in the run of 815311a |

The model bench runs each band's ring points in one deck and gives the DTC's threshold and gate
sweeps a deck each with their own instance (see the note on the model bench's time). The pump's
charge runs stop at FB's rise at 40 ns (see the note on the pump bench's time). The loop bench's
closed-loop runs and pilots use KLU, which takes 0.74 to 0.76 of the default solver's CPU on the
same decks side by side and moves the loop's rows by up to 0.11 ps at tt_1v80_27 and 0.42 ps at
ss_1v71_n40, with no judged cycle, count or sign changed (see the note on the loop bench's solver).
In the clean-clone run the loop benches took 3707 to 3995 s of processor time, against 5596 to
6009 s in the run of 815311a.

Two parts were measured and not cut:

| runs | CPU at tt_1v80_27 | why not cut |
|---|---|---|
| ring bench | 147 s in the three band sweeps, 369 s in the two lock-point runs | two ripple periods in place of four read the supply TIE 0.08 ps low (see the note on the ring bench's time) |
| loop's shared calibration | 423 s, 12 ring runs of 20 to 36 s and a lock run of 84 s | each run is needed by the next, and loading a deck is a small part of a run |

The step run of the loop bench is not shortened, because its static phase error is still moving at
its end (see the note on the loop's timing).
