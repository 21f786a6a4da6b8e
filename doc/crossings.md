# Crossings

Each block's bench runs once, outside CI, at the points that the specification's ranges allow
beside the three CI corners: ss at 1.71 V and 105 °C, ff at 1.71 V and 105 °C, ff at 1.89 V and
−40 °C (the DTC's fastest point), and the passives against the transistors (ss at 1.71 V and
−40 °C with res and cap low, ff at 1.89 V and 105 °C with res and cap high). The ring also runs at
one end of the temperature range with the band chosen at the other. `make crossings` makes every
run with the corners of `benches/crossings.toml`. Every figure below is from the schematic, on the
netlists of the clean-clone sign-off run, nominal (no mismatch).

The runs recorded here were `signoff sim benches/crossings.toml <benches> --corner <corner>
--samples 0 -j 2`, one call for each crossing, with the nine block benches (at ss 1.71 V 105 °C
in two calls).

## Results

| block | ss 1.71 V 105 °C | ff 1.71 V 105 °C | ff 1.89 V −40 °C | ss −40 °C, rc low | ff 105 °C, rc high |
|---|---|---|---|---|---|
| ring: cover (MHz) | 225 to 1080 | 358 to 1223 | **570** to 2274 | 466 to 2132 | 290 to 1167 |
| ring: least overlap (%) | 74.7 | 64.4 | **−81.9** | 78.9 | 64.9 |
| ring: supply TIE (ps pp) | **30.94** | 28.56 | 14.52 | 23.34 | 24.67 |
| pfd: wrong-sign count, reset (ps) | 0, 195 | 0, 158 | 0, 129 | 0, 226 | 0, 129 |
| ldo: noise (nV/√Hz), least PSRR at 10 MHz (dB), least bandwidth (MHz) | 8.5, **25.8**, 52 | 8.1, **23.3**, 49 | 5.0, 42.5, 155 | 5.4, 42.6, 145 | 8.5, **38.8**, **37.7** |
| pump: systematic share (ps), enable (ns) | −4.0, 1.19 | 5.9, 1.04 | 2.1, 0.75 | −2.5, 0.77 | 7.2, 1.15 |
| dtc: range (ns), smallest step (ps), INL (LSB), odd/even (ps) | 2.39, 15.4, 0.15, 0.41 | 2.24, 13.0, 0.61, 0.16 | 2.21, 14.8, 0.33, 0.05 | 2.23, 12.2, 0.25, 0.31 | 2.43, 13.4, 0.67, 0.22 |
| loopfilter: VCAL low and high over mid | 0.840, 1.160 | 0.839, 1.159 | 0.840, 1.160 | 0.840, 1.160 | 0.838, 1.158 |
| outbuf: ripple (ps pp), current with the ring stopped (µA) | 11.8, 93 | 8.5, 194 | 6.7, 257 | 12.4, 50 | 8.0, 286 |
| divider: N = 11 and 16 counted | yes | yes | yes | yes | yes |
| bias: IBCP line (µA), start-up (ns) | 7.83, 93 | 11.05, 80 | 12.80, 51 | 11.43, 70 | 8.76, 73 |

Figures in bold miss a row of the specification or a budget of the plan.

## Failures

- At ff 1.89 V −40 °C the bands do not cover 550 MHz between that point's own VCAL low and high
  (lowest 570 MHz), and neighbouring bands overlap by −81.9%, so the band order breaks there.
  Both are rows of the specification, and both are open.
- At ss 1.71 V 105 °C the supply TIE is 30.94 ps against 30. The regulator's PSRR at 10 MHz falls
  to 25.8 dB at VCTRL 1.3 V there (23.3 dB at ff 1.71 V 105 °C), because the pass device runs out
  of headroom at 1.71 V and 105 °C; at 0.7 and 1.0 V it is 37.2 and 39.9 dB.
- At ff 1.89 V 105 °C with rc high the regulator's least bandwidth is 37.7 MHz against the 40 MHz
  budget.
- The ring's temperature swap was not run in its final form. A first run of it at ss_1v71_n40
  stopped at its 20-minute limit, because a ring run at 105 °C (band 15, VREG 1.006 V) hung in its
  operating point before the loop bench's ring runs gained their starting guess.
