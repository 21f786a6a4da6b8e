# DTC: from schematic to extracted layout

The first extracted DTC was neither monotonic nor settled. Four faults were found and mended in
turn, each by a measurement on the `dtc` code sweep and the `dtc_hold` bench at tt_1v80_27
(nominal, `signoff sim`, extracted layout unless marked schematic).

| step | range (ns) | LSB (ps) | smallest step (ps) | INL (LSB) | odd/even at 127 (ps) | start (cycles) | code-127 edge (ns) |
|---|---|---|---|---|---|---|---|
| schematic, first sizes | 2.291 | 18.03 | 15.05 | 0.23 | 0.19 | 12 | 3.65 |
| first drawing | 2.017 | 15.65 | −53.7 | 7.12 | | | |
| reference pair matched (Cs1 and Cs2 equal to 0.001 fF) | 2.343 | 18.82 | −28.1 | 2.71 | does not settle, about 19 | | 5.42 |
| drivers of the long nets sized for their wiring | 2.209 | 17.50 | −29.3 | 2.45 | 4.30 | 17 | 4.95 |
| and the delay chains at four times minimum | 2.216 | 17.58 | −31.4 | 3.01 | 3.33 | 17 | 4.83 |
| selects drawn as a full mirror image (dropped) | 2.130 | 17.23 | −89.4 | 4.60 | 59.9 | 17 | 4.78 |
| input buffers doubled (dropped) | 2.209 | 17.53 | −30.3 | 2.91 | 4.07 | 17 | 4.76 |
| keeper on each code latch | 2.198 | 17.42 | −24.8 | 2.47 | | | |
| and the code lines kept off the quiet nets | 1.914 | 15.28 | −22.4 | 1.74 | 38.0 | 20 | 4.51 |
| and the sense capacitors at 7.1 µm, the amplifier nets on the low tracks | 2.270 | 17.83 | 13.46 | 0.82 | 4.28 | 23 | 4.92 |

**Slow sequence.** The delay chain from `early` to `late`, the sample window chain and the select
drivers were minimum-size inverters, sized against gate loads alone. The layout gives each stage's
node about 12 fF of wiring and the nets that fan out along the strip 50 to 100 fF (late_b 96,
release 79, late 78, charge_b 74, in_b 69, sample 68, late13 66, toggle 64, mid 56). Read at
mid-supply after the rise of REF, `mid` moved at 1.17 against 0.27 ns on the schematic, `late` at
2.04 against 0.45 ns and `late13` at 4.48 against 0.83 ns. The drivers of the long nets (in_b,
mid, late_b, late, late13, toggle, toggle_b, sample, charge, charge_b, park, join_b) are now two to
four times wider and every stage of the two chains is four times minimum, so a stage's wiring is a
small part of its load. On the schematic the timing is unchanged, since each stage drives a stage
scaled by the same factor (code-127 edge 3.65 ns, odd and even 0.22 ps, start 10 cycles).

**Floating code latches.** A run holding codes 24 to 40 three cycles each gave the same errors as
the sweep, so they were static: bit 0 weighed about 35 to 40 ps and bit 1 about 26 ps against 17.6
and 35. The code latch was a clocked inverter, so while shut its output `code_b` floated with 15 to
17 fF of wiring, 3 to 4 fF of it to its own bottom plate, 3.2 fF to late_b, 1.8 fF to late and
1.4 fF to release, and each edge of those lines moved it by a few hundred millivolts into the bit
driver's threshold. Each latch now has a clocked keeper that holds `code_b` while late is low.

**Code lines beside quiet nets.** The bottom plates of the bits at zero switch during the ramp,
and with the bottom tracks running past the reference cluster every quiet net took 0.3 to 1.2 fF
from them (tail 0.93 from bottom0 alone). A femtocoulomb into ramp or tail during the ramp moves
the delay by about 20 ps, and one into gate, sense, held or vref moves the discharge current. The
layout now strands the bottom nets in lanes under the block, straps the inner nodes of the series
stacks inside their rows, and carries the quiet nets past the drivers in met4 over a VSS plate;
every quiet net takes under 0.1 fF from the code lines. Bits 1 to 6 then fit a binary weighting to
5.4 ps rms.

**Toggle lines beside the amplifier.** With the code lines gone the delay alternated by 38 ps
between odd and even cycles. The toggle line ran beside vref for 6.5 fF and toggle_b beside src_a
for 3.2 fF, so the amplifier's reference and source moved in opposite directions on alternate
cycles. vref, src_a, src_b and mirror now take the low tracks with the other quiet nets, and the
alternation is 4.28 ps.

**Sense capacitor wiring.** The layout adds about 65 fF of wiring to each sense capacitor, which
the reference loop discharges with it, so the current rose and the range fell to 1.914 ns. Cs1
and Cs2 are now 7.1 µm (106 fF), so that capacitor and wiring together come near the 171 fF that
the matched-pair drawing presented (138 fF and 33.5 fF of wiring), and the range is 2.270 ns.

Two of the project's own rows remain open on the extracted layout at tt: the odd and even
difference (4.28 against 3 ps) and the start-up (23 against 22 cycles), both in `signoff/pending`.
