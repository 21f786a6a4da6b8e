# Model bench: run time

## Seen

The model bench took 403 s of CPU at tt_1v80_27 (`signoff sim signoff/regstrobe.toml model --corner
tt_1v80_27`, schematic, the machine about half loaded). It runs six times in a sign-off run, three in
the spec check and three more for the pump trim-mirror fault. Its steps, read from the run logs'
times:

| step | runs | time (s) |
|---|---|---|
| ring sweep, 16 bands at VCAL low, mid and high | 48 | 104 |
| ring either side of each N's lock point | 12 | 26 |
| pump, regulator and filter | 5 | 22 |
| PFD, pump and divider delays | 1 | 41 |
| DTC threshold and reference gate | 1 | 89 |
| reference path switching points | 16 | 29 |
| ring phase noise | 2 | 87 |

## Cause

Each ring run is a deck of its own. A deck of one point took 2.0 s of CPU and a deck of a band's
three points 3.0 s, so about 1.5 s of every run went to loading the header and cells and setting
up the devices, against 22 ns of transient. The DTC's threshold and gate sweeps ran in
one deck that held both DTC instances, so every one of the 462 sweep points solved two DTCs. The
threshold sweep took 57 s and the gate sweep 50 s of CPU there, and 19 s each with its own instance
alone.

## Fix

The points of one band now run one after the other in one deck, VREG altered between transients,
so the sweep takes 16 decks and the lock points 6. The waveforms are the same to the last digit
written (band 0 at its three calibration voltages). Driving the band pins from 0 V sources instead
of tying them to the rails, so that every band could share one deck, moved a ring's frequency by
8 ppm, so that form was not kept.

The threshold sweep and the gate sweep each run in a deck with their own instance and the bias
alone. The gate lines carry no dc current, so the swept threshold and gate current are unchanged.
The reference voltage and the sense capacitance stay in a deck with both instances. With the gate
instance alone the sense capacitance reads 138.97 fF against 139.20 fF, because the second
instance's gates on IBDTC take part of the ac current, and that would move the reference path's
figures.

## Result

| run, tt_1v80_27, model | before | after |
|---|---|---|
| bench CPU (s) | 403.0 | 273.3 |
| printed figures that differ, of 127 | | 0 |
| bandwidth least and greatest (MHz) | 1.83818, 1.90474 | 1.83818, 1.90474 |
| least phase margin (°) | 61.6196 | 61.6196 |
| random jitter, model estimate (ps rms) | 5.5749 | 5.5749 |
| regulator noise (nV/√Hz) | 6.27031 | 6.27031 |
