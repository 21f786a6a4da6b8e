# Output buffer

The output buffer turns the ring node (0 to VREG) into a 0 to VDD clock for CLK_OUT and the divider.
IN drives a 72 fF MIM capacitor, and the coupled node is held at the trip point of the first stage
by a diode-connected replica through a 45 kOhm res_xhigh_po resistor. Because the input is ac
coupled, no VREG level is ever compared with a VDD threshold, so the buffer works the same anywhere
in the 0.6 to 1.3 V window and cannot fight itself at high VDD − VREG. VREG only drives the gate of
the stop detector.

The first two stages are lvt devices at L 0.35 with equal n and p widths, the same ratio as the
replica, so both slice at the replica's trip point and the duty cycle follows the input's. The
bias corner is near 50 MHz, which lets the bias follow 10 MHz supply ripple with little lag. Two
regular-threshold inverters (n 4, p 14 and n 12, p 30) drive the 200 fF pin, 30 fF of wire and
the divider. The buffer is non-inverting.

## Stopped ring

Without a stop state the coupled node would sit at the trip point whenever the ring stops, and the
replica and first stages would draw class-A current. A stop detector prevents this. An lvt nfet
(W 4, L 0.35) with its gate on VREG pulls the node OFF low against a long pfet (L 8), so OFF stays
within 20 mV of VSS from 0.6 V of VREG up, and the detector draws 1.0 to 1.9 µA while the ring runs.
OFF crosses VDD/2 at a VREG of 0.42 V (ff_1v89_105), 0.49 V (tt_1v80_27) or 0.55 V (ss_1v71_n40),
and below that it rises to VDD. A pfet (W 40) in series
with the replica's pfet then cuts the replica, and a minimum nfet pulls the coupled node to VSS, so
the gain stages rest at the rails and OUT is held low. The replica switch is wide, so its 2.5 mV drop
in normal operation moves the duty cycle by less than 0.1%.

## Results

Testbench outbuf (schematic, `signoff sim`): IN from a 0 to VREG pulse at 800 MHz with 100 ps edges
behind 1 kOhm, 200 fF and 30 fF on the output plus the divider at N = 16. Ripple is 20 mV amplitude
at 10 MHz on the buffer's supply, and the figure is the peak-to-peak spread of the IN-to-OUT delay
over 80 cycles. The stopped current is the operating point with IN parked, at VREG = 0 (IN at 0) and
at VREG = 0.25 V (IN at 0.125 V).

| figure | VREG | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|---|
| delay, IN rise to OUT rise (ps) | 0.6 V | 341 | 380 | 318 |
| delay (ps) | 1.3 V | 276 | 308 | 262 |
| duty cycle (%) | 0.6 V | 49.9 | 53.4 | 49.2 |
| duty cycle (%) | 1.3 V | 49.8 | 50.3 | 49.3 |
| delay spread under ripple (ps pp) | 0.6 V | 8.2 | 13.3 | 6.9 |
| delay spread under ripple (ps pp) | 1.3 V | 7.4 | 11.6 | 5.1 |
| supply power, 800 MHz (mW) | 0.6 V | 1.14 | 0.95 | 1.41 |
| supply power (mW) | 1.3 V | 1.12 | 0.95 | 1.34 |
| supply current, ring stopped (µA) | 0 V | 0.013 | 0.00002 | 5.0 |
| supply current, ring stopped (µA) | 0.25 V | 0.017 | 0.00007 | 5.3 |

The ff_1v89_105 stopped current is leakage of the wide output drivers at 105 °C. OUT stays within
0.2 mV of VSS in both stopped cases.

The ripple spread exceeds the 11 ps budget at ss_1v71_n40. Note that 0.6 V lies below that corner's
control floor (0.7 V) and VCAL low there is about 0.92 V, so the 0.6 V row at ss_1v71_n40 is
outside normal operation.
