# DTC capacitor DAC: one instance per unit

## Seen
Each bit of the DAC was one cap_mim_m3_1 instance with `m` set to its number of units and `mult`
set to the same number. The design review read this as one mismatch draw scaled by `m`, which
would give the top bit the relative sigma of a single unit, and asked for `mf` in place of `mult`.

## Cause
The kit has two forms of the capacitor. The model file under `libs.ref` takes w, l and mf and
divides the mismatch term by the square root of the area times mf. The continuous models under
`libs.tech/combined`, which signoff includes in every run, take w, l and mult, and divide by the
area times mult. There `mf` is not a parameter, and ngspice ignores it without a warning. So the
old netlist was right for the models that are simulated, and `mf` would have made it wrong.

Checked with 40 draws of each form in one deck at tt, mismatch on, 64 units of W 2.09 L 2.09
(scratch deck, combined models):

| form | capacitance (pF) | relative sigma (%) |
|---|---|---|
| one unit | 0.0100 | 0.23 |
| `m=64` | 0.642 | 0.20 |
| `m=64 mf=64` | 0.642 | 0.22 |
| `m=64 mult=64` | 0.642 | 0.028 |
| 64 instances of one unit | 0.642 | 0.027 |

A single unit's sigma is 0.47% (the kit's `sw_mm_cmim`) over the square root of its 4.4 µm²,
0.22%, and 64 separate units give an eighth of that.

## Fix
Every bit is now drawn as separate unit instances (1, 2, 4 ... 64 instances of W 2.09 L 2.09),
as the layout will have them. Each instance takes its own draw in either model form, and the
extracted netlist will have the same shape. The nominal delay is unchanged: the code-0 delay
from the operating point agrees within 0.1 ps over 30 cycles at tt_1v80_27 (scratch start-up
deck, schematic, 1353.39 against 1353.41 ps at cycle 30).
