# Loop bench: calibration time and the KLU solver

## Calibration

The shared calibration took 423 s of CPU at tt_1v80_27 (its runs called alone through
`loopbench.shared_calibration`, schematic, the machine about half loaded), against 518 s in the
clean-clone run:

| runs | count | CPU (s) |
|---|---|---|
| band search at VCAL mid | 4 | 91.5 |
| chosen band at VCAL low and high | 2 | 52.9 |
| secant steps to the lock voltage | 3 | 78.8 |
| gain runs 10 mV either side | 2 | 65.8 |
| lock run, 55 ns at 10 ps | 1 | 84.4 |
| DTC state, beside the ring runs | 1 | 35.6 |
| operating points, pump, calibration voltages, stand-in check | 6 | 14.4 |

Each ring run holds the divider and the PFD's load and takes 20 to 36 s, so loading a deck is a
small part of it, and each of them is needed by the step after it. Nothing was cut. KLU in a ring
run of the band search (band 8 at VCAL mid) gave the same current to seven digits at the same CPU
(26.6 against 26.2 s).

## KLU in the closed-loop runs

Each pilot deck of the clean-clone run at tt_1v80_27 was run twice side by side, once as it stands
and once with `.options klu`:

| deck | CPU, default solver (s) | CPU, KLU (s) | difference |
|---|---|---|---|
| settling pilot, 57 ns | 52.2 | 28.1 | REFD and FB edges within 0.00001 ps, VCTRL the same at the end |
| transistor pilot, 41 ns | 232.6 | 170.7 | CLK_OUT edges up to 0.34 ps apart, pump charge 0.465 against 0.459 fC |

The loop bench with KLU in both pilots and the four closed-loop runs (`signoff sim
signoff/regstrobe.toml loop --corner tt_1v80_27`, schematic) moved these figures from the clean-
clone run's, whose bench and netlist it shares:

| figure | clean-clone run | KLU |
|---|---|---|
| lock error (ps) | 45.1706 | 45.2775 |
| static phase error (ps) | 2.38573 | 2.37643 |
| first cycle ahead and behind (ps) | 77.802, −82.3549 | 77.7906, −82.2442 |
| last difference of the pair (ps) | −8.95772 | −8.49837 |
| power (mW) | 8.19159 | 8.1916 |
| reference spur (dBc) | −51.5548 | −51.5554 |
| model error (%), judged cycles, count and sign errors | 5.00004, 7, 0, 0 | 5.00004, 7, 0, 0 |

The same run at ss_1v71_n40 moved the static phase error from 1.23359 to 0.812767 ps, the lock error
from 51.7253 to 51.6994 ps, the step run's lock error from 1.79224 to 1.42787 ps, the first cycle
behind from −81.2845 to −81.5374 ps and the spur from −55.0355 to −55.1241 dBc. Judged cycles (7),
count and sign errors (0) and the power (9.547 mW) stayed.

At tt_1v80_27 the bench took 4111 s of CPU against 5596 s (at ss_1v71_n40 4134 against 6009 s), but
the clean-clone run shared the machine with twelve other runs, so that comparison overstates the
gain. Two of its decks, run again side by side with and without `klu`, give the gain on equal terms:

| deck, tt_1v80_27 | CPU, default solver (s) | CPU, KLU (s) | ratio |
|---|---|---|---|
| settling run, FB leading, 1.3 µs | 568.4 | 422.5 | 0.74 |
| transistor run, REFD ahead | 1076.0 | 822.8 | 0.76 |

With these ratios KLU would save about 18 minutes of CPU a corner, about 55 over the three loop
benches of a sign-off run (estimated from tt_1v80_27 alone). Reruns of the ring and pump benches
printed every figure of the clean-clone run to the last digit, so a rerun moves no figure, while KLU
moves the loop's rows by up to 0.42 ps. The 0.42 ps that the solver alone moves the static phase
error at ss_1v71_n40 is a measure of how far that figure can be trusted.

## Decision

Every closed-loop run and pilot of the loop bench now runs with KLU. The two solvers solve the
same equations to the same tolerances, and what moves is the last fraction of a picosecond of
figures that lie 30 to 100 ps inside their limits, with no judged cycle, count or sign changed.
The static phase error's 0.42 ps at ss_1v71_n40 is of the order of the drift that the step run
still shows at its end, and it stands as that figure's uncertainty from the solver.
