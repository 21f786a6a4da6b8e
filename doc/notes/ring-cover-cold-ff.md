# Ring: slowest band too fast at ff 1.89 V −40 °C

## Seen

At ff 1.89 V −40 °C VCAL mid rises to 1.004 V (VCAL low 0.842 V), and the lvt ring runs faster
there at the same overdrive than at 105 °C. On the netlist with 57 fF band units, the ring bench
at that crossing (`signoff sim benches/crossings.toml ring --corner ff_1v89_n40 --samples 0`,
schematic, nominal) gave a lowest cover of 570.03 MHz against 550, so N = 11 could not be
calibrated there. The run took 7.5 minutes of CPU.

The same run gave a least overlap of 70.01% and not the −81.9% of the earlier crossings' run, so
the band order holds on the present netlist. Its supply TIE was 93.73 ps. Band 15 still reached
800 MHz below VCAL mid, and the lock point fell at 0.928 V, where the two gain runs read VREG
20.6 and 30.2 mV above VCTRL in their first 13 ns. KVCO/f then read 4.48 per volt, the lock
point was placed too low, and the ripple run ran at 767.7 MHz with 169 ps of drift in its window.

## Cause

The band banks add at most 15 units of 57 fF, a factor of 1.9 on the stage node. That factor
takes the corners' spread at VCAL mid with margin at the CI corners (cover low 361 to 365 MHz),
but at ff and −40 °C the ring is faster still, and the slowest band at VCAL low is 3.6% above
550 MHz.

## Fix

Every bank unit is a 5.8 × 5.8 µm cap_mim_m3_1 (about 71 fF) with a 10 µm switch, and the switch
drivers are widened in proportion, so each unit keeps its RC. The banks stay binary, so the band
search steps as before. In a scratch run of the ring alone (ideal VREG at VCAL low 0.842 V,
ff 1.89 V −40 °C, schematic) band 15 ran at 562.8 MHz with the old units and 500.9 MHz with the
new ones, while band 0, which only carries the off banks, moved from 1030.3 to 1009.7 MHz
(2272.6 to 2233.8 MHz at VCAL high 1.163 V).

On the ring bench at the crossing (schematic, nominal), with the ripple run read against the run
without ripple (see the note on the ripple run's start):

| figure | 57 fF units | 71 fF units | limit |
|---|---|---|---|
| cover low, high (MHz) | 570.03, 2273.5 | 506.84, 2235.5 | 550, 800 |
| least overlap (%) | 70.01 | 63.84 | 5 |
| supply TIE (ps pp) | 93.73 | 13.34 | 30 |
| lock band, lock VCTRL (V), KVCO/f (1/V) | 15, 0.928, 4.48 | 15, 0.982, 2.67 | |
| CPU time of the run (minutes) | 7.5 | 16.3 | |

The lock point moves up to 0.982 V, where the gain runs start settled (VREG 2.0 mV above VCTRL),
and KVCO/f reads 2.67 per volt.

At the CI corners the ring bench (`signoff sim signoff/regstrobe.toml ring --corner <corner>`,
schematic, present ring and bench) gives:

| figure | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 | limit |
|---|---|---|---|---|
| cover low, high (MHz) | 319.52, 1551.3 | 317.64, 2001.9 | 327.56, 1216.4 | 550, 800 |
| least overlap (%) | 71.63 | 79.90 | 62.98 | 5 |
| supply TIE, TIE at OSC (ps pp) | 17.30, 10.04 | 22.37, 9.92 | 17.53, 11.44 | 30 |
| TIE of the run without ripple alone (ps pp) | 5.36 | 2.58 | 8.75 | |
| lock band, lock VCTRL (V), KVCO/f (1/V) | 5, 0.928, 2.80 | 8, 1.078, 2.79 | 3, 0.817, 2.65 | |
| VREG, VCTRL ripple at 10 MHz (mV pp) | 0.226, 0.381 | 0.220, 0.408 | 0.274, 0.365 | |
| CPU time of the run (minutes) | 10.5 | 10.1 | 9.9 | |

The clean-clone run, with 57 fF units and the TIE of the ripple run alone, had given cover 361 to
1581, 363 to 2044 and 365 to 1236 MHz, overlaps of 72.3, 80.5 and 63.6%, and TIE of 19.98, 23.43
and 25.22 ps at the same corners. The ring bench now picks band 5 at tt_1v80_27, 8 at
ss_1v71_n40 and 3 at ff_1v89_105 for 800 MHz, where the loop bench's calibration picked 7, 10 and
3 in the clean-clone run, so the loop bench's picks and the model's band tables change with these
units. Neither bench has been run on them.

## Attempts

1. 71 fF units and 10 µm switches, the ring bench printing VREG and its ripple but still reading
   the TIE of the ripple run alone (ring bench, ff_1v89_n40, nominal, 7.9 minutes of CPU): cover
   507.37 to 2235.5 MHz, least overlap 63.86%, supply TIE 13.84 ps, lock band 15 at 0.982 V,
   KVCO/f 2.67 per volt. Kept.
2. Scratch runs of the ring alone at ff 1.89 V −40 °C and 0.842 V, band 15: bank 3 at 10 units
   526.9 MHz, at 12 units 495.2 MHz, units of 5.7 µm 511.3 MHz, units of 5.8 µm with 8 µm
   switches 501.7 MHz. A larger bank 3 alone breaks the binary steps, so uniform units were
   taken, and 5.8 µm leaves about 8% below 550 MHz for the ring bench's regulator and mismatch.
