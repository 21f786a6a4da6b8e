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

Every device terminal has a met2 stub at its own x that runs to its net's met3 track in the
channel, with a via2 where they meet. A source or drain on its own row's supply goes straight to
the rail in li1 and has no stub. The two rows are placed side by side in the order of function,
each at its own pace, and an nmos stub and a pmos stub may share an x only where their tracks keep
them apart in height. The channel is therefore stacked in bands, bottom first:

| band | tracks | nets |
|---|---|---|
| 0 | 0 to 2 | VSS, ramp, VSS |
| 1 | 3 to 4 | nets with stubs from the nmos row only |
| 2 | 5 to 31 | nets with stubs from both rows |
| 3 | 32 to 33 | nets with stubs from the pmos row only |

Tracks within a band are packed left edge first. The ramp keeps 0.63 um to the VSS tracks either
side of it (0.33 um between other tracks), so no clock-like net runs beside it, and a stub of the
other row keeps an empty column from any ramp stub. An nfet and a pfet that follow each other with
the same gate and compatible terminals (an inverter) share their columns.

The ramp's devices come first at the left end (the load bank, XMthn, XMthp, XMclra, XMrun), then
XMjoin, XMpren and XMpre, then the bit drivers and latches, the switched-capacitor reference, the
phase logic, the toggle and sample logic, the start-up preset and the error amplifier. The load
bank's source and drain are joined under each device in li1, and the fingers of each group are
joined in li1 at their gates and diffusions, so each group has one ramp stub and one L stub.

Devices wider than 4 um are drawn as equal fingers (XMpre 5 × 4 um, XMcgate 3 × 3.665 um, XMcref 3
× 3.335 um, XMdrv5a/b and XMdrv6a/b two fingers). `m` is drawn as separate devices. The nmos row is
the longer of the two, so the gate capacitors whose source and drain are both VSS (XMcgate, XMcref,
XMalvc, XMhold, 58 um of row between them) sit in a row of their own below the VSS rail at the
left, and their gate stubs pass through columns left free in the nmos row.

The poly resistors lie below the VSS rail further right. XRD (res_high_po_0p35, rpm) is two 200 um
segments joined in li1 at the far end. XR1 (66 um) and XR2 (33 um, res_xhigh_po_0p35, urpm) are
one poly strip with a shared vref head between them. Each segment has the 2 um poly contact head
of the kit's cell at each end, the poly-resistor marker (66/13) over its body only, and psdm and
npc over all of it. Magic reads poly under rpm, the marker, psdm and npc (and no urpm) as xhrpoly,
and poly under urpm, the marker and npc (and no rpm) as uhrpoly. Poly inside rpm or urpm but
outside the marker becomes the contact head, grown 0.08 um into the body, and the extracted
length is the body plus 0.16 um, so the marker is drawn exactly as long as the netlist's L. The
extracted netlist names sky130_fd_pr__res_high_po_0p35 and sky130_fd_pr__res_xhigh_po_0p35, and
netgen merges the two XRD segments of 200 um in series.

The array's pins meet the strip in an 8 um zone at x = 0 to 8. The strip is placed in height so
that the ramp track lies at the ramp pin's height and runs straight into it. The array's VSS pin
joins the lower VSS track in met3. Every other pin goes out in met3 to a met2 column of its own,
which runs to the net's track. sc1 and sc2 enter within the channel's height, so they take the
columns nearest the array.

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

The block is 415.46 um by 44.74 um, 18587 um², of which the array takes 109.04 um of the width.
The strip drawn without the array, checked against the netlist with the capacitors taken out and
their nets made ports, covers 12572 um².

Drawn from the script as committed with this note, a `signoff run` of a configuration of kind
analog holding the DTC alone (corners tt 1.8 V 27 °C, ss 1.71 V −40 °C with res and cap high,
ff 1.89 V 105 °C with res and cap low) passed drc (KLayout deck and Magic), lvs and pex in
10.1 s wall and 16.5 s user CPU. LVS matched 262 devices and 138 nets after merging. The extracted
netlist holds 446 devices: 184 cap_mim_m3_1 (53 of them dummies), 141 nfet_01v8, 110 pfet_01v8,
7 pfet_01v8_lvt, 2 res_high_po_0p35 and 2 res_xhigh_po_0p35. The wiring figure is 2152 fF.

## Wiring capacitance on ramp and vcap

From the same layout, `signoff extract` (Magic, capacitance only, no corner), summed over every
wiring capacitor on the net:

| net | to | fF |
|---|---|---|
| ramp | VSS (substrate included) | 13.8 |
| ramp | fire | 3.1 |
| ramp | L0 to L3 | 5.7 |
| ramp | join_b | 1.3 |
| ramp | total | 29.7 |
| vcap | VSS (substrate included) | 53.9 |
| vcap | bottom0 to bottom6 | 59.0 |
| vcap | charge_b | 7.0 |
| vcap | total | 135.6 |

The array alone accounts for 0.75 fF of ramp's total and 101.2 fF of vcap's (DTC: capacitor array
layout, Extraction), so the strip and its connection add about 29 fF to ramp and 34 fF to vcap.
Against Cf (95 fF) the ramp's wiring is a large fixed part of the ramp capacitance and must be
carried into the DTC's extracted runs. Most of the ramp's share is its track and the stubs that
run beside it. The same run on the drawing before these measures (vcap's devices first, two
stubs on every load finger, 0.33 um to the VSS tracks) gave 50.5 fF.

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
