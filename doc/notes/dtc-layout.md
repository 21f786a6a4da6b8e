# DTC: layout

The DTC is drawn by one gdstk script, `layout/dtc.py`, which writes top cell `dtc` to
`build/gds/dtc.gds` (or to the path given as its first argument). It reads the device list from
the `dtc` subcircuit in `spice/dtc.spice` at run time, so every transistor and resistor of the
netlist is drawn once, with its own W and L. The capacitor array is a section of the same script
and is described in the array's own note (DTC: capacitor array layout).

## Floorplan

The array stands at the left with its right edge at x = 0 and the transistor strip runs to the
right of it. The strip is one row of nmos devices above a VSS rail, a wiring channel, and one row
of pmos devices in a single nwell under a VDD rail. Both rails are met1 over a continuous tap strip
(ptap under VSS, ntap under VDD). Every nmos body is the substrate and every pmos body the nwell.
A row below the VSS rail holds the gate capacitors and the poly resistors.

Every device terminal has a met2 stub at its own x that runs to its net's met3 track in the
channel, with a via2 where they meet. A source or drain on its own row's supply goes straight to
the rail in li1 and has no stub. The two rows are placed side by side in groups, each row at its
own pace, and an nmos stub and a pmos stub may share an x only where their tracks keep them apart
in height. The groups, left to right:

| group | devices |
|---|---|
| ramp | load bank, XMclra, XMthn, XMthp, XMrun, XMdis |
| vcap | XMjoin, XMpren, XMpre, XMclrb, XMpark, XMbuf1n/p to XMbuf4n/p, XMcopyn/p |
| bottom columns | the seven columns where the bottom nets rise from their lanes |
| bit drivers | XMdrv and XMlat of bits 0 to 6 |
| gate capacitors | XMcref, XMcgate, in the row below the VSS rail |
| reference pair | XMpk1a to XMpk1h, XMcon1, XMcop1, XMrca1 to XMrcc1, XMsma1, XMsmb1, then their mirror image for pair 2 |
| reference loop | XMalvc (below the rail), the resistors (below the rail), XMhsn/p, the input switches XMhan/p, XMvan/p and XMsbn/p, XMina/b, XMsh, XMsense, XMdgn/p, XMpbw, XMmira/b, XMtaila/b, XMbias, XMbiasd, XMclpa/b, the alive logic, the preset |
| phases | input buffer, delay chain, join, run, park, charge and release gates |
| logic | toggle, sample window, armed and first, the fast-start counter and latch |

The bit drivers stand between the vcap devices and the reference pair, so no bottom net runs past
a stub of the ramp, tail or vcap devices or of the reference cluster. XMdis is placed with the
ramp devices, so tail stays within them, and gate, sc1 and sc2 are the only quiet nets that pass
the drivers (x = 62.5 to 122.7). They do so in met4 over a VSS plate (see below).

The pair-2 half (XMpk2a to XMpk2h, XMcon2, XMcop2, XMrca2
to XMrcc2, XMsma2, XMsmb2) is the exact mirror image of the pair-1 half about one vertical axis.
Each device is reflected with its source and drain columns swapped, so every net of pair 1 has
its pair-2 partner at the mirrored x. The axis is the first one to the right of pair 1 at which
the mirrored devices clear every stub and row already placed.

Every code-dependent net apart from the bottom nets stays inside the driver group. The inner
node of each two-device series stack (drvK_stack, lat_pK, lat_nK, join_stack, chgb_stack,
charge_x, run_x, alive_x, tgl_x, pick1_x, pick2_x, sample_x, armed_x, first_x, rc_a1, rc_a2, sm1,
sm2 and clr) has no stub. The two devices stand side by side in their row, each turned so that
the shared node faces its partner, and the node is joined by a met2 strap at the rail-side
contact, below the channel-side contacts where the other terminals' stubs start. The fingers of
XMdrv5 and XMdrv6 alternate (a, b, b, a), so one strap joins all four. A device with two such
nodes (XMsmpf, XMacc) keeps a stub on its second one, so sample_y and armed_y still reach the
channel. A signal port on a stack leaves the top edge after the whole stack, since its column
would cross the strap.

The bottom nets leave the array's pins in met3. bottom0 to bottom6 each run right in a lane of
its own below the block (0.6 to 4.8 um under the array's lowest pin, 0.7 um pitch), each pin going
down to its lane through a met2 column in the pin zone, and each lane rises through the lower row
and the nmos row to its track in a column reserved just ahead of the bit drivers. Those columns
are kept free in the nmos row like the gate capacitors'. The lanes pass under no device, so no
quiet stub meets them.

Over the driver group the channel's lower tracks are one met3 VSS plate from track 0 to as
many as three tracks above the highest quiet line, where those tracks are free. gate, sc1 and sc2 leave met3 through a via3 just before the
group and come back just after it. sc1 and sc2 cross in met4 at the height of their own tracks,
and gate at the height of the ramp's track, which ends before the group, with a met4 jog at each
end. Met4 VSS lines at the even tracks lie between them and are tied to the plate at both ends.
The plate is wide metal, so it keeps 0.4 um to the ends of the met3 pieces and to the track above
it. The script stops with an error if a quiet net has a stub inside the group or another net's
track runs under the plate.

The channel is stacked bottom first. A net lies above every net of a lower band whose x span it
overlaps, since only those can have stubs at one x. Elsewhere tracks are reused.

| tracks | nets |
|---|---|
| 0 to 2 | VSS, ramp, VSS (VSS over the whole strip, ramp up to its last stub) |
| 3 to 6 | sc1, VSS, sc2, VSS, from the array pins to the end of the pair block |
| 7 and up | sense, held, gate, tail, vref, src_a, src_b, mirror (band 0, above the pair block's tracks where they overlap) |
| 3 | nets with stubs from the nmos row only (band 1), where free |
| 3 to 34 | nets with stubs from both rows (band 2); vcap lies above every band-2 net it meets |
| 27 to 35 | nets with stubs from the pmos row only (band 3) |

The ramp keeps 0.63 um to the VSS tracks either side of it (0.33 um
between other tracks), so no clock-like net runs beside it, and a stub of the other row keeps an
empty column from any ramp stub. The pmos stubs of sc1, sc2, sense, held and gate run down
across the channel, so the placement keeps every nmos stub a column away from them. An nfet and a
pfet that follow each other with the same gate and compatible terminals (an inverter) share
their columns.

The load bank's source and drain are joined under each device in li1, and the fingers of each
group are joined in li1 at their gates and diffusions, so each group has one ramp stub and one L
stub. Devices wider than 4 um are drawn as equal fingers (XMpre 5 × 4 um, XMcgate 3 × 3.665 um,
XMcref 3 × 3.335 um, XMdrv5a/b, XMdrv6a/b and XMbuf4p two fingers). `m` is drawn as separate devices.

The gate capacitors whose source and drain are both VSS (XMcgate, XMcref, XMalvc) sit in
the row below the VSS rail. Only the first finger of each has a gate stub, through a column left
free in the nmos row, and the later fingers join its gate contact in li1 below the row. XMcref
and XMcgate come right after the bit drivers, under the pair block, and XMalvc follows them
under the start of the loop, so the rest of the row is free for the resistors.

The poly resistors reach right from their slot in the loop (x = 182.8) under the nmos row. Their
four stubs, like the gate capacitors', pass through columns reserved in the nmos row, so the loop's
devices are placed around them and not after them. XRD
(res_high_po_0p35, rpm) is two 200 um segments joined in li1 at the far end. XR1 (66 um) and XR2
(33 um, res_xhigh_po_0p35, urpm) are one poly strip with a shared vref head between them. Each
segment has the 2 um poly contact head of the kit's cell at each end, the poly-resistor marker
(66/13) over its body only, and psdm and npc over all of it. Magic reads poly under rpm, the
marker, psdm and npc (and no urpm) as xhrpoly, and poly under urpm, the marker and npc (and no
rpm) as uhrpoly. Poly inside rpm or urpm but outside the marker becomes the contact head, grown
0.08 um into the body, and the extracted length is the body plus 0.16 um, so the marker is drawn
exactly as long as the netlist's L. The extracted netlist names sky130_fd_pr__res_high_po_0p35
and sky130_fd_pr__res_xhigh_po_0p35, and netgen merges the two XRD segments of 200 um in series.

The array's pins meet the strip in an 8 um zone at x = 0 to 8. The strip is placed in height so
that the ramp track lies at the ramp pin's height and runs straight into it. The array's VSS pin
joins the lower VSS track in met3. Every other pin goes out in met3 to a met2 column of its own,
which runs to the net's track. sc1 and sc2 take the two columns nearest the array. Their pins are
as far apart in height as their tracks (1.4 um), so both drops are 12.64 um long. The sc2 track
starts right of the sc1 column and the VSS shields right of the sc2 column, so neither drop
crosses the other net's track or a shield. The vcap column keeps one empty column from the sc2
column, so vcap does not couple to sc2 more than to sc1. The bottom pins' columns follow.

## Ports

The signal ports leave through the top edge, each beside the first device on its net. Ports run
out to the right edge would each have held a track over the rest of the strip, twelve more
tracks in all.

| port | layer | place |
|---|---|---|
| IN, OUT, D0 to D6, L0 to L3, IBDTC | met2 | top edge, above the first device on the net |
| VDD | met1 | VDD rail, right end |
| VSS | met1 | VSS rail, right end |

## Size and checks

The block is 545.35 um by 49.73 um, 27117 um², of which the array takes 109.04 um of the width.
The bottom lanes add 4.99 um below the array's lowest pin. The gate capacitors start after the bit
drivers, which pushes the resistor block and the loop to the right, and each code latch carries
six keeper devices.

Drawn from the script as committed with this note, `signoff run signoff/dtc.toml --only
drc,lvs,pex,faults` (corners tt 1.8 V 27 °C, ss 1.71 V −40 °C with res and cap high, ff 1.89 V
105 °C with res and cap low) passed drc (KLayout deck and Magic), lvs, pex and the via fault. The
extracted netlist holds 500 devices: 184 cap_mim_m3_1 (53 of them dummies), 165 nfet_01v8,
140 pfet_01v8, 7 pfet_01v8_lvt, 2 res_high_po_0p35 and 2 res_xhigh_po_0p35.

## Coupling of the code-dependent nets

From the same layout, `signoff extract signoff/dtc.toml dtc` (Magic, capacitance only, no corner),
the coupling capacitance from the code-dependent nets (bottom0 to bottom6, code_b0 to code_b6,
D0 to D6, lat_p0 to lat_p6, lat_n0 to lat_n6, drv0_stack to drv6_stack) into each quiet net,
summed. Every quiet net must stay under 0.2 fF, since the bottom plates at 0 switch during the
ramp and every femtocoulomb injected into a quiet net then moves the delay by about 20 ps. The
earlier drawing is the one with the bit drivers beyond the reference cluster.

| quiet net | earlier drawing (fF) | this drawing (fF) | largest part |
|---|---|---|---|
| tail | 0.93 | 0.00 | bottom0 0.004 |
| ramp | 0.98 | 0.03 | bottom0 0.022 |
| sense | 1.21 | 0 | |
| sc1 | 0.88 | 0.00 | bottom0 0.003 |
| sc2 | 1.10 | 0.00 | bottom0 0.004 |
| sm1, sm2 | 0.32 | 0 | |
| held | 0.65 | 0 | |
| gate | 0.60 | 0.05 | bottom0 0.041 |
| vref | 0.97 | 0 | |
| mirror | 0.99 | 0 | |
| src_a, src_b | 0.66 | 0 | |

## Wiring capacitance

Same run, each figure the sum of every wiring capacitor touching the net.

| net | earlier drawing (fF) | this drawing (fF) |
|---|---|---|
| sc1 | 33.54 | 64.37 |
| sc2 | 33.54 | 64.15 |
| held | 25.7 | 27.6 |
| sense | 33.7 | 34.2 |
| gate | 45.2 | 82.5 |
| vref | 43.5 | 39.0 |
| alive | 23.5 | 17.5 |
| ramp | 29.4 | 27.3 |
| tail | 27.2 | 14.2 |
| vcap | 126.9 | 126.7 |
| bottom6 | 235.4 | 219.3 |
| bottom5 | 197.5 | 179.3 |
| late | 77.8 | 128.2 |
| release | 79.2 | 109.2 |
| all wiring | 2344 in 2222 capacitors | 2475 in 2020 capacitors |

sc1, sc2 and gate carry more than before because they cross the bit drivers in met4 over the VSS
plate and between met4 VSS lines. sc1 and sc2 differ by 0.22 fF, and their mutual capacitance is
1.35 fF. Cs1 and Cs2 are drawn at 7.1 um for this wiring (see the note on the DTC from schematic
to extracted layout). The pair-specific nets of the two halves:

| nets | fF |
|---|---|
| sm1, sm2 | 0.34, 0.34 |
| pick1_d, pick2_d | 25.48, 25.23 |
| pick1_b, pick2_b | 18.50, 17.38 |

Wiring on ramp and vcap, same run:

| net | to | fF |
|---|---|---|
| ramp | VSS (substrate included) | 13.9 |
| ramp | L0 to L3 | 5.4 |
| ramp | fire | 3.5 |
| ramp | join_b | 1.8 |
| ramp | total | 27.3 |
| vcap | VSS (substrate included) | 55.1 |
| vcap | bottom0 to bottom6 | 52.4 |
| vcap | charge_b | 9.6 |
| vcap | total | 126.7 |

## DRC and LVS failures

- Licon spacing and width (KLayout licon.2 and licon.3, Magic licon.1 and licon.2) on the wide
  fingers of XMcgate and XMcref. Each contact centre was rounded to the 5 nm grid on its own, so
  neighbours came out 0.335 apart. The first centre is now snapped and the rest step by 0.34.
- Met3 spacing (m3.2, met3.2) where two nets shared a track. Packing left 0.6 um between spans
  while each track runs 0.3 um past its last stub. Spans now keep 1.0 um.
- Poly contact to P-diffusion (Magic licon.9 + psdm.5a) on every pfet. A psdm band over the whole
  row covered the gate contacts, which stood 0.19 um from the diffusion. psdm is now drawn per
  device and joined across gaps under 1 um, and gate contacts stand 0.235 um from the diffusion.
- When the two rows were first placed apart, LVS shorted ramp to L1 and DRC reported via2 and met2
  spacing (via2.1a_b, via2.2, met2.2). The check looked only at the last 40 stubs of the other row,
  and stubs of one net were let a fraction of a pitch apart. Every stub of the other row is now
  checked, and stubs of one net share an x exactly or keep a full pitch.
- With the array, LVS shorted vcap, sc1 and sc2 and Magic reported met3 width near the pin columns.
  A pin's met3 reached the next column's track, since the columns were 0.6 um apart with metal
  0.3 um past each via. The columns are now 0.7 um apart with metal 0.185 um past the via, and the
  pins within the channel's height take an order in which no pin's met3 meets a track.
- rpm spacing (rpm.2) between the two XRD rows, each drawn with its own rpm 0.13 um from the other.
  One rpm now covers both rows. A via1 with no met2 on the vref head (Magic met2.5, KLayout
  m2.4_a) was left from the terminal helper. That head now has its mcon only.
- Met2 spacing (KLayout m2.2, Magic met2.2) at the third finger of XMcgate when the gate
  capacitors were first placed under the loop. The placement left out the gate stubs of the later
  fingers while the drawing still gave each finger one, so an nmos stub landed next to it. The
  later fingers now join the first in li1 and have no stub.
- When pair 2 was first drawn as the mirror of pair 1, LVS split sense, sc1 and sc2. The mirrored
  devices were added from right to left, and the pmos psdm pieces, joined to the next piece in the
  order they were listed, ran backwards and left some pfets without psdm. The pieces are now
  sorted by x before they are joined.
- LVS shorted the D ports to lat_p nodes when the stack nodes were first strapped in met2. The
  port's exit column was placed right after the first device of the latch stack and crossed the
  strap. The exit now follows the whole stack.
- LVS split sample_x, sample_y, armed_x and armed_y. XMsmpf and XMacc each sit between two stack
  nodes, and the second node overwrote the first on the device. A device now takes one stack
  node only, and the other keeps its stub.
- Met3 minimum area (KLayout m3.6, Magic met3.6) on tracks with a single stub left after the
  stacks lost theirs. Such a track now runs 0.35 um past its stub on both sides.
- Wide-metal met3 spacing (KLayout m3.3cd, Magic met3.3c and met3.3d) around the VSS plate, which
  is over 3 um tall and stood 0.33 um from the track above and 0.35 um from the ends of the
  quiet tracks. It now keeps 0.4 um to both.
- Via2 enclosure (KLayout via2.5, Magic via2.4a) where the bottom columns meet their lanes. The
  met2 column stopped 0.16 um past the via and the met3 pad 0.085 um. The column now runs 0.185 um
  past it and the pad 0.135 um.

## The amplifier's nets

vref, src_a, src_b and mirror were first left to the ordinary bands. The toggle line then ran
beside vref for 6.5 fF and toggle_b beside src_a for 3.2 fF, and the held code's delay alternated
by 38 ps between odd and even cycles (dtc_hold bench at tt, extracted). They now take the low
tracks with the other quiet nets, where vref meets toggle_b for 0.95 fF and src_a no toggle line,
and the alternation is 4.28 ps (see the note on the DTC from schematic to extracted layout).

## What the ramp's wiring does to the LSB and the range

Extraction adds 27.3 fF of wiring to the ramp node (13.8 fF of it to the VSS tracks either side,
the rest to fire, the load bank's lines, join_b and the stubs it crosses), against 95 fF of Cf,
the load bank and the threshold inverter's gates. Since the ramp discharges at a fixed current
from a start voltage set by the DAC, the LSB and the range scale with the ramp's whole
capacitance. Two runs of the extracted DTC at tt_1v80_27, each holding code 0 and then code 127
for several cycles (the `dtc` bench's deck with its code sources changed, run by hand, nominal),
one as drawn and one with every wiring capacitor on the ramp taken out, give:

| ramp wiring | code 0 (ps) | code 127 (ps) | range (ns) | LSB (ps) |
|---|---|---|---|---|
| taken out | 2294 | 4187 | 1.892 | 14.90 |
| as drawn, 27.3 fF | 2655 | 4920 | 2.264 | 17.83 |

The ramp's wiring therefore raises the LSB and the range by 19.7% and moves code 0 by 361 ps. It
is a fixed part of the ramp capacitance, but metal, not MIM, so it spreads the LSB with the
corner's wiring capacitance rather than with the MIM's.
