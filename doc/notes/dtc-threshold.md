# DTC threshold inverter and join switch at the slow corner

## Seen
With a large NMOS-heavy threshold inverter of regular devices (nfet W 8 L 0.5, pfet W 6 L 0.5) the
output fired with the ramp near 0.5 V at tt_1v80_27, and the code-127 delay moved -3 ps per mV of
supply on the scratch tuning bench. With a smaller inverter at ss_1v71_n40 the ramp had reached
0.3 V before the output fired, and the step came out at 29 ps against 21 ps at tt. At the same
corner the join pmos left the ramp at 0.75 V while vcap was at 1.04 V, so codes near 0 started low.

## Cause
The regular pfet_01v8 needs 1.0 to 1.14 V of gate drive (1 µA at W/L 2, tt and ss cold tables),
so with its gate on the ramp it only conducts once the ramp is near 0.6 V at ss cold. The inverter
output then rises slowly, late in the ramp where the slope has started to fall, and the delay
between the ramp crossing and the output depends on the supply. The same threshold kept the join
pmos nearly off with 1.04 V across it.

## Fix
The threshold inverter is a small nfet W 1 L 0.3 against a pfet_01v8_lvt W 1 L 0.35. Its DC
threshold stays within 0.86 to 0.96 V over tt, ss cold, ff hot and ff cold, and the step is the
same at every corner within 2%. The join switch is a pfet_01v8_lvt W 4 L 0.35. The ramp switch is
now driven off from the output buffer (by fired, a copy of OUT) rather than by the inverter output,
so the inverter itself carries no load but the first buffer stage and the clear device.
