# Ring bench: the ripple run's start read as supply TIE

## Seen

At ss 1.71 V 105 °C the ring bench read 30.94 ps of supply TIE against 30. The regulator's least
PSRR at 10 MHz there (25.8 dB) holds at VCTRL 1.3 V only, and the bench reads the TIE at the lock
point of the chosen band. The figures of that case, from the ring bench with the present prints
on the 57 fF ring (`signoff sim benches/crossings.toml ring --corner ss_1v71_105 --samples 0`,
schematic, nominal, 5.7 minutes of CPU):

| figure | value |
|---|---|
| lock band, lock VCTRL | 0, 0.880 V |
| mean VREG in the ripple window | 0.883 V |
| VREG ripple at 10 MHz | 0.300 mV pp (42.5 dB below the 40 mV pp on the supply) |
| VCTRL ripple at 10 MHz | 0.396 mV pp |
| KVCO/f at the lock point | 2.79 per volt |
| supply TIE, TIE at OSC | 30.94, 22.54 ps pp |

Band 0 is the fastest band, and it just misses 800 MHz at VCAL mid there, so no band choice
moves the lock point. The post script's functions, run by hand on the same folder, split the TIE
as follows. At 10 MHz the TIE at OSC is 13.8 ps pp, which is what 0.300 mV pp of VREG gives
through KVCO/f (13.3 ps pp). The outbuf adds about 10.9 ps pp at another phase (its own bench
gave 11.8 ps at this crossing), for 22.6 ps pp at 10 MHz at CLK_OUT. Another 8.6 ps pp at
CLK_OUT (9.6 at OSC) is smooth over tens of periods, with a period near 275 ns, and is neither
the ripple nor its harmonics.

## Cause

The last part is not caused by the ripple. A scratch copy of the same deck ran only the lock
point runs, with the results of the sweeps and gain runs preset, once with the ripple and once
without it. With the ripple it read 30.86 ps, and without any ripple it still read 9.63 ps pp at
CLK_OUT and 10.69 ps pp at OSC, with 0.031 mV pp at 10 MHz on VREG. The ring starts from its
held operating point, and what is left of that start after the cubic trend is a slow wander of
the frequency that the TIE fit counts as jitter.

## Fix

The bench runs the lock point twice from the same start, first without ripple and then with it,
and the post script pairs each rising edge of the ripple run with the same edge of the other run
and takes their time difference as the ripple's TIE (detrended as before). The ripple run keeps
the other run's kick, so both start from the same operating point. The pair from the scratch
runs reads 21.50 ps at CLK_OUT and 12.93 ps at OSC, close to the 10 MHz figures above. The bench
prints the run without ripple as `start_tie_pp_ps`, so the start stays in view. The second run
and the longer sweep segments (see the ring design note) take the bench from 5.7 to 7.5 minutes
of CPU a corner to 13.6 to 16.3 minutes at the two crossings.

The ring, regulator and outbuf are unchanged for this row. The 10 MHz part at CLK_OUT, about
22 ps, is what the design itself gives, and it splits roughly evenly between the regulator's
VREG ripple through KVCO/f and the outbuf's own supply sensitivity.

## Attempts

1. Ring bench with the present prints, 57 fF ring, ss_1v71_105, nominal (5.7 minutes of CPU):
   supply TIE 30.94 ps, figures above.
2. Scratch pair of lock point runs on the same netlist, ss 1.71 V 105 °C: 30.86 ps with ripple,
   9.63 ps without it, 21.50 ps from the difference.
3. Ring bench with the 71 fF ring and the paired runs, ss_1v71_105, nominal (9.3 minutes of
   CPU): the VCAL low sweep's reading of band 15 (about 200 MHz, which needs up to 16.3 ns)
   ran past the end of its 12 ns segment, so the run gave no figures. The post script's
   functions by hand on its folder gave 21.21 ps of supply TIE, 12.13 ps at OSC, 8.70 ps for the
   start alone, 0.298 mV pp of VREG ripple and 0.397 mV pp on VCTRL, with band 0 at 0.888 V and
   KVCO/f 2.74 per volt. The segments were lengthened to 18, 11 and 8 ns.
4. Ring bench with the 71 fF ring, the paired runs and the longer segments, ss_1v71_105, nominal
   (13.6 minutes of CPU): supply TIE 21.21 ps, 12.13 ps at OSC, 8.70 ps for the start alone,
   VREG 0.891 V with 0.298 mV pp of ripple, 0.397 mV pp on VCTRL, band 0 at 0.888 V, KVCO/f
   2.74 per volt, cover 198.47 to 1057.9 MHz, least overlap 73.85%. Kept.
