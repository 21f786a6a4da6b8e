# Pump current at the loop's operating point

## Seen
The pump bench judged the pump at trim 13 (21 µA), while calibration picked about 9 µA with the
first filter (10 kΩ, 57 pF): trims 1, 8 with RANGE high and 3 at tt_1v80_27, ss_1v71_n40 and
ff_1v89_105. Charge errors read in picoseconds scale as 1/ICP, so the pump's share of the static
phase error at the loop's current was about twice the one judged, and one trim step was 1 unit in
9.

## Cause
The trim law sets ICP × R × KVCO/f to the bandwidth target. The ring's measured KVCO/f is about
2.8 per volt at the lock point, against the 1.2 to 1.7 first planned, so with R = 10 kΩ the law
asks for about 9 units.

## Fix
The filter is now 5 kΩ, 114 pF and 2.15 pF drawn (2.28 pF with the parasitics of VCTRL), with the
same zero and C1/C2 = 50. The trim law holds R = 5 kΩ, so calibration picks about 18 units at
N = 16, and one step is 1 unit in about 18. The pump bench now judges the pump at both ends of the
current that calibration picks over N 11..16, and prints the worse share.

Calibration as the loop bench does it, from each corner's own ring runs and its own VCAL, at the
two ends of the divide range (scratch command bench, schematic):

| corner | N | band | KVCO/f at lock (1/V) | count slope | units | trim | RANGE |
|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 16 | 7 | 2.79 | 168.8 | 18.1 | 10 | 0 |
| tt_1v80_27 | 11 | 15 | 3.08 | 183.1 | 16.7 | 9 | 0 |
| ss_1v71_n40 | 16 | 10 | 2.85 | 193.8 | 15.8 | 8 | 0 |
| ss_1v71_n40 | 11 | 15 | 3.36 | 237.5 | 12.9 | 5 | 0 |
| ff_1v89_105 | 16 | 3 | 2.79 | 144.3 | 21.2 | 13 | 0 |
| ff_1v89_105 | 11 | 15 | 2.88 | 150.5 | 20.3 | 12 | 0 |

At N = 11 every corner picks band 15, whose lock point sits lower on the ring's curve, so KVCO/f
is higher there and fewer units are picked. The product of units and VCAL mid lies between 14.0
(ss_1v71_n40, N = 11) and 17.3 V (ff_1v89_105, N = 16). The pump bench takes these two products
over its own VCAL mid, which gives trims 7 and 10 at tt_1v80_27, 5 and 8 at ss_1v71_n40 and 9 and
13 at ff_1v89_105, a range that contains every pick above.

| pump bench, schematic | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|
| ICP at the least and most current (µA) | 15.28, 17.77 | 14.05, 16.71 | 15.86, 19.63 |
| share at the least and most current (ps) | 0.46, 1.05 | −2.44, −1.21 | 4.35, 1.86 |
| sigma of the worse share, 30 mismatch samples (ps) | 7.86 | not run | not run |

The shares and the sigma come with the phase detector as first committed with matched output
paths. Its later netlist, whose operating point is the idle state, was not run here. With the earlier phase
detector the sigma at tt_1v80_27 was 9.38 ps (30 samples, worse share 9.25 ps at the least current
and 8.86 ps at the most). The random share hardly changes between 15 and 18 µA, because most of it
is a mismatch of the UP and DN pulse widths, an error in time that a larger ICP does not shrink.
Only the fixed charges (switch charge, buffer offset) scale as 1/ICP.
