# Loop filter and calibration voltages

The loop filter is a passive second-order network on VCTRL. The same block makes the three calibration voltages from a replica of the ring's lvt thresholds, buffers VCAL mid onto the VCALM port for the charge pump, and drives VCTRL and the C1 node during calibration. The netlist is `spice/loopfilter.spice` and its testbench is `benches/loopfilter.sp` (bench `loopfilter`).

## Ports

| port | direction | function |
|---|---|---|
| VCTRL | inout | filter voltage, pump output and regulator input |
| CAL_EN | in | high connects the calibration buffer to VCTRL and the C1 node |
| S0, S1 | in | select {S1,S0}: 00 and 11 mid, 01 low, 10 high |
| VCALM | out | VCAL mid, buffered, current reference of the pump |
| IBLDO | in | bias line (gate of a 10 µA nfet_01v8 W=4 L=2 diode), no DC load |
| VDD, VSS | supply | |

## Filter

R is one res_high_po resistor (w 1.41, l 20.5) from VCTRL to the C1 node `vc1`. C1 is eight cap_mim_m3_1 units of 84.25 × 84.25 µm, and the drawn C2 is one unit of 32.6 × 32.6 µm from VCTRL to VSS. C2 is drawn smaller than C1/50 so that C2 with the parasitics of VCTRL is C1/50 (2.28 pF at tt_1v80_27). The zero, 1/(2π R C1) = 279 kHz, is that of the first filter (10 kΩ, 57 pF). Half the resistance lets the loop run at twice the pump current for the same bandwidth, which halves each charge share of the static phase error and makes a trim step 1 µA in about 18.

The parasitics of VCTRL were read from the imaginary part of the admittance at 2 and 20 MHz in a scratch AC deck at tt_1v80_27 (schematic), with the bias block, the pump enabled at trim 10 with UP and DN low, the regulator driving 350 Ω and this block, each joined to VCTRL through its own 0 V source. The two frequencies agree within 3 fF. The pump's replica buffer input follows VCTRL with its tail node, so it adds far less than its gate area would suggest.

| VCTRL parasitic | fF |
|---|---|
| pump output, replica buffer input and switch junctions | 57 |
| regulator input | 30 |
| wire, as in the top level | 25 |
| this block (switch junctions, resistor head) | 23 |
| total | 136 |

At ss_1v71_n40 the pump and regulator add 57 and 30 fF, and at ff_1v89_105 80 and 39 fF, so C1/C2 is about 50.3 and 48.8 there.

| value (kit models) | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|
| R, kΩ | 5.00 | 5.49 | 4.49 |
| C1, pF | 114.0 | 127.4 | 101.2 |
| C2 drawn, pF | 2.15 | 2.41 | 1.90 |
| zero, kHz | 279 | 228 | 350 |

## Calibration voltages

An nfet_01v8_lvt and a pfet_01v8_lvt at the ring's length (L = 0.35 µm) are diode-connected at 2.5 µA. The nfet is at 167 nA per square. The pfet is twice as wide, as it is in the ring, with its body at its source. Each replica voltage is lifted by about 0.6 V by a matched lvt pfet follower, and the two go to the gates of two parallel devices on one side of an nfet_01v8_lvt pair. The larger one takes the tail current, so the feedback side settles on the larger threshold. The side widths are 7 and 10 µm, which splits the error of this soft maximum to about −12 mV when one replica dominates and +12 mV when the two are equal.

The pair drives a pfet_01v8_lvt source into a ladder of 29 equal res_high_po units (4.3 kΩ each, about 125 kΩ). The feedback tap is 13 units up, VCAL low is at 21 units (node `vcall`), mid at 25 (`vcalmid`) and high at 29 (`vcalh`). VCAL low and high are therefore 21/25 = 0.84 and 29/25 = 1.16 of mid, set by the ladder alone, and VCAL mid is 25/13 = 1.92 of the larger threshold. A fixed ratio was chosen over a fixed 0.5 V step because the replica thresholds spread only 0.13 V over the corners. A fixed step gives about 0.93 V at ff_1v89_105, while the ratio lands at 1.09, 0.94 and 0.81 V.

VCALM is `vcalmid` through a two-stage buffer (lvt nfet pair, pfet_01v8_lvt source, 10 µA pull-down, Miller compensation with a nulling resistor). It sources the pump's resistor. The bench loads it with 50 kΩ, and its phase margin is above 60° from 50 kΩ to 1 MΩ (scratch AC runs, schematic).

## Calibration switch

A mux of small lvt transmission gates selects `vcall`, `vcalmid` or `vcalh` onto the input of a unity-gain buffer. The buffer has an lvt nfet input pair (20 µA tail) and a class AB output stage with a floating control pair, whose quiescent current of 20 µA is set by two diode stacks. The output can source or sink about 1 mA at ss_1v71_n40 (read from a device sweep). The buffer drives VCTRL through an lvt transmission gate (W 20 µm each) and the C1 node through a 600 Ω res_high_po resistor and a wider gate (W 40 µm each). The resistor keeps the 114 pF of C1 from making the buffer a double integrator. The buffer stays on with CAL_EN low, so a select change or CAL_EN edge needs no start-up.

With CAL_EN low the switches sit with their gates at the rails and their channels at least 0.4 V beyond cut-off over the whole control window, so only junction leakage remains.

## Results

All figures are schematic, from `signoff sim signoff/regstrobe.toml loopfilter --corner ...` with the bias block supplying IBLDO. The bench starts with VCTRL and the C1 node at 0 V, steps the selection through every transition, releases CAL_EN at VCAL high and then moves the buffer to VCAL low, so the open switches hold 0.32 VCALM. Settling is to within 5 mV of the level 0.95 µs after the change. Drive resistance is the static step of the node for 20 µA injected into it.

| figure | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|
| VCAL low, V | 0.791 | 0.913 | 0.681 |
| VCAL mid (VCALM port), V | 0.942 | 1.087 | 0.812 |
| VCAL high, V | 1.092 | 1.261 | 0.941 |
| low / mid | 0.840 | 0.840 | 0.839 |
| high / mid | 1.160 | 1.160 | 1.158 |
| nfet_01v8_lvt replica, V | 0.504 | 0.569 | 0.437 |
| pfet_01v8_lvt replica, V | 0.316 | 0.526 | 0.116 |
| VCTRL minus target (low, mid, high), mV | 1.5, 1.4, 1.6 | 2.0, 2.5, 2.3 | 2.2, 1.2, 2.4 |
| settling, CAL_EN rise from 0 V, ns | 141 | 316 | 75 |
| settling, worst select change, ns | 106 | 201 | 53 |
| settling, CAL_EN rise from VCAL high to low, ns | 62 | 193 | 45 |
| VCTRL step at CAL_EN fall, mV | −0.05 | 0.15 | −0.43 |
| VCTRL drift over 1 µs, CAL_EN low, µV | 0 | 0 | −1.2 |
| drive resistance at VCTRL, Ω | 193 | 496 | 190 |
| drive resistance at the C1 node, Ω | 638 | 832 | 594 |
| supply current with a 50 kΩ VCALM load, µA | 114 | 98 | 136 |
| of which the VCALM load, µA | 18.8 | 19.8 | 18.1 |
| power, µW | 206 | 167 | 257 |

With C1 at 114 pF, VCTRL settles only when C1 is within about 50 mV of the target, because R is
ten times the VCTRL switch. The C1 path (600 Ω and the switch, about 0.9 kΩ at ss_1v71_n40) then
sets the time, so the first enable from 0 V takes 316 ns at ss_1v71_n40, just over the 0.3 µs
that band search allows before its count. Every later change settles within 0.21 µs.

The supply current is the same with CAL_EN high or low. The drift resolution is about 1 µV, set by the simulator tolerances. The ratios at the VCALM port include the VCALM buffer's offset (2 mV at ff_1v89_105). The ladder taps themselves are exact ratios.

The phase margin of the calibration buffer is 59 to 70° driving the filter and 49 to 51° with CAL_EN low (no load), and that of the ladder driver is 66 to 69°. These were read from scratch AC runs at the three corners with the first filter (10 kΩ, 57 pF, 1 pF), schematic, and have not been repeated with the present one.

The same bench was also run at crossings outside CI with the first filter (scratch decks, schematic). VCAL high stays at or below 1.285 V (ss with res and cap low, and fs, both at −40 °C and 1.71 V) and VCAL low at or above 0.662 V (ff at 105 °C with res and cap high). Settling stays under 135 ns at ss 1.71 V 105 °C, ff 1.71 V 105 °C, ff 1.89 V −40 °C, ss with res and cap low, ff with res and cap high, and fs and sf at 27 °C. At sf 27 °C the two replicas are within 12 mV of each other.

## Not covered

This bench runs no mismatch. Mismatch adds to VCAL mid through the replicas, the followers and the pair, multiplied by 1.92. In the 30 mismatch samples of the pump bench at tt_1v80_27 (schematic) VCALM had a sigma of 19 mV (0.907 to 1.006 V). Noise was not simulated. The bench loads VCTRL with 120 fF of MIM for the pump, the regulator and the wire (113 fF read from their netlists, above) and VCALM with 50 kΩ.
