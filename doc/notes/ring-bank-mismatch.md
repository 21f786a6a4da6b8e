# Ring: one mismatch draw for a whole band bank

## Seen

Banks 1 to 3 were single cap_mim_m3_1 instances with `m` set to their units (2, 4 and 8) and no
`mf`.

## Cause

The kit's cap_mim_m3_1 takes w, l and mf. Its mismatch term is one draw scaled by
1/sqrt(w·l·mf), so `m` copies one drawn capacitor n times and the bank's relative sigma is that
of a single unit, sqrt(n) times what n drawn units give. The nominal capacitance does not depend
on mf, because the mismatch switch is zero in a nominal run.

## Fix

Every bank instance carries `mf` equal to `m`. In scratch runs of the ring alone (ideal VREG,
ff 1.89 V −40 °C, schematic, nominal) bands 0, 7, 8 and 15 ran at exactly the same frequencies
with and without mf, at 0.842 V and at 1.163 V (band 15 at 0.842 V: 562.8 MHz both ways).

## Other blocks

- The loop filter (`spice/loopfilter.spice`) draws C1 as eight separate 14.25 pF instances and
  C2 and its amplifiers' Miller capacitors as single instances without `m`, so each unit has its
  own draw. Nothing there needed a change.
- The regulator's 100 pF decoupling capacitor is one instance with m=55 and no mf. Its mismatch
  does not matter to any figure, and it was left as it is.
- The DTC's DAC bits (XCu1 to XCu6 in `spice/dtc.spice`) carry `m` and `mult` without mf, which
  gives the top bit the relative sigma of one unit. The same fix applies there, and that
  netlist is not changed with the ring.
