# DTC: capacitor array layout

The DTC's capacitors are drawn by `draw_array` in its own section of the layout script. The block is
109.04 um wide and 44.74 um tall (4878 um²), with its right edge at x = 0 and its bottom at y = 0.
It holds the 127 DAC units (cap_mim_m3_1, W = L = 2.09), C0 (W = L = 33), Cf (W = L = 6.8) and the
two sense capacitors Cs1 and Cs2 (W = L = 7.1, each at the gap side of an 8.1 um slot kept from
their first size), each as one device, exactly as in the DTC netlist.

## Floorplan

C0 stands at the left. The DAC array fills the middle, and Cf, Cs1 and Cs2 are stacked at the right
edge on one VSS plate, Cf lowest so that the ramp pin is close to the transistors. Cs1 and Cs2 are
mirror images about the middle of the 1.2 um gap between them, with their pins beside that gap. Seven met3 bit
buses run in a channel under the array and fan out to the pin pitch at the right edge. The vcap
bus runs in met4 along the top.

The DAC is an inner grid of 16 columns by 8 rows inside a full ring of dummy units. Every unit has
its own capacitor, so each takes its own mismatch draw. Every unit pairs with its point mirror
about the array centre. Bit 6 takes one colour of the checkerboard. The other colour's pairs are
ranked by distance from the centre and dealt to bits 5 to 1 in ruler order, so each bit spreads
over every radius. Bit 0 sits next to the centre and its mirror is the spare dummy (S). Every
bit's centroid is the array centre, and the mean squared distance from it is 26.5 to 27.8 grid
steps squared for bits 2 to 6 (22.5 for bit 1). The map, top row first, D for a dummy:

```
D D D D D D D D D D D D D D D D D D
D 5 6 5 6 5 6 5 6 4 6 4 6 5 6 5 6 D
D 6 4 6 4 6 2 6 3 6 5 6 5 6 4 6 4 D
D 5 6 3 6 3 6 5 6 4 6 4 6 1 6 5 6 D
D 6 2 6 5 6 5 6 0 6 5 6 5 6 5 6 3 D
D 3 6 5 6 5 6 5 6 S 6 5 6 5 6 2 6 D
D 6 5 6 1 6 4 6 4 6 5 6 3 6 3 6 5 D
D 4 6 4 6 5 6 5 6 3 6 2 6 4 6 4 6 D
D 6 5 6 5 6 4 6 4 6 5 6 5 6 5 6 5 D
D D D D D D D D D D D D D D D D D D
```

The unit pitch is 3.61 um across and 3.85 um up. Magic requires 1.34 um from a capm to any met3
that is not its own plate, and that gap sets both pitches. Each bottom plate is its own met3
island with a 0.42 um tab under the capm. The tab carries the via2 to the unit's bit line, because
via2 must keep 0.14 um from capm. Every dummy has both plates on VSS. Its top plate comes down by
via3 to its own tab, and the ring's islands are joined in met3 into one VSS plate with C0's and the
right-hand capacitors' plates.

## Wiring

| net | layer | route |
|---|---|---|
| bottom0 .. bottom6 | met2, met3 | one met2 line per bit present in a column, under the islands, down to the bit's met3 bus |
| vcap | met4 | a strap in every column gap, each unit joined to the strap on its left, straps to the top bus |
| ramp | met4, met3 | a met4 strip from the capacitor straight to its pin |
| sc1, sc2 | met4, met3 | a met4 strip along the capacitor's edge next to the gap, then a short met4 jog to the pin |
| VSS | met3 | dummy ring, C0 plate and the right-hand plate, one piece |

A column holds at most 4 bit lines, kept to the middle of the island so that they stay away from
the vcap straps. The vcap straps run in the column gaps and the bit lines under the islands, so
the two never cross inside the array. The vcap bus and the bit buses are at opposite ends.

Magic counts met4 over a capm as met4 to met3 capacitance, although the top plate lies between
them. Met4 therefore covers only what the top-plate vias need: two via3 per unit on a 0.4 um
stub, one row of via3 along C0's top edge with one down its middle, and three via3 near the pin
side of Cf, Cs1 and Cs2.

## Pins

All pins are met3 rectangles touching x = 0, 0.5 um wide in x.

| net | y (um) |
|---|---|
| bottom0 .. bottom6 | 1.5 k to 1.5 k + 0.5 for bit k |
| VSS | 10.76 to 11.26 |
| ramp | 12.26 to 12.86 |
| sc1 | 26.6 to 27.2 |
| sc2 | 28.0 to 28.6 |
| vcap | 43.74 to 44.34 |

The ramp pin has VSS met3 0.4 um below and above it, the lower piece being the VSS pin's own
finger. The sc1 and sc2 pins are 1.4 um apart, as far as their tracks in the strip, so the two met2
drops from pin to track are equally long. Each has its three via3 0.9 um inside its capacitor's
edge next to the gap, the two rows mirrored about the gap's middle.

## DRC and LVS failures

The first layout passed DRC and LVS. One failure came later, when the bit bus channel was narrowed
to a 0.8 um pitch with a fan-out at the pins. The right-hand VSS plate was still placed at the
array's bottom row, which had moved down into the fan-out. LVS shorted bottom5, bottom6, ramp and
VSS, and DRC reported met3 spacing (KLayout m3.2 and m3.3cd, Magic met3.2, met3.3c and met3.3d) at
the fan-out. The plate now has its own height, 10.9 um for the bottom of Cf's capm, 1.4 um above the
top of the fan-out.

## Extraction

The figures of this section were taken before Cs1 and Cs2 were swapped and mirrored, with Cs2 below
Cs1 and each pin 0.6 um above its capacitor's lower edge. The present array has been checked only
as part of the whole DTC (DTC: layout, Size and checks).

Drawn that way, drc, lvs and pex passed in a configuration of kind analog holding this cell alone
(corners tt_1v80_27, ss_1v71_n40 and ff_1v89_105, 6.7 s wall for the run, extraction at no
corner). LVS matched 131 devices and 12 ports. `signoff extract` (2.1 s) kept one device per unit, none merged and no
multiplier, and listed the 53 dummies as VSS to VSS capacitors. The wiring figure was 413.3 fF, most
of it between bit nets and from bit nets to the substrate.

Wiring capacitance on vcap and ramp from the extracted layout (Magic, capacitance only):

| net | to | fF |
|---|---|---|
| vcap | VSS | 31.4 |
| vcap | substrate | 17.4 |
| vcap | bottom0 .. bottom6 | 52.4 |
| vcap | total | 101.2 |
| ramp | VSS | 0.51 |
| ramp | substrate | 0.19 |
| ramp | sc2 | 0.04 |
| ramp | total | 0.75 |

The block has no substrate tap, so Magic leaves the substrate on a node of its own. In the DTC the
substrate is VSS.

The vcap to bottom capacitance per unit is 0.46 fF for bits 0 to 3, 0.42 fF for bit 4 and
0.40 to 0.41 fF for bits 5 and 6, which raises every unit by about 4% of its 10 fF in the extracted
netlist. The low bits' lines pass under more capacitors of other bits per unit. Magic takes the
region under a capm as the top plate's own met3 and couples it to the met2 beneath, although the
bottom plate lies between them, which would account for the spread. The difference, 0.06 fF, is
0.6% of a unit.

The first drawing had met4 over the whole of C0, a 1.69 um met4 band over every row of units and
met4 over the whole of Cf, Cs1 and Cs2. It gave 538.0 fF of wiring, 121.2 fF from vcap to VSS,
0.71 to 0.78 fF from vcap to each unit's bottom plate and 4.9 fF from ramp to VSS. A single 33 um
capacitor on its own gave 92.5 fF from top plate to VSS with met4 over its whole area and 5.4 fF
with one met4 strip across it, which showed where the capacitance came from.
