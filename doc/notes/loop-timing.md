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
| settling, 1 ns step | bias, DTC, PFD, pump, filter, regulator | 9 cycles, then 2.5 µs after the step |
| settling, FB leading by 2 ns | the same | 3 cycles and 2.5 µs |
| transistor, REFD 50 ps ahead | all | 11.6 reference cycles |
| transistor, REFD 50 ps behind | all | 11.6 reference cycles |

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
times (loop bench, schematic). The transistor pilot is 60 ns and the transistor runs 251 ns; the
settling runs are 2.7 µs.

| step | tt_1v80_27 CPU (min) | tt_1v80_27 wall (min) | ss_1v71_n40 CPU (min) | ss_1v71_n40 wall (min) |
|---|---|---|---|---|
| shared calibration | 12.4 | 10.4 | 10.8 | 12.6 |
| settling pilot | about 1 | about 1 | about 1 | about 1 |
| transistor pilot | about 8.5 | about 10 | about 9.5 | about 11 |
| settling run, 1 ns step | 13.6 | 14.5 | not run | |
| settling run, FB leading | 16.2 | 17.3 | not run | |
| transistor runs, each | about 41 | about 56 | not run | |

The transistor runs set the bench's length: at tt_1v80_27 the whole bench takes about 80 minutes
of wall time on a shared machine, and about 62 minutes (calibration, transistor pilot, transistor
runs) on free cores. At ss_1v71_n40 the bench stopped after its pilots (see the note on the DTC
start), so its run times are those of the calibration and pilots only.
