# Ring bench: regulator recovery after the ring starts

## Seen

On the ring bench at tt_1v80_27 (schematic, `spice/ldo.spice` as it stood when the bench was
first run), VREG rose from 0.962 V at the operating point to 1.030 V about 10 ns after the ring
started, with VCTRL at 0.944 V, and came back with a time constant of about 50 ns to 0.953 V after
300 ns. Band frequencies read in the first 40 ns were up to 20% high, and the lock point came out
60 mV low.

The same regulator in `signoff sim signoff/regstrobe.toml ring --corner tt_1v80_27` read every
band 15% to 18% fast, put the lock point at 0.882 V instead of about 0.943 V, and left VREG 18.7 mV
above VCTRL on average over the ripple window, where the clock ran at 659 MHz.

## Cause

Every bench run starts the ring from an operating point in which one stage is held, so the
regulator sees the ring's load change from a standing current to a 2.4 GHz switching current at
the start of the run. The regulator's slow recovery from that step belongs to the regulator.

## Fix

The fix that stands is the one in the ring bench's regulator-settling note: the ring is held in
its operating point by a bench current equal to its running current, so the regulator starts
settled. The first fix, below, was replaced by it.

None in the ring. The bench gives every run 30 ns before its first reading, which is enough for a
regulator that settles as a 40 MHz follower, and prints `vreg_offset_mv`, the mean of VREG less
VCTRL over the ripple window, so a regulator that has not settled shows in the figures. The
design runs of the ring used a behavioural 40 MHz follower in its place until the regulator
settles within the 30 ns.
