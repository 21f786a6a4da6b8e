# Ring: floating plates of the off band banks

## Seen

On the ring bench at tt_1v80_27 (schematic, stand-in regulator), the period at code 7 crept
from 1248.0 ps to 1246.6 ps over the 400 ns ripple window with no ripple applied. The linear fit
of the TIE left a bow of about 40 ps peak to peak, larger than the supply-induced part. Code 0
drifted by 0.3% over 400 ns and code 15 did not drift at all.

## Cause

With its switch off, a bank's bottom plate had no DC path. It follows the stage node through the
MIM capacitor, and its mean voltage is set only by the subthreshold current of the off switch
and the drain junction, so it settles over microseconds after every start. The junction
capacitance and the leakage move with it, and so does the frequency.

## Fix

Every bottom plate has a long pfet_01v8_lvt (L = 1, 0.42 um per unit) from VREG with its gate
on the bank's switch gate. It is off while the bank is on. With the bank off it is about 83 kohm
per unit at every corner, so the plate settles in about 5 ns and still sits 24 times above the
unit's reactance at 800 MHz. The period at code 0 then holds within 0.05 ps from 2 ns after the
start.
