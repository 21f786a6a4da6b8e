# Regulator bench: slow settling after load changes

## Seen

On the `ldo` bench at tt_1v80_27, schematic, the mean of VREG less VCTRL read over 80 to 120 ns
with the pulsed load was -2.6, -7.3 and -11.4 mV at 0.7, 1.0 and 1.3 V, against 1.5 to -1 mV at
the operating point. Over 800 ns to 1 µs it read 1.3, 0.1 and -1.3 mV. An earlier version of the
deck left the load step source on in every run and read up to 9 mV.

## Cause

The lag-lead network gives the regulator a slow closed-loop pole near its zero (about 1.4 MHz).
Any change of the load between the operating point and the transient, such as the start of the
pulse train, leaves an error that the fast loop reduces only by its own gain and the slow path
removes over about a microsecond. A 2 mA step leaves 25 to 44 mV 30 ns later.

## Fix

The bench reads offset, ripple and kickback over the last 200 ns of a 1 µs run, and the step
source is switched on only in the load-step run. The slow tail is a property of the design, and
the load-step figures print it as `step_regulation_mv`.
