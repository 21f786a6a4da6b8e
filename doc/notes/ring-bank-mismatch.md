# Ring: one mismatch draw for a whole band bank

## Seen

Banks 1 to 3 were single cap_mim_m3_1 instances with `m` set to their units (2, 4 and 8) and
nothing else, so each bank took one mismatch draw.

## Cause

The capacitor model that the sign-off runs load (the kit's continuous-corner capacitor models)
has parameters w, l and mult. Its capacitance carries one draw scaled by 1/sqrt(w·l·mult), and
`m` copies that one drawn capacitor n times. A bank of n units then has the relative sigma of a
single unit, sqrt(n) times what n drawn units give. The same model has no `mf` parameter, and
ngspice takes `mf` on the instance without a word and without effect, so `mf` is not the fix
with these models. The DTC's DAC runs (40 draws of 64 units at tt) showed it: one instance with
m=64 gave 0.20% relative sigma, m=64 with mf=64 gave 0.22%, m=64 with mult=64 gave 0.028%, and
64 separate instances 0.027%.

## Fix

Every bank instance carries `mult` equal to `m`, so a bank's draw is that of its n units. The
nominal capacitance does not depend on mult, because the mismatch switch is zero in a nominal
run. The layout will draw separate units, which this form matches in its statistics.

## Other blocks

- The loop filter (`spice/loopfilter.spice`) draws C1 as eight separate 14.25 pF instances and
  C2 and its amplifiers' Miller capacitors as single instances without `m`, so each unit has its
  own draw. Nothing there needed a change.
- The regulator's 100 pF decoupling capacitor is one instance with m=55. Its mismatch does not
  matter to any figure, and it was left as it is.
- The DTC's DAC is drawn as one instance per unit (see the note on the DAC's units).
