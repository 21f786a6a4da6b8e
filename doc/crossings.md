# Crossings

Each block's bench runs once, outside CI, at the points that the specification's ranges allow
beside the three CI corners: ss at 1.71 V and 105 °C, ff at 1.71 V and 105 °C, ff at 1.89 V and
−40 °C (the DTC's fastest point), and the passives against the transistors (ss at 1.71 V and
−40 °C with res and cap low, ff at 1.89 V and 105 °C with res and cap high). The ring also runs at
one end of the temperature range with the band chosen at the other. `make crossings` makes every
run with the corners of `benches/crossings.toml`. Every figure below is from the schematic,
nominal (no mismatch). The ring's rows are from the ring with 71 fF band units and the ring
bench that reads the supply TIE against a run without ripple (see the notes on the cover at cold
ff and on the ripple run's start). Every other figure, the temperature swap included, is from the
netlists of the clean-clone sign-off run, with 57 fF band units, and the benches as they stood
then, apart from the two swaps chosen at ff 1.89 V, which were run again on the new units. The
other blocks' netlists are unchanged since, but the ring's units are not.

The runs recorded here were `signoff sim benches/crossings.toml <benches> --corner <corner>
--samples 0 -j 2`, one call for each crossing, with the nine block benches (at ss 1.71 V 105 °C
in two calls). The temperature swap was run as `signoff sim benches/crossings.toml
ring_temperature --corner <corner> -j 1`, one call for each of ss_1v71_n40, ss_1v71_105,
ff_1v89_n40 and ff_1v89_105, where the corner is the end at which the band is chosen. The ring's
rows are from `signoff sim benches/crossings.toml ring --corner <corner> --samples 0 -j 1`, one
call for each crossing, which took 13.6, 10.0, 16.3, 10.9 and 11.0 minutes of CPU in the order
of the table's columns.

## Results

| block | ss 1.71 V 105 °C | ff 1.71 V 105 °C | ff 1.89 V −40 °C | ss −40 °C, rc low | ff 105 °C, rc high |
|---|---|---|---|---|---|
| ring: cover (MHz) | 198 to 1058 | 321 to 1204 | 507 to 2236 | 412 to 2089 | 257 to 1148 |
| ring: least overlap (%) | 73.8 | 63.7 | 63.8 | 78.5 | 64.0 |
| ring: supply TIE (ps pp) | 21.21 | 22.07 | 13.34 | 23.26 | 18.22 |
| ring: lock band, KVCO/f at the lock point (1/V) | 0, 2.74 | 2, 2.74 | 15, 2.67 | 13, 2.59 | 1, 2.82 |
| ring: TIE of the run without ripple alone (ps pp) | 8.70 | 9.72 | 2.46 | 0.54 | 6.13 |
| pfd: wrong-sign count, reset (ps) | 0, 195 | 0, 158 | 0, 129 | 0, 226 | 0, 129 |
| ldo: noise (nV/√Hz), least PSRR at 10 MHz (dB), least bandwidth (MHz) | 8.5, **25.8**, 52 | 8.1, **23.3**, 49 | 5.0, 42.5, 155 | 5.4, 42.6, 145 | 8.5, **38.8**, **37.7** |
| pump: systematic share (ps), enable (ns) | −4.0, 1.19 | 5.9, 1.04 | 2.1, 0.75 | −2.5, 0.77 | 7.2, 1.15 |
| dtc: range (ns), smallest step (ps), INL (LSB), odd/even (ps) | 2.39, 15.4, 0.15, 0.41 | 2.24, 13.0, 0.61, 0.16 | 2.21, 14.8, 0.33, 0.05 | 2.23, 12.2, 0.25, 0.31 | 2.43, 13.4, 0.67, 0.22 |
| loopfilter: VCAL low and high over mid | 0.840, 1.160 | 0.839, 1.159 | 0.840, 1.160 | 0.840, 1.160 | 0.838, 1.158 |
| outbuf: ripple (ps pp), current with the ring stopped (µA) | 11.8, 93 | 8.5, 194 | 6.7, 257 | 12.4, 50 | 8.0, 286 |
| divider: N = 11 and 16 counted | yes | yes | yes | yes | yes |
| bias: IBCP line (µA), start-up (ns) | 7.83, 93 | 11.05, 80 | 12.80, 51 | 11.43, 70 | 8.76, 73 |
| coldstart: first-window FB count from power-up, restart and settled; VREG settled after LDO_EN from power-up and restart (µs) | 19, 19, 18; 0.46, 0.29 | 26, 25, 25; 0.23, 0.17 | 44, 44, 44; 0.19, 0.15 | 39, 40, 39; 0.32, 0.23 | 21, 21, 21; 0.36, 0.24 |

The coldstart row is from `signoff sim benches/crossings.toml coldstart --corner <corner>`, one
call for each crossing, on the regulator with the start bypass and pull-down (commit 18cfa3c), the
other rows from the netlists named above. At that commit one deck ran the power-up, as the
coldstart bench does now, and then the restart, which is the restart bench's since. Its runs took 13.4, 15.6, 33.0, 24.0 and 15.7 minutes of
CPU in the order of the table's columns.

Figures in bold miss a row of the specification or a budget of the plan.

## Ring at the crossings

The ring bench at two crossings before and after the 71 fF band units and the paired ripple runs.
"Before" is the ring with 57 fF units on the ring bench that prints VREG and the ripple on VREG
and VCTRL but reads the TIE from the ripple run alone (CPU 7.5 minutes at ff_1v89_n40 and 5.7 at
ss_1v71_105). "After" is the present ring and bench. All are `signoff sim benches/crossings.toml
ring --corner <corner> --samples 0`, schematic, nominal. The clean-clone netlists had given 570 to
2274 MHz, −81.9% and 14.52 ps at ff 1.89 V −40 °C, and the −81.9% is not seen on the netlist
that the before runs used. At the other three crossings (ff 1.71 V 105 °C, ss −40 °C with rc low,
ff 105 °C with rc high) the clean-clone netlists and bench had given cover of 358 to 1223, 466 to
2132 and 290 to 1167 MHz, least overlaps of 64.4, 78.9 and 64.9%, and supply TIE of 28.56, 23.34
and 24.67 ps.

| figure | ff 1.89 V −40 °C before | after | ss 1.71 V 105 °C before | after |
|---|---|---|---|---|
| VCAL low, mid, high (V) | 0.842, 1.004, 1.163 | same | 0.728, 0.870, 1.006 | same |
| cover (MHz) | **570.03** to 2273.5 | 506.84 to 2235.5 | 225.46 to 1079.7 | 198.47 to 1057.9 |
| least overlap (%) | 70.01 | 63.84 | 74.74 | 73.85 |
| lock band, lock VCTRL (V) | 15, 0.928 | 15, 0.982 | 0, 0.880 | 0, 0.888 |
| KVCO/f at the lock point (1/V) | 4.48 | 2.67 | 2.79 | 2.74 |
| mean VREG in the ripple window (V) | | 0.984 | 0.883 | 0.891 |
| VREG, VCTRL ripple at 10 MHz (mV pp) | | 0.170, 0.353 | 0.300, 0.396 | 0.298, 0.397 |
| supply TIE, TIE at OSC (ps pp) | **93.73**, 98.57 | 13.34, 7.93 | **30.94**, 22.54 | 21.21, 12.13 |
| TIE of the run without ripple alone (ps pp) | | 2.46 | | 8.70 |
| clock in the ripple run (MHz) | 767.72 | 800.63 | 800.74 | 800.41 |

The before run at ff 1.89 V −40 °C locked band 15 at 0.928 V, where its two gain runs read VREG
20.6 and 30.2 mV above VCTRL, so KVCO/f, the lock point and the ripple run's frequency were all
off, and its TIE of 93.73 ps is mostly the drift of a clock 4% slow. The sweep at VCAL low of the
ss 1.71 V 105 °C runs read the slowest codes over more than their 12 ns segments before the
segments were lengthened, so the before cover and overlap there include codes read partly in
the next code.

The supply TIE at ss 1.71 V 105 °C comes below 30 ps because the bench no longer counts the
wander that a run's start leaves in the window (8.70 ps pp alone). The ring, regulator and
outbuf are unchanged for it, and about 22 ps of 10 MHz TIE at CLK_OUT remains, from VREG's ripple
through KVCO/f and from the outbuf's own supply sensitivity in roughly equal parts.

## Temperature swap

The swap bench chooses the band for N = 11 (550 MHz) and N = 16 (800 MHz) by the calibration's
band search at one end of the temperature range, at that end's VCAL mid. The same band then runs
at the other end, at the same process and supply, where the bench reads its frequency at that
end's VCAL low and high and searches the VREG at which it runs at the target. Every ring run is the
calibration's own (ring, output buffer, divider and PFD input, VREG from a source, the divider in
reset through the operating point).

The calibration margin is the target's distance inside the band's frequencies at the other end's
VCAL low and high, over the target. It is negative where the band reaches the target only outside
those voltages, so a calibration of that band at the other end would find the target outside its
counts. The window margin is the lock VREG's distance inside the control window (0.6 to 1.3 V,
floor 0.7 V at ss 1.71 V −40 °C). Negative margins are in bold.

| band chosen at | run at | N | band | VCAL low, high there (V) | band there at VCAL low, high (MHz) | calibration margin (%) | lock VREG (V) | window margin (mV) |
|---|---|---|---|---|---|---|---|---|
| ss 1.71 V −40 °C | 105 °C | 11 | 15 | 0.728, 1.006 | 220.3, 558.2 | 1.5 | 0.999 | 301 |
| ss 1.71 V −40 °C | 105 °C | 16 | 10 | 0.728, 1.006 | 267.2, 670.1 | **−16.2** | 1.093 | 207 |
| ss 1.71 V 105 °C | −40 °C | 11 | 6 | 0.913, 1.261 | 542.4, 1463.3 | 1.4 | 0.916 | 216 |
| ss 1.71 V 105 °C | −40 °C | 16 | 0 | 0.913, 1.261 | 811.3, 2046.4 | **−1.4** | 0.910 | 210 |
| ff 1.89 V −40 °C | 105 °C | 11 | 15 | 0.681, 0.941 | 346.7, 755.5 | 37.0 | 0.811 | 211 |
| ff 1.89 V −40 °C | 105 °C | 16 | 15 | 0.681, 0.941 | 346.7, 755.5 | **−5.6** | 0.969 | 331 |
| ff 1.89 V 105 °C | −40 °C | 11 | 15 | 0.842, 1.163 | 562.3, 1324.6 | **−2.2** | 0.836 | 236 |
| ff 1.89 V 105 °C | −40 °C | 16 | 3 | 0.842, 1.163 | 885.8, 1992.0 | **−10.7** | 0.816 | 216 |

VCAL mid is 1.089 V at ss 1.71 V −40 °C and 0.870 V at 105 °C, 1.004 V at ff 1.89 V −40 °C and
0.818 V at 105 °C. Each row's run is the swap bench at the corner of its first column
(ss_1v71_n40, ss_1v71_105, ff_1v89_n40, ff_1v89_105), schematic, nominal. The four runs took 9 to
13 minutes each against the bench's 20-minute guard.

At ff 1.89 V −40 °C the band search picks band 15, the slowest code, for both divide ratios,
since band 15 still runs at 800 MHz or more at VCAL mid there. For N = 11 band 15 ran at
562.3 MHz at that corner's VCAL low (the swap run at ff_1v89_105 above), so a calibration at
ff 1.89 V −40 °C missed 550 MHz before any drift, and that row shows only where band 15 would
lock at 105 °C. The swap has not been run with the 71 fF units, with which band 15 reaches
506.84 MHz at ff 1.89 V −40 °C and VCAL low on the ring bench.

With the 71 fF units the swaps chosen at ff 1.89 V were run again (swap bench, nominal, 7.3
minutes of CPU chosen at 105 °C and 5.1 chosen at −40 °C):

| band chosen at | run at | N | band | band there at VCAL low, high (MHz) | calibration margin (%) | lock VREG (V) | window margin (mV) |
|---|---|---|---|---|---|---|---|
| ff 1.89 V −40 °C | 105 °C | 11 | 15 | 311.1, 682.1 | 24.0 | 0.849 | 249 |
| ff 1.89 V −40 °C | 105 °C | 16 | 15 | 311.1, 682.1 | **−14.7** | 1.023 | 277 |
| ff 1.89 V 105 °C | −40 °C | 11 | 12 | 557.4, 1314.8 | **−1.3** | 0.839 | 239 |
| ff 1.89 V 105 °C | −40 °C | 16 | 2 | 891.5, 2004.1 | **−11.4** | 0.815 | 215 |

Band 15 is slower with the new units, so when it is chosen at −40 °C for N = 16 it needs a higher
VREG at 105 °C, and its calibration margin there falls from −5.6 to −14.7%, while the lock stays
277 mV inside the window. The swaps chosen at ss 1.71 V have not been run with the new units.

Not run: the loop's bandwidth and phase margin at a lock point reached by drift (the pump trim is
set from the gain at the calibration's own lock point), the swap at tt, at ff 1.71 V and with res
and cap swapped, and mismatch.

## Failures

- The regulator's PSRR at 10 MHz falls to 25.8 dB at VCTRL 1.3 V at ss 1.71 V 105 °C (23.3 dB
  at ff 1.71 V 105 °C), because the pass device runs out of headroom at 1.71 V and 105 °C. At 0.7
  and 1.0 V it is 37.2 and 39.9 dB. The ring's lock point there is 0.888 V, where VREG carries
  0.298 mV pp of the 40 mV pp on the supply (42.6 dB).
- At ff 1.89 V 105 °C with rc high the regulator's least bandwidth is 37.7 MHz against the 40 MHz
  budget.
- In five of the eight temperature swaps the band chosen at one end reaches its target at the
  other end only outside that end's VCAL low and high, by up to 16.2% (ss 1.71 V, band 10 chosen at
  −40 °C for N = 16, run at 105 °C). VCAL follows the ring's lvt thresholds, and its mid value
  moves by 187 to 219 mV between the ends, more than its half span (0.16 of VCAL mid, 139 to
  174 mV). A fixed band's lock VREG follows far less: at N = 16 it lies within 40 mV of the VCAL
  mid at which the band was chosen.
  Every swap still locks, at least 207 mV inside the control window, so the loop holds lock across
  the range from a calibration at either end, as the plan asks of a band. The loop's bandwidth at
  the drifted lock point has not been measured.
