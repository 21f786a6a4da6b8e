# Logic: aliasing in the reference watch

## Seen

The reference watch was first drawn with one REF flop toggling every REF cycle, sampled by FB. In a
scratch Icarus run of the watch alone (`ref_beacon` and `ref_watch` with the watch armed, REF at
50 MHz, 20 µs), that toggle set the lost flag 22, 27 and 22 times with FB periods of 39.7, 40.0 and
40.3 ns, while REF ran the whole time. FB periods of 5.5, 20, 45 and 50 ns gave no loss.

## Cause

The toggle is a 25 MHz square wave. FB near 25 MHz samples it at nearly the same phase every
cycle, so the sampled value stays put for more than 16 FB cycles and the watch reads a stopped
reference. Band search reaches such an FB: its first step tries band 8 whatever the target, and
the ring then runs near half its target frequency when the target sits near band 0.

## Fix

The REF side drives a two-bit Gray count instead. The pair changes every REF cycle but each bit
only every second one, and the watch restarts its count on a change of either bit, so every FB
period shorter than about 60 ns (FB above about 17 MHz) sees changes. The same run with the Gray
count gave no loss at any of the seven periods, and the flag was set 92, 361 and 926 ns after REF
stopped with FB periods of 5.5, 20 and 50 ns.

The watch is armed only from band search on, because FB is slower than that, or absent, while the
regulator and the ring start.
