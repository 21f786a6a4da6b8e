# Regulator bench: slow settling after load changes

## Seen

On the `ldo` bench at tt_1v80_27, schematic, with the first design (lag-lead zero near 1.2 MHz),
the mean of VREG less VCTRL read over 80 to 120 ns with the pulsed load was -2.6, -7.3 and
-11.4 mV at 0.7, 1.0 and 1.3 V, against 1.5 to -1 mV at the operating point. Over 800 ns to 1 µs
it read 1.3, 0.1 and -1.3 mV. An earlier version of the deck left the load step source on in every
run and read up to 9 mV. After a held 2 mA step (scratch runs, 400 Ω load at 1.0 V) VREG was still
16 to 24 mV off its final value 100 ns later and took 543 to 587 ns to stay within 1 mV. That tail
runs the ring off its lock frequency for about a microsecond after it starts.

## Cause

The lag-lead network gives the regulator a slow closed-loop pole just below its zero. Any change
of the load between the operating point and the transient, such as the start of the pulse train,
leaves an error that the fast loop reduces only by its own gain, and the slow path removes it with
the time constant of that pole.

## Fix

The bench reads offset, ripple and kickback over the last 200 ns of a 1 µs run, and the step
source is switched on only in the load-step runs. The zero now lies near 4.3 MHz (920 Ω, 40 pF)
and the first stage's gain above it is about 2, so the tail is smaller and about four times
faster. The bench prints it after a held 2 mA step on the 1.0 V load, read against the mean of
the last 200 ns of a 2.1 µs run:

| figure | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|
| error 100 ns after the step (mV) | -2.1 | -2.4 | -1.5 |
| error 300 ns after the step (mV) | 0.03 | 0.02 | 0.08 |
| time to stay within 1 mV (ns) | 127 | 139 | 111 |

With 60 pF (zero near 2.9 MHz) and the mirror on 1.5 kΩ the amplifier gave 177 to 217 ns in scratch
runs with a 400 Ω load, against 113 to 142 ns with 40 pF. The smaller capacitor costs the margin
with no load at ff_1v89_105 and VCTRL 0.6 V (42.6° against 49.6°). A smaller one still would bring
the zero nearer that crossover (about 5 MHz).
