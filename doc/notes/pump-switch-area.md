# Pump: steering switch area

## Seen
The steering pairs were to take about four times their first gate area (pmos W 3 L 0.15 and lvt
nmos W 1 L 0.35), to halve the threshold spread that sets most of the share's mismatch (see the
note on the mismatch in the share at lock). At four times the area no sizing held the share at
the lock point near zero at all three corners with the pump's linearity row met. Every run below
is the pump bench's nominal run (`signoff sim signoff/regstrobe.toml pump --corner X --samples 0`,
schematic) on a copy of the netlist with only the stated sizes. The dummies on the other chain
stages always took the size of the switch they stand for. Shares are given at the lesser and the
greater of the two trims, extra charge is `extra_charge_ps` (limit 5 ps) and enable is
`enable_ns`.

| attempt | up pair | dn pair | stages up1..up4, dn1..dn3 (n, p W) | retune | corner | shares (ps) | extra (ps) | enable (ns) |
|---|---|---|---|---|---|---|---|---|
| 1 | W 6 L 0.3 | W 2 L 0.7 | 4, 8, and upe, dne at 2, 4 | XMIU3N 4.4 | tt | −14.7, −8.8 | 14.1 | 1.23 |
| 2 | W 6 L 0.3 | W 2 L 0.7 | 4, 8 | XMIU3N 4.4 | tt | −12.5, −12.6 | 14.3 | 1.01 |
| 3 | W 6 L 0.3 | W 2 L 0.7 | 4, 8 | XMIU3N 7 | tt | −5.9, −3.5 | 5.93 | 0.91 |
| 4 | W 6 L 0.3 | W 2 L 0.7 | 4, 8 | XMIU3N 10 | tt | −0.5, 1.3 | 5.01 | 0.31 |
| 5 | W 6 L 0.3 | W 2 L 0.7 | 4, 8 | XMID2P 4 | tt | 17.9, 20.5 | 22.8 | 1.00 |
| 6 | W 6 L 0.3 | W 2 L 0.7 | 4, 8 | XMID2P 3 | tt | 40.9, 41.0 | 44.4 | 1.10 |
| 7 | W 6 L 0.3 | W 2 L 0.7 | 4, 8 | XMID2P 6 | tt | −3.8, 2.8 | 4.81 | 1.11 |
| 8 | W 6 L 0.3 | W 2 L 0.7 | 4, 8 | XMIU3N 7, XMID2P 7 | tt | −2.0, 1.5 | 2.99 | 0.79 |
| | | | | | ss | 16.7, 14.8 | 15.95 | 0.68 |
| | | | | | ff | −20.9, −14.7 | 20.7 | 0.73 |
| 9 | W 12 L 0.15 | W 2 L 0.7 | 4, 8 | XMIU3N 4.4 | tt | 6.4, 4.7 | 15.1 | 1.84 |
| | | | | | ff | 7.4, 5.1 | 12.7 | 1.33 |
| 10 | W 9 L 0.2 | W 2 L 0.7 | 4, 8 | XMIU3N 4.4 | tt | −3.5, −9.2 | 11.5 | 0.31 |
| | | | | | ff | −31.6, −26.6 | 33.2 | 1.22 |
| 11 | W 12 L 0.15 | W 2 L 0.7 | 4, 8 | XMIU3N 2.5 | tt | −2.7, −17.8 | 9.24 | 1.82 |
| 12 | W 12 L 0.15 | W 2 L 0.7 | 4, 8 | XMIU3N 1.5 | tt | −32.6, −42.8 | 43.3 | 1.06 |
| 13 | W 6 L 0.15 | W 2 L 0.7 | 2, 4 | XMIU3N 2.2 | tt | −10.0, −7.5 | 9.94 | 0.80 |
| 14 | W 6 L 0.15 | W 2 L 0.7 | 3, 6 | XMIU3N 3.3 | tt | −0.5, −6.6 | 8.33 | 1.21 |
| 15 | W 6 L 0.15 | W 2 L 0.7 | 2, 4 | XMIU3N 4.0 | tt | 8.8, 8.8 | 10.9 | 0.28 |
| 16 | W 6 L 0.15 | W 2 L 0.7 | 2, 4 | XMIU3N 3.0, XMID2P 3.4 | tt | 7.3, 9.3 | 9.35 | 0.82 |
| 17 | W 6 L 0.15 | W 2 L 0.7 | 2, 4 | XMIU3N 2.65, XMID2P 3.65 | tt | 3.8, 0.8 | 2.37 | 0.29 |
| | | | | | ff | −15.7, −12.7 | 16.5 | 0.73 |
| 18 | W 6 L 0.15 | W 1 L 0.35 | 1, 2 | XMIU3N 0.7 | tt | −12.5, −12.6 | 14.2 | 0.33 |
| | | | | | ff | −8.6, −9.9 | 10.9 | 0.81 |
| 19 | W 9 L 0.15 | W 2 L 0.7 | 3, 6 | XMIU3N 3.3 | tt | 1.2, 5.3 | 4.16 | 1.23 |
| | | | | | ff | −11.3, −7.7 | 9.24 | 1.14 |
| 20 | W 9 L 0.15 | W 2 L 0.7 | 2, 4 | XMIU3N 2.2 | tt | −2.2, −0.3 | 1.75 | 0.93 |
| | | | | | ss | 4.8, 0.0 | 3.40 | 0.39 |
| | | | | | ff | −14.4, −15.6 | 18.8 | 1.33 |
| 21 | W 9 L 0.15 | W 2 L 0.7 | 4, 8 | XMIU3N 4.4 | tt | 4.5, 6.5 | 7.55 | 0.98 |
| | | | | | ss | −0.4, 2.9 | 6.20 | 0.89 |
| | | | | | ff | −2.5, −2.6 | 3.86 | 0.76 |
| 22 | W 5 L 0.15 | W 1.4 L 0.5 | 2, 4 | XMIU3N 2.2 | tt | 0.1, −1.1 | 1.77 | 0.27 |
| | | | | | ss | 0.6, −2.8 | 1.54 | 0.36 |
| | | | | | ff | −4.4, −2.7 | 3.23 | 0.23 |

Attempt 22 is the committed netlist.

## Cause
Three effects were found.

The pmos of the kit at L 0.3 has a much higher threshold than at L 0.15. With its source at 1.08 V
(upc), the gate at 0 V, the body at VDD and 80 mV across it, W 6 L 0.3 carries 1.6 µA at
tt_1v80_27 and 8.2 µA at ff_1v89_105, against 12.8 and 25.7 µA for the first W 3 L 0.15 and
11.2 and 33.3 µA for W 9 L 0.2 (dc scratch deck, schematic). Twice W and twice L therefore leaves
the UP pair barely on, and its share moves by tens of ps between corners (attempts 8 and 10).

The share at the lock point follows the difference between the two pairs' gate areas, about
17 ps per µm² from attempt 13 to attempt 20, and it does so at every corner (attempt 9). The
channel charge behind it grows with area, and the pmos and nmos overdrives move in opposite
directions between corners (VCALM is 0.818 V at ff_1v89_105 and 1.089 V at ss_1v71_n40), so the
spread of the share between corners grows with the area of both pairs. At about four times the
first area it reached 7 to 9 ps (attempt 21), and a retune that fits one corner misses another.

A retune by the strength of one chain edge (XMIU3N wider or XMID2P narrower) moves the share by
different amounts at each corner, because it works through an edge rate that the corner sets.
Slow stages add to this: with the stages at twice their first size under four times the gate load
the share at ff_1v89_105 fell by about 13 ps against tt_1v80_27 (attempt 20), and with the stages
at four times, as the load, by 7 to 9 ps (attempt 21). The pmos at W 12 L 0.15 also made the
pulses non-linear, by up to 8.7 ps from the lock share at ±50 and ±300 ps (attempt 9).

## Fix
Both pairs have about twice their first gate area and nearly equal areas: XMSUP and XMSUD W 5
L 0.15 (0.75 µm²), XMSDN and XMSDD lvt W 1.4 L 0.5 (0.70 µm²). The stages up1 to up4 and dn1 to
dn3 are twice their first width (nmos W 2, pmos W 4), as their gate load is, and XMIU3N is twice
its first width (2.2 µm), so the UP and DN windows keep the ratio that was tuned before. The enable
gates and the stages upe and dne keep their size, so the phase detector sees the same load. The
shares, extra charge and enable time are those of attempt 22.

The share at the window ends moved with the larger switches: at 0.7 and 1.3 V it is −19.0 and
27.6 ps at tt_1v80_27, −17.2 and 3.0 ps at ss_1v71_n40, and −23.4 and 53.3 ps at ff_1v89_105,
against −11.1 and 12.7 ps at tt_1v80_27 and 32.7 ps at 1.3 V at ff_1v89_105 before. No row
judges the window ends.
