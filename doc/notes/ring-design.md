# Ring oscillator and its bench

The oscillator is a three-stage inverter ring of nfet_01v8_lvt (W = 90 µm) and pfet_01v8_lvt
(W = 180 µm) at L = 0.35 µm, supplied from VREG. Its frequency is tuned by VREG, which follows
VCTRL through the regulator, and its range is set by four binary-weighted banks of switched MIM
capacitors on every stage node. The netlist is `spice/ring.spice` and its testbench is
`benches/ring.sp` (bench `ring`) with the post script `benches/ring_post.py`.

## Ports

| port | direction | function |
|---|---|---|
| VREG | supply | ring supply from the regulator, 0.68 to 1.26 V over the calibration range |
| B0 to B3 | in | band code, 1.8 V logic, B0 the LSB; a set bit connects its bank and lowers the frequency |
| OSC | out | third stage node, swings 0 to VREG, drives the outbuf |
| VSS | supply | |

## Design

The minimum length is kept because the ring's own gate and junction capacitance is already
about 60% of a stage node at band 0, and a longer device would need more width for the same
current, which the 5.5 mW budget does not allow. The average ring current is set by the devices
and hardly changes with the band (2.7 mA at 800 MHz at tt_1v80_27), because a heavier load slows
the ring in proportion.

A bank unit is a 5.8 × 5.8 µm cap_mim_m3_1 (about 71 fF) from the stage node to a bottom plate,
and a 10 µm nfet_01v8_lvt from the plate to VSS. Bank k has 2^k units on each of the three nodes,
drawn as one instance with `m` and `mult` both equal to 2^k, so that the bank's mismatch is that
of 2^k drawn units. The switch gates are driven by two inverters on VREG, so the 1.8 V code reaches only the
gates of the first one. A long pfet_01v8_lvt holds the bottom plate of an off bank at VREG (see
the note on floating plates). One unit lowers band 0 by about 6%, and all fifteen by a factor of
about 2.0. The units were 5.2 µm (57 fF) with 8 µm switches until the slowest band missed
550 MHz at ff 1.89 V −40 °C (see the note on the cover at cold ff), and the figures of the
Results section below are from that first form.

Each band spans about 2.2 times in frequency between VCAL low and VCAL high, because the gain is
high (see the note on the oscillator gain), so the banks only have to absorb the spread of the
corners at VCAL mid. The lock band at 800 MHz was 3 at ff_1v89_105, 7 at tt_1v80_27 and 10 at
ss_1v71_n40 with the first units. With the present units the ring bench picks the bands given
in the crossings' record.

## Bench

The bench was later changed for the real regulator (held ring at its running current, cubic
trend removed from the TIE, regulator offsets printed); the ring bench's regulator-settling note
has its present form and figures, and the paragraphs below describe the first form.

The bench instantiates the bias, the loop filter, the regulator, the ring, the outbuf with 200 fF
and a kit inverter with the gate width of the divider's clock input (7 µm nfet, 5 µm pfet at
L = 0.15), with the estimated wire loads of the top level. VCAL low, mid and high
are read from the loop filter at the operating point. VCTRL comes from a source behind 1 MΩ, so
the filter capacitors hold it as the pump would, and the band code comes from 1.8 V logic
inverters on the supply. The ring is started by an initial condition on OSC.

Three runs step the code from 0 to 15 at VCAL low, mid and high, holding each code for one
segment and reading two periods 1.3 ns after the change. The band search is then done as the
logic does it: from the top bit down, a bit is kept while the band at VCAL mid still reaches
800 MHz (32 FB counts in 32 reference cycles at N = 16). The lock voltage is interpolated
log-linearly between the calibration points of the chosen band and refined from two runs 10 mV
either side, whose difference gives KVCO/f. The last two runs hold the lock point for 420 ns at
200 steps a period, the first without ripple and the second from the same start with 20 mV
(amplitude) of 10 MHz ripple on the supply of every block, the logic that drives the band code
included. A segment holds 1.3 ns and three periods of the slowest band at its voltage at
ss 1.71 V 105 °C, the slowest point that the specification's ranges allow (18, 11 and 8 ns at
VCAL low, mid and high).

The post script reads `ring_bands.txt`, `ring_ripple.txt` and `ring_reference.txt` from the run
folder. Its command
line is `PYTHONPATH=. python3 benches/ring_post.py` (it takes the folder from `SIGNOFF_DIR`, or
as an argument). Neighbouring bands are codes k and k + 1, and their overlap is the span that both
reach between VCAL low and high, in percent of its middle frequency. A pair in which code k + 1 is
not slower than code k at both voltages counts as negative, because the band search then steps
the wrong way. TIE is taken on the rising edges of the outbuf output over the last four ripple
periods. Each edge of the ripple run is paired with the same edge of the run without ripple, and
the TIE is their time difference less a cubic in edge index, fitted together with the ripple
frequency and its harmonics. The start of a run alone leaves up to about 10 ps pp of slow wander
in the window (see the note on the ripple run's start), which a single run would count as ripple.

| figure | printed by | meaning |
|---|---|---|
| vcall_v, vcalm_v, vcalh_v | deck | calibration voltages of the corner's loop filter |
| lock_band | deck | band the search picks for 800 MHz |
| lock_vctrl_v | deck | VCTRL that gives 800 MHz in that band |
| kvco_per_v | deck | KVCO/f at the lock point |
| ring_power_mw | deck | supply times the ring current through the regulator, at the lock point |
| vreg_offset_mv | deck | mean VREG less VCTRL over the ripple window |
| ripple_vreg_v | deck | mean VREG over the ripple window |
| cover_low_mhz, cover_high_mhz | post | lowest and highest frequency that some band reaches between VCAL low and high |
| overlap_min_pct | post | least overlap of neighbouring bands |
| supply_tie_pp_ps | post | peak-to-peak TIE that the ripple adds at the outbuf output |
| ring_tie_pp_ps | post | the same at OSC |
| tie_trend_pp_ps | post | nonlinear part of the cubic taken out of the supply TIE |
| start_tie_pp_ps | post | TIE of the run without ripple alone, read as a single run would read it |
| ripple_clock_mhz | post | mean frequency of the ripple run |
| vreg_ripple_pp_mv, vctrl_ripple_pp_mv | post | peak-to-peak of the 10 MHz component of VREG and VCTRL in the ripple run |

A run took about 4.5 minutes at one corner on one thread in this first form, of which the ripple
run was half. With the paired lock point runs and the longer segments it took 13.6 minutes of
CPU at ss_1v71_105 and 16.3 at ff_1v89_n40.

## Results

Schematic, plain ngspice on a copy of the bench, with the kit models of each corner. The
regulator, outbuf and divider were behavioural or kit-device stand-ins for these runs (a 40 MHz
follower with 100 pF, an AC-coupled inverter chain, an inverter), because those blocks were not
finished, so the TIE at the outbuf output belongs to the stand-in and is not a result.

| figure | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|
| VCAL low / mid / high, V | 0.791 / 0.944 / 1.092 | 0.913 / 1.088 / 1.260 | 0.682 / 0.818 / 0.941 |
| cover low, MHz | 351 | 354 | 343 |
| cover high, MHz | 1547 | 2001 | 1207 |
| least overlap, % | 72.9 | 81.0 | 66.8 |
| lock band | 7 | 10 | 3 |
| lock VCTRL, V | 0.943 | 1.084 | 0.813 |
| KVCO/f at lock, per volt | 2.71 | 2.75 | 2.72 |
| ring power at 800 MHz, mW | 4.85 | 6.03 | 4.00 |
| TIE at OSC, ps pp | 7.9 | 9.1 | 6.8 |

Frequency of each band against VCTRL at tt_1v80_27 (MHz, same bench and stand-ins). At 0.7 V,
below VCAL low, the drivers settle more slowly and codes 4 and 8 read a little fast.

| band | 0.7 V | 0.8 V | 0.9 V | 1.0 V | 1.1 V | 1.2 V | 1.3 V |
|---|---|---|---|---|---|---|---|
| 0 | 435 | 711 | 996 | 1283 | 1569 | 1850 | 2122 |
| 1 | 409 | 671 | 944 | 1219 | 1493 | 1764 | 2026 |
| 2 | 384 | 634 | 894 | 1160 | 1422 | 1683 | 1936 |
| 3 | 363 | 601 | 851 | 1105 | 1359 | 1610 | 1854 |
| 4 | 351 | 570 | 809 | 1053 | 1296 | 1538 | 1773 |
| 5 | 325 | 543 | 773 | 1008 | 1243 | 1476 | 1704 |
| 6 | 310 | 521 | 739 | 965 | 1192 | 1417 | 1637 |
| 7 | 295 | 495 | 708 | 925 | 1145 | 1362 | 1575 |
| 8 | 289 | 473 | 677 | 885 | 1096 | 1305 | 1511 |
| 9 | 270 | 455 | 651 | 854 | 1058 | 1261 | 1460 |
| 10 | 259 | 437 | 627 | 822 | 1020 | 1217 | 1409 |
| 11 | 249 | 421 | 604 | 793 | 985 | 1176 | 1363 |
| 12 | 241 | 405 | 582 | 765 | 950 | 1134 | 1316 |
| 13 | 231 | 391 | 562 | 740 | 920 | 1099 | 1275 |
| 14 | 223 | 377 | 543 | 715 | 890 | 1064 | 1235 |
| 15 | 216 | 365 | 526 | 693 | 863 | 1032 | 1198 |

With the regulator and outbuf of the project as they stood at the time, the bench run through
`signoff sim signoff/regstrobe.toml ring --corner tt_1v80_27` (schematic, post script run by hand
on its folder, 6.5 minutes) gave VCAL 0.791 / 0.944 / 1.092 V, lock band 9 at 0.919 V, KVCO/f
2.80 per volt, cover 375 to 1722 MHz, least overlap 69.3%, ring power 4.81 mW and a VREG offset of
+15.7 mV. In its ripple run the period grew from 1289 to 1397 ps over the 400 ns window as the
regulator recovered from the ring's start, so the clock averaged 733 MHz and the TIE read 5.2 ns
(see the note on the regulator's recovery). None of its gain, lock or TIE figures stand until the
regulator settles within the 30 ns that the bench allows. An earlier run with the divider itself
on the output took 15 minutes, which led to the inverter in its place.

## Planted fault

`tests/faults/band_bank.patch` draws bank 3 at the size of bank 2. On the same bench at
tt_1v80_27, code 8 then runs faster than code 7 (559 against 486 MHz at VCAL low) and the least
overlap reads −68.9%, so band_overlap fails. Cover stays at 411 to 1582 MHz. Those figures are
from the 57 fF units. The patch now draws bank 3 as four 71 fF units with bank 2's switch and
holder, applies to the present netlist (`patch --dry-run -p1`), and has not been run against it.

## Not run

The crossings (ss at 105 °C, ff at 1.71 V, the ring at 105 °C with the band chosen at −40 °C and
the reverse) are recorded with the other blocks' crossings. The ring's impulse sensitivity and
phase noise are measured by the model bench, and the ring-noise notes give the method and figures.
