# Ring bench: readings taken while the regulator settles

## Seen

With the regulator of `spice/ldo.spice` in place, `signoff sim signoff/regstrobe.toml ring
--corner tt_1v80_27` (schematic) gave 5155 ps of supply TIE at 733 MHz, with the period drifting
from 1289 to 1397 ps over the ripple window, a lock band of 9 instead of 7 and 15.7 mV of mean
VREG less VCTRL in the window. VREG rose about 85 mV above VCTRL when the ring started, and every
reading was taken 30 ns after the start.

## Cause

Every run starts from an operating point in which the ring is held by an initial condition on
OSC. Held that way, the third stage's pmos drives the forced node and the ring draws 9.2 mA
from VREG, against 2.7 mA when running at tt_1v80_27. The regulator's fast loop recovers from
that step within some 10 ns, but its lag-lead capacitor and the low-passed gate of the
supply-cancel device (500 kOhm, 1.8 pF) are left off and take about 1 µs to return. The ripple
run then measured that recovery as TIE.

## Fix

The initial condition is replaced by a bench current drawn from OSC, which holds the ring in the
operating point and is released over 100 ps at the start of each run. Its value is corrected from
an operating point so that the held ring draws the ring's mean running current, and that current
is measured in two 10 ns runs before each real run. The regulator then starts settled (less than
0.2 mV of VREG less VCTRL in the first 15 ns in a scratch run at VCAL mid, tt_1v80_27). The post
script also takes a cubic trend out of the TIE, fitted together with the ripple frequency and
its harmonics so the ripple's response is kept at any phase, and prints what it took out as
`tie_trend_pp_ps`. The deck prints the worst VREG less VCTRL at the reading times of each band
sweep and of the gain runs.

## What did not work

- Presetting the regulator's nodes by `.ic` from an operating point with the mean current drawn
  by a bench source settled the regulator just as well, but `.ic` values can only be changed by
  `alterparam` and `reset`, and each reset reloads the models (about 12 s), which cost some
  2.5 minutes a corner.
- A single 10 ns current measurement, started from the last run's current, left the current
  about 0.2 mA off after a large change of VCTRL. The two gain runs then started 5.4 mV apart and
  KVCO/f read 2.03 per volt instead of about 2.8 at tt_1v80_27. The bench now scales the last
  current as VCTRL to the power 3.6 before measuring, and measures twice.
- A release of the kick in 10 ps stopped one run of the bench at tt_1v80_27 under signoff with
  a time step too small at the initial time point of a late run, while the same deck run by hand
  went through. The release now takes 100 ps.
- Two periods read 1.3 ns after a code change still see the band switching. At code 8, where
  banks 0 to 2 are released and their bottom plates charge to VREG, VREG reads up to 11 mV low at
  VCAL high (tt_1v80_27), about 3% in frequency at that code. The overlap margin is large, so the
  reading time was left as it was and the offset is printed.
