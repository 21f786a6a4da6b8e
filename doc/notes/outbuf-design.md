# Output buffer

The output buffer turns the ring node (0 to VREG) into a 0 to VDD clock for CLK_OUT and the divider.
IN drives a 72 fF MIM capacitor, and the coupled node is held at the trip point of the first stage
by a diode-connected replica through a 45 kOhm res_xhigh_po resistor. Because the input is ac
coupled, no VREG level is ever compared with a VDD threshold, so the buffer works the same anywhere
in the 0.6 to 1.3 V window and cannot fight itself at high VDD − VREG. VREG is not connected inside.

The first two stages are lvt devices at L 0.35 with equal n and p widths, the same ratio as the
replica, so both slice at the replica's trip point and the duty cycle follows the input's. The
bias corner is near 50 MHz, which lets the bias follow 10 MHz supply ripple with little lag. Two
regular-threshold inverters (n 4, p 14 and n 12, p 30) drive the 200 fF pin, 30 fF of wire and
the divider. The buffer is non-inverting.

With IN idle the coupled node sits at the trip point and the output settles high. The replica and
the first two stages then draw class-A current whenever the ring is stopped (see the note on the
stopped-ring current, which is open).

## Results

Testbench outbuf (schematic): IN from a 0 to VREG pulse at 800 MHz with 100 ps edges behind
1 kOhm, 200 fF and 30 fF on the output plus the divider at N = 16. Ripple is 20 mV amplitude at
10 MHz on the buffer's supply, and the figure is the peak-to-peak spread of the IN-to-OUT delay over
80 cycles. The stopped current is the operating point with IN parked, at VREG = 0 (IN at 0) and at
VREG = 0.25 V (IN at 0.125 V), and is the same in both cases.

| figure | VREG | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|---|
| delay, IN rise to OUT rise (ps) | 0.6 V | 340 | 379 | 316 |
| delay (ps) | 1.3 V | 276 | 307 | 261 |
| duty cycle (%) | 0.6 V | 50.0 | 53.5 | 49.3 |
| duty cycle (%) | 1.3 V | 49.8 | 50.3 | 49.4 |
| delay spread under ripple (ps pp) | 0.6 V | 8.3 | 13.4 | 6.7 |
| delay spread under ripple (ps pp) | 1.3 V | 7.5 | 11.7 | 5.3 |
| supply power, 800 MHz (mW) | 0.6 V | 1.14 | 0.95 | 1.40 |
| supply power (mW) | 1.3 V | 1.11 | 0.95 | 1.33 |
| supply current, ring stopped (µA) | 0 and 0.25 V | 144 | 50 | 272 |

The ripple spread exceeds the 11 ps budget at ss_1v71_n40. Note that 0.6 V lies below that corner's
control floor (0.7 V) and VCAL low there is about 0.92 V, so the 0.6 V row at ss_1v71_n40 is
outside normal operation.
