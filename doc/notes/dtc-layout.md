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
| ramp | load bank, XMclra, XMthn, XMthp, XMrun |
| gate capacitors | XMcref, XMcgate, in the row below the VSS rail |
| vcap | XMjoin, XMpren, XMpre, XMclrb, XMpark, XMbuf1n/p, XMbuf2n/p |
| reference pair | XMpk1a to XMpk1h, XMcon1, XMcop1, XMrca1 to XMrcc1, XMsma1, XMsmb1, then their mirror image for pair 2 |
| reference loop | XMhold and XMalvc (below the rail), the resistors (below the rail), XMhsn/p, XMina/b, XMsense, XMdgn/p, XMpbw, XMdis, XMmira/b, XMtaila/b, XMbias, XMbiasd, XMclpa/b, the alive logic, the preset |
| phases | input buffer, delay chain, join, run, park, charge and release gates |
| bit drivers | XMdrv and XMlat of bits 0 to 6 |
| logic | toggle, sample window, armed and first |

The reference pair and its loop sit next to the vcap devices, so sc1 and sc2 stay short and held,
sense and gate stay within 33, 33 and 53 um. The pair-2 half (XMpk2a to XMpk2h, XMcon2, XMcop2, XMrca2
to XMrcc2, XMsma2, XMsmb2) is the exact mirror image of the pair-1 half about one vertical axis.
Each device is reflected with its source and drain columns swapped, so every net of pair 1 has
its pair-2 partner at the mirrored x. The axis is the first one to the right of pair 1 at which
the mirrored devices clear every stub and row already placed.

The channel is stacked bottom first. A net lies above every net of a lower band whose x span it
overlaps, since only those can have stubs at one x. Elsewhere tracks are reused.

| tracks | nets |
|---|---|
| 0 to 2 | VSS, ramp, VSS, over the whole strip |
| 3 to 6 | sc1, VSS, sc2, VSS, from the array pins to the end of the pair block |
| 7 to 9 | sense, held, gate (band 0, above the pair block's tracks where they overlap) |
| 3 to 11 | nets with stubs from the nmos row only (band 1), where free |
| 3 to 40 | nets with stubs from both rows (band 2); vcap lies above every band-2 net it meets |
| 29 to 42 | nets with stubs from the pmos row only (band 3) |

The drawing uses 43 tracks. The ramp keeps 0.63 um to the VSS tracks either side of it (0.33 um
between other tracks), so no clock-like net runs beside it, and a stub of the other row keeps an
empty column from any ramp stub. The pmos stubs of sc1, sc2, sense, held and gate run down
across the channel, so the placement keeps every nmos stub a column away from them. An nfet and a
pfet that follow each other with the same gate and compatible terminals (an inverter) share
their columns.

The load bank's source and drain are joined under each device in li1, and the fingers of each
group are joined in li1 at their gates and diffusions, so each group has one ramp stub and one L
stub. Devices wider than 4 um are drawn as equal fingers (XMpre 5 × 4 um, XMcgate 3 × 3.665 um,
XMcref 3 × 3.335 um, XMdrv5a/b and XMdrv6a/b two fingers). `m` is drawn as separate devices.

The gate capacitors whose source and drain are both VSS (XMcgate, XMcref, XMhold, XMalvc) sit in
the row below the VSS rail. Only the first finger of each has a gate stub, through a column left
free in the nmos row, and the later fingers join its gate contact in li1 below the row. XMcref
and XMcgate come right after the ramp's devices (x = 37.8 to 91.0), under the vcap devices and
the pair block, and XMhold and XMalvc follow them under the start of the loop, so the rest of the
row is free for the resistors.

The poly resistors reach right from their slot in the loop (x = 97.6) under the nmos row. Their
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
crosses the other net's track or a shield.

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

The block is 413.52 um by 48.40 um, 20014 um², of which the array takes 109.04 um of the width.
The strip is 3.66 um taller than the array because of the channel's 43 tracks. The strip drawn
without the array (`--strip`) covers 14363 um².

Drawn from the script as committed with this note, `signoff run signoff/dtc.toml --only
drc,lvs,pex` (corners tt 1.8 V 27 °C, ss 1.71 V −40 °C with res and cap high, ff 1.89 V 105 °C
with res and cap low) passed drc (KLayout deck and Magic), lvs and pex in 7.8 s wall and 13.6 s
user CPU. LVS matched 262 devices and 138 nets after merging. The extracted netlist holds 446
devices: 184 cap_mim_m3_1 (53 of them dummies), 141 nfet_01v8, 110 pfet_01v8, 7 pfet_01v8_lvt,
2 res_high_po_0p35 and 2 res_xhigh_po_0p35.

## Wiring capacitance

From the same layout, `signoff extract signoff/dtc.toml dtc` (Magic, capacitance only, no corner,
2.8 s wall), each figure the sum of every wiring capacitor touching the net. The earlier drawing
is the one before the reference cluster (loop devices spread along the strip, Cs2 below Cs1).

| net | earlier drawing (fF) | this drawing (fF) |
|---|---|---|
| sc1 | 45.6 | 33.54 |
| sc2 | 49.0 | 33.54 |
| held | 85.4 | 25.7 |
| sense | 55.5 | 33.7 |
| gate | 105.5 | 45.2 |
| vref | 81.3 | 43.5 |
| alive | 58.0 | 23.5 |
| ramp | 29.7 | 29.4 |
| vcap | 135.6 | 126.9 |
| bottom6 | 213.6 | 235.4 |
| bottom5 | 172.0 | 197.5 |
| late | 106.5 | 77.8 |
| release | 90.7 | 79.2 |
| all wiring | 2152 in 2062 capacitors | 2344 in 2222 capacitors |

The matched nets of the two halves of the pair block, same run:

| nets | fF | difference (fF) |
|---|---|---|
| sc1, sc2 | 33.543, 33.544 | 0.001 |
| sm1, sm2 | 6.198, 5.942 | 0.256 |
| pick1_d, pick2_d | 26.578, 27.244 | 0.666 |
| pick1_b, pick2_b | 21.553, 21.460 | 0.093 |

sc1 and sc2 are equal only because their remaining differences cancel. sc1 has 0.37 fF more to
VSS and 0.42 fF more to gate, whose stub from XMcgate stands under pair 1's half. sc2 has more to
the select nets and to held and sense, whose tracks start inside pair 1 and cover all of pair 2. The pair-specific nets other than sc1 and sc2 lie on tracks of their own
height, so their stubs differ in length and in neighbours. held, sense and gate are still above
the 10, 20 and 40 fF they should carry. Each crosses a channel of 43 tracks, and every one of its
pmos stubs runs most of that height beside other stubs.

The bottom nets are longer than before, since the bit drivers now stand beyond the reference
cluster and the phase logic, and they account for most of the rise in the total.

Wiring on ramp and vcap, same run:

| net | to | fF |
|---|---|---|
| ramp | VSS (substrate included) | 13.9 |
| ramp | fire | 4.2 |
| ramp | L0 to L3 | 5.4 |
| ramp | join_b | 1.9 |
| ramp | total | 29.4 |
| vcap | VSS (substrate included) | 54.5 |
| vcap | bottom0 to bottom6 | 52.9 |
| vcap | charge_b | 10.6 |
| vcap | total | 126.9 |

Against Cf (95 fF) the ramp's wiring is a large fixed part of the ramp capacitance and must be
carried into the DTC's extracted runs. Most of the ramp's share is its track and the stubs that
run beside it. vcap lies on the highest track it needs, next to the pmos row that holds XMpre and
XMjoin, which keeps those stubs short beside XMpre's gate stubs. An intermediate drawing gave
137.6 fF with vcap on a low track and 116.0 fF once it was moved up (extraction as above).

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
