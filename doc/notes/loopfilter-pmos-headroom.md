# Loop filter: pfet_01v8 headroom at the slow corner

## Seen

In the first operating-point run at ss_1v71_n40 (scratch deck, schematic), the class AB bias node of the calibration buffer sat at 0 V, the output pair carried 1.8 µA instead of 10 µA and the buffer had 38 mV of offset.

## Cause

Every analog PMOS was a pfet_01v8. At ss_1v71_n40 a pfet_01v8 of L = 2 µm 10 µm wide needs 1.29 V of VSG for 5 µA at L = 2 µm and 1.12 V at L = 0.35 µm. Two diodes in series then need more than the 1.71 V supply, and a single current source leaves about 0.4 V for its load.

## Fix

All analog PMOS devices (mirrors, loads, followers, output devices, bias stacks) are pfet_01v8_lvt. The same device needs 0.85 V at L = 2 µm and 0.58 V at L = 0.35 µm at ss_1v71_n40. Only the select logic keeps pfet_01v8, where the gates swing rail to rail.
