# Loop bench run time and the two-run form

Before the loop bench's length was chosen, 100 ns of the whole transistor deck (every block as
transistors except the DTC, which was not drawn yet and stood in behaviourally) was timed with one
ngspice thread, trapezoidal integration and a 25 ps step limit.

| corner | CPU for 100 ns | one-run form, about 2.7 µs |
|---|---|---|
| tt_1v80_27 | 211 s | 95 min |
| ss, 1.71 V, −40 °C, kit ss models | 154 s | 69 min |

Both are far over 30 minutes a corner. The matrix load (device evaluation) took 147 of the 211 s
at tt, so the cost follows the device count (about 550 MOSFETs), and the ring's edges hold the
step near 10 ps. The loop bench is therefore built in the two-run form of the specification.

After the shared calibration (the ring, pump and regulator runs that calibration and the
stand-ins need) the bench makes two pilot runs, one of each deck, and then four closed-loop runs,
each a single-thread ngspice process, all in parallel:

| run | blocks as transistors | length |
|---|---|---|
| settling, 1 ns step | bias, DTC, PFD, pump, filter, regulator | 5 cycles, then 2.5 µs after the step |
| settling, FB leading by 2 ns | the same | 1 cycle and 1.3 µs |
| transistor, REFD 80 ps ahead | all | start, ten reference cycles and the next FB edge |
| transistor, REFD 80 ps behind | all | the same |

The transistor runs integrate the pump's charge with `chgtol=1e-16` and `trtol=3`. The first
form used `trtol=1`, which made each transistor run about 41 minutes of CPU at tt_1v80_27 and put
the bench past the CI budget. A 30 ns cut of the transistor pilot at tt_1v80_27 (schematic,
ngspice alone, one thread) gave:

| options | CPU (s) | charge, 5 to 15 ns (fC) | charge, 15 to 25 ns (fC) |
|---|---|---|---|
| chgtol=1e-16 trtol=1 | 180 | 56.932 | 79.452 |
| chgtol=1e-16 trtol=3 | 114 | 56.930 | 79.473 |
| chgtol=1e-16 | 81 | 56.908 | 79.536 |
| defaults | 50 | 56.853 | 79.927 |

At `trtol=3` the charge moves by 0.02 fC at most, against the 0.18 fC that the smallest judged
phase difference (10 ps at 18 µA) gives, so the sign is read with margin at 0.63 of the CPU.
Every run is bounded by its length and step, and saves only the vectors it reads.

Times measured with the other members' runs sharing the machine, so wall times run longer than CPU
times (loop bench, schematic). At that time the transistor pilot was 60 ns and the transistor runs
251 ns, and the settling runs 2.7 µs.

| step | tt_1v80_27 CPU (min) | tt_1v80_27 wall (min) | ss_1v71_n40 CPU (min) | ss_1v71_n40 wall (min) |
|---|---|---|---|---|
| shared calibration | 12.4 | 10.4 | 10.8 | 12.6 |
| settling pilot | about 1 | about 1 | about 1 | about 1 |
| transistor pilot | about 8.5 | about 10 | about 9.5 | about 11 |
| settling run, 1 ns step | 13.6 | 14.5 | not run | |
| settling run, FB leading | 16.2 | 17.3 | not run | |
| transistor runs, each | about 41 | about 56 | not run | |

## Run lengths

Each run is now as long as the figure it gives needs, with the time steps and tolerances kept.

| run | before | now | reason |
|---|---|---|---|
| settling pilot | 4.5 cycles | 2.5 cycles | placement on cycle 1, and two FB edges after the first REF edge for the frequency |
| settling, 1 ns step | 9 cycles and 2.5 µs | 5 cycles and 2.5 µs | the DTC starts settled, so cycles 1 to 4 give the phase before the step |
| settling, FB leading | 3 cycles and 1.6 µs | 1 cycle and 1.3 µs | lock within 100 ps over the last ten cycles and the settling time |
| transistor pilot | 60 ns | about 42 ns | starts on the divider's first FB edge and ends 2 ns after the next |
| transistor runs | 11.6 cycles from the start | 10 cycles from cycle 0 and 2 ns | judged from cycle 0, the next FB edge closes cycle 9 |
| DTC reference path (model part) | 34 cycles | the step cycle and 25 | the DTC's reference loop settles again within 25 cycles of the step |

The step run's static phase error is read over its last ten cycles and is not settled at a shorter
length. The mean over ten cycles ending 20, 10 and 0 cycles before the end was −1.94, 0.02 and
2.71 ps at ss_1v71_n40 and −0.43, 0.69 and 2.02 ps at tt_1v80_27, still rising by 0.1 to 0.2 ps a
cycle, and the model's step has about 1.6 ps of the filter zero's tail left at 2.5 µs. So the
figure reads about 1.5 ps below the settled value, and the 2.5 µs is not cut. The lead run settled
to 100 ps in 0.72 µs at ss_1v71_n40 and 0.74 µs at tt_1v80_27, and its last ten cycles peak at 52.0
and 45.0 ps at 1.3 µs, against about 30 ps at 1.6 µs.

The shorter lead-in moved the model's error at tt_1v80_27 from 5.0 to 10.0% (model 0.44 µs against
0.40 µs on transistors), and at ff_1v89_105 from 4.0 to 8.0% (0.54 against 0.50 µs). The model's undershoot there lies on the 100 ps band for several cycles
and leaves it 0.1 ps late (−100.1 ps 0.42 µs after the step), so one cycle of its settling time
turns on a fraction of a picosecond. The same model (that run's record) with the step two or four
cycles later settles in 0.42 µs.

Loop bench, `--samples 0`, schematic, one corner at a time, with other runs loading the machine to
8 to 11 runnable processes on 8 cores, so CPU times read long. The earlier times are from the
clean-clone run on the linear pump at 50 ps either side.

| run | earlier CPU (s) | tt_1v80_27 CPU, wall (s) | ss_1v71_n40 CPU, wall (s) | ff_1v89_105 CPU, wall (s) |
|---|---|---|---|---|
| shared calibration | 8 to 12 min of wall | 460, 324 | 620, 462 | 423, 302 |
| settling pilot | | 42, 42 | 51, 51 | 34, 34 |
| transistor pilot | about 10 min of wall | 202, 202 | 252, 254 | 188, 188 |
| settling, 1 ns step | | 972, 980 | 1212, 1225 | 873, 873 |
| settling, FB leading | | 515, 520 | 674, 686 | 469, 469 |
| transistor, ahead | 1550 to 1600 | 1049, 1056 | 1222, 1235 | 1018, 1018 |
| transistor, behind | 1550 to 1600 | 1103, 1111 | 1173, 1188 | 1039, 1039 |
| whole bench | 57 to 59 min of wall | 1637 of wall | 1951 of wall | 1531 of wall |
