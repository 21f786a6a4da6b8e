# DTC discharge device: gate disturbance

## Seen
In the first version the discharge device sat below a plain switch and was off between ramps.
On the scratch bench at tt_1v80_27 its gate stepped up by 8 mV at every ramp start and back down
when the ramp ended, about 4% of the current, and the ramp node lost 0.3 V at switch-on by sharing
charge with the switch node.

## Cause
Between ramps the device was in triode with its drain at 0 V. Entering saturation at the ramp
start changed its channel charge by about 9 fC, and the gate capacitor took it. The end of the
ramp, and so the return of the charge, falls at a time that depends on the code, which ties the
current of later cycles to the code through the reference loop.

## Fix
A park switch of the same size carries the current to VDD whenever the ramp switch is open, so
the device stays saturated with its drain near 0.9 V at all times. The ramp switch opens as soon
as OUT has risen, and a clear device on the ramp, gated by the threshold inverter, takes the ramp
to ground. The gate ripple fell to 1.2 mV peak to peak (scratch bench, tt_1v80_27), and the switch node no
longer jumps at the ramp start. It still dips to 0.35 V for a moment after the crossing, while the
clear device pulls the ramp down ahead of OUT.
