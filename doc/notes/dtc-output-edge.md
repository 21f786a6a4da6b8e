# DTC output edge

## Seen
REFD, the DTC's OUT, rose far more slowly than FB. On the extracted DTC with the held-code bench
(nominal, commit 8188dab, last ten cycles) OUT rose from 10 to 90% in 270.5 ps at tt_1v80_27,
329.5 ps at ss_1v71_n40 and 243.8 ps at ff_1v89_105, and fell in 164.3, 171.5 and 158.2 ps. FB
rises in 60, 76 and 53 ps (loop bench, step runs, last ten cycles, extracted DTC). The phase detector's REFD input switches
at a low threshold, so a slow REFD shifts the static phase error.

## Cause
The output stage drove a long wire. The run stack's feedback gates (XMrunb, XMrund) stand with
the phase devices at x = 279 um, while the output stage stood with the vcap devices at x = 56 um,
so OUT ran the length of the strip beside park and toggle. Extraction gave OUT 62.2 fF of wiring,
22.7 fF of it to park and 12.0 fF to toggle, against the phase detector's input of about 7 fF.

Taking the wire off OUT was not enough by itself. A trial with the feedback from a copy of the
output and two stages (XMbuf1 W 1.5 and 3, XMbuf2 W 2 and 4) cut OUT's wiring to 7.2 fF, yet OUT
still rose in 117.7 ps at tt_1v80_27 (held-code bench, extracted, nominal). A short run of the
same netlist (ten cycles, tt_1v80_27) showed why. fire, the threshold inverter's output, rises in
1.34 ns because it follows the ramp, and two stages sharpened that only to 322 ps on fire_b and
115 ps on OUT.

## Fix
Four inverters now lie between fire and OUT, and each is skewed towards the rise of OUT, the edge
the phase detector uses. The run stack takes fired, the output of a copy inverter on drive_b. The
copy drives the wire along the strip, and fired rises about 0.1 ns after OUT, so the ramp is
stopped within 20 ps of where OUT stopped it before (short runs, tt_1v80_27). The last stage is
placed next to the OUT port. The threshold inverter is unchanged.

| stage | in, out | nmos W (um) | pmos W (um) |
|---|---|---|---|
| XMbuf1 | fire, fire_b | 1.68 | 1.68 |
| XMbuf2 | fire_b, drive | 0.84 | 2.52 |
| XMbuf3 | drive, drive_b | 3 | 3 |
| XMbuf4 | drive_b, OUT | 4 | 8 (two fingers) |
| XMcopy | drive_b, fired | 2 | 4 |

OUT now carries 11.0 fF of wiring, 6.8 fF of it to drive_b, and fired carries the 61.7 fF that
OUT had. The drawn DTC passes DRC and LVS.

## Results
Held-code bench, extracted DTC, nominal, last ten cycles, before (commit 8188dab) and after
(commit a49f215). Every rise lies within 0.6 ps of the mean given. Before, the fall alternated
between odd and even cycles by 2.0, 25.1 and 7.0 ps at tt, ss and ff, and after by 0.2 ps or
less. OUT no longer runs beside the toggle line. At ss_1v71_n40 the bench gives no edge127,
oddeven or settle figure before or after, because the reference loop has not settled within 1 ps
(see the note on what the held node sees).

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| OUT rise, 10 to 90% (ps) | 270.5 | 55.2 | 329.5 | 63.7 | 243.8 | 52.6 |
| OUT fall, 90 to 10% (ps) | 164.3 | 64.0 | 171.5 | 74.5 | 158.2 | 64.1 |
| edge127_ns | 4.919 | 4.860 | none | none | 4.583 | 4.529 |
| oddeven_ps | 4.28 | 4.61 | none | none | 5.46 | 5.73 |
| settle_cycles | 23 | 20 | none | none | 21 | 22 |
| deck CPU (s) | 161.1 | 171.3 | 176.9 | 186.7 | 179.2 | 200.3 |

The rise is within 20% of FB's at every corner. The code-127 edge comes 50 to 60 ps earlier. The
odd and even difference grows by 0.33 ps at tt_1v80_27 and 0.28 ps at ff_1v89_105, and the start
takes one cycle more at ff_1v89_105. Both figures also move under small changes away from their
cause (see the note on what the held node sees). Four held-code runs at tt_1v80_27, each on a
changed copy of commit a49f215, show it. With every coupling from fire_b, drive, drive_b, OUT and
fired to the reference loop's nets taken out of the extracted netlist, oddeven read 4.66 ps and
settle 23 cycles. With the copy drawn at W 1 and 2, 3 and 6, and 4 and 8, they read 4.81, 4.58
and 4.51 ps, and 20, 23 and 23 cycles.

The model bench's path noise still finds the run stack open at its run switch point, which now
holds fired low (218 µA before and after). At tt_1v80_27 (nominal, extracted DTC) its DTC edge
noise reads 2.995 ps after (commit 3810e32) against 3.013 ps before (commit 8188dab), and the
OUT rise's share falls from 79 to 26 fs. drive and drive_b have no switching point of their own.
