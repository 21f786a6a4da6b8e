# Model bench: the DTC's start-up preset in the reference path's dc run

## Seen

In the clean-clone run of commit 815311a the model bench stopped at all three corners in its
reference path run, with "the swept current must not fall as the gate rises". The run sweeps the
DTC's integrator gate with the sense node held and reads the sense device's current, from which
the gate that the reference loop settles to is found.

## Cause

The reference path noise was written against the DTC before its start-up preset. In a dc solution
nothing switches, so the alive node sits low and hold_rst is asserted. The preset then
diode-connects the sense device through a transmission gate, and the swept gate drives the held
sense node through it, so the current read at the sense node fell as the gate rose.

## Fix

The run holds alive at VDD in both DTC instances of the threshold and gate run, and in every DTC
switching point, as it stands while the reference runs, so the preset is off. With the preset off
its nets have no dc path, and at tt_1v80_27 every sweep point then needed gmin stepping (more than
ten minutes of CPU for the run), so the run takes the same 10 GΩ leak from every node that the
switching points have. The gate then comes out at 0.953 V at tt_1v80_27 (the run alone, from the
model bench's deck), against the 0.965 V that the DTC holds while REF runs.
