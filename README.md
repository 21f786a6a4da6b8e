# regstrobe

regstrobe is an integer-N charge-pump PLL that clocks the DDR PHY of a memory controller on
SKY130. It runs from 1.8 V ±5% over −40 to 105 °C, takes a 50 MHz reference and gives 550 to
800 MHz with N from 11 to 16 (1100 to 1600 MT/s). A charge-redistribution constant-slope
digital-to-time converter (DTC) delays the reference edge ahead of the phase detector, so the
locked clock can be placed against the strobe in steps of about 17 ps.

```
REF ──► dtc ──REFD──► pfd ──UP/DN──► chargepump ──► loopfilter ──VCTRL──► ldo ──VREG──► ring ──► outbuf ──► CLK_OUT
         ▲                │ PHASE_OK      ▲              ▲                  ▲              ▲          │
     D[6:0], L[3:0]       │         T[4:0], RANGE   CAL_EN, S1, S0        IBLDO         B[3:0]       │
                          └──── FB ◄──── divider (4 TSPC 2/3 cells, N 11..16) ◄────────────────────┘
bias (beta multiplier) ──► IBCP, IBLDO, IBDTC
```

The ring is supply-tuned. The regulator makes VREG follow the filter voltage at unity gain, so the
oscillator gain is that of the ring against its own supply, about 2.8 per volt of KVCO/f at the
lock point. The calibration voltages (VCAL low, mid and high) come from a replica of the ring's
lvt thresholds, with VCAL low and high fixed fractions (0.84 and 1.16) of VCAL mid. The pump's
unit current is VCAL mid across a res_high_po resistor, so the gain that calibration measures and
the pump current carry the same factor, and the trim law ICP = (8 + TRIM) units, halved by RANGE,
holds the bandwidth free of VCAL mid and N. The filter is 5 kΩ in series with 114 pF, shunted by
2.15 pF (C1/C2 = 50 with the 136 fF that VCTRL carries), and calibration picks about 15 to 20 µA.

## Results

Every figure names the run that made it. Rows marked "run of 3ada5eb" come from the DTC's
extracted layout (Magic, capacitance only) with the other blocks as schematics. Rows marked
"clean-clone run" come from the schematic (transistor netlists with junction areas and estimated
wire loads, the DTC included), from the model, or from the logic's RTL around the model; their
figures in the run of 3ada5eb were not copied here. "Run of 3ada5eb" is the `signoff run` of `.ci/run` on a clean
clone with an empty HOME of commit 3ada5eb, started at 01:09 on 22 December, the first with the
extracted DTC. "Clean-clone run" is the same of commit 2cf63ef, started at 18:21 on 21 December,
with every block as a schematic. The run of 3ada5eb missed the model agreement row, the DTC's
monotonic and INL rows at ss_1v71_n40 and the static phase error goal, and gave no figure for the
held-code rows at ss_1v71_n40; all stand in `signoff/pending` with their reasons.

| figure | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 | limit | run |
|---|---|---|---|---|---|
| band cover, low and high (MHz) | 319.5, 1551 | 317.6, 2002 | 327.6, 1216 | 550, 800 | ring bench, clean-clone run |
| least band overlap (%) | 71.6 | 79.9 | 63.0 | 5 | ring bench, clean-clone run |
| supply TIE at 800 MHz, 20 mV at 10 MHz (ps pp) | 17.30 | 22.37 | 17.53 | 30 | ring bench, clean-clone run |
| TIE of the same run without ripple (ps pp) | 5.36 | 2.58 | 8.75 | | ring bench, clean-clone run |
| bandwidth over N = 11 to 16 and every band calibration can pick, least and greatest (MHz) | 1.84, 1.97 | 1.89, 2.03 | 1.79, 1.92 | 1.4 to 2.8 | model bench, clean-clone run |
| least phase margin (°) | 61.4 | 61.1 | 60.0 | 55 | model bench, clean-clone run |
| random jitter, model estimate (ps rms) | 5.57 | 5.18 | 6.21 | 15 | model bench, clean-clone run |
| regulator output noise, 100 kHz to 10 MHz (nV/√Hz) | 6.27 | 5.56 | 7.69 | 10 | model bench, clean-clone run |
| lock time from reset release, worse of N = 11 and 16 (µs) | 11.30 | 11.78 | 11.36 | 20 | model bench (logic RTL around the model), clean-clone run |
| failed cases of the logic bench, of 24 | 0 | | | 0 | logic bench (RTL around the model, every corner's parameters), clean-clone run |
| output bits X or Z after reset, of 46 | 0 | | | 0 | reset test (Icarus), clean-clone run |
| band, trim, range picked at N = 16 | 5, 10, 0 | 8, 8, 0 | 2, 13, 0 | | loop bench, run of 3ada5eb |
| KVCO/f at the lock point (1/V) | 2.83 | 2.83 | 2.80 | | loop bench, run of 3ada5eb |
| ICP at the chosen code (µA) | 17.77 | 16.72 | 19.64 | | loop bench, run of 3ada5eb |
| lock error, peak over the last ten cycles, worse of the two settling runs (ps) | 58.2 | 78.7 | 38.3 | 100 | loop bench settling runs, run of 3ada5eb (extracted DTC) |
| static phase error, DTC at code 0, end of the step run (ps) | 14.07 | 28.58 | 9.36 | ±30 | loop bench settling run, run of 3ada5eb (extracted DTC) |
| static phase error goal, worst closed loop plus three sigma of the pump (ps) | | | | 30 | 28.58 + 3 × 7.37 = 50.7, missed, run of 3ada5eb (extracted DTC) |
| settling of the 1 ns step to 100 ps, transistors and model (µs), model error | 0.14, 0.42, 200% | 0.14, 0.32, 129% | 0.50, 0.46, 8.0% | 20% | loop bench, run of 3ada5eb (extracted DTC); missed at tt and ss, see below |
| count errors, sign errors, judged cycles of the transistor runs | 0, 0, 7 | 0, 0, 7 | 0, 0, 8 | 0, 0, 6 | loop bench transistor runs, run of 3ada5eb (extracted DTC) |
| first cycle of the runs ahead and behind, their midpoint (ps) | 77.9, −82.3, −2.2 | 79.6, −81.6, −1.0 | 77.1, −83.1, −3.0 | | loop bench transistor runs, run of 3ada5eb (extracted DTC) |
| peak phase error of the runs ahead and behind (ps) | 77.9, 82.3 | 79.6, 94.8 | 77.1, 83.1 | 100 | loop bench transistor runs, run of 3ada5eb (extracted DTC) |
| power at 800 MHz (mW) | 8.57 | 9.88 | 8.22 | 20 at tt | loop bench transistor runs, run of 3ada5eb (extracted DTC) |
| reference spur (dBc) | −50.7 | −51.0 | −50.1 | −35 stretch | loop bench transistor runs, run of 3ada5eb (extracted DTC) |
| PFD phases of wrong net charge, of 16 | 0 | 0 | 0 | 0 | pfd bench, clean-clone run |
| PFD reset width (ps) | 285 | 430 | 212 | | pfd bench, clean-clone run |
| pump enable, CP_EN to 90% of ICP (ns) | 0.27 | 0.36 | 0.23 | 5 | pump bench, clean-clone run |
| pump extra charge over ICP at ±50 and ±300 ps, largest (ps) | 1.77 | 1.54 | 3.23 | 5 | pump bench, clean-clone run |
| pump mismatch share, sigma and mean of 30 samples (ps) | 7.37, 4.23 | 13.43, 4.99 | | 10 at tt | pump bench, clean-clone run at tt (sigma; the mean from the run of 815311a, whose values it repeats); pump bench run outside CI at ss |
| DTC range over five samples (ns) | 2.22 to 2.38 | 2.35 to 2.56 | 2.12 to 2.26 | 1.9 | dtc bench, run of 3ada5eb (extracted) |
| DTC smallest step over five samples (ps) | 9.25 | −2.24 | 7.75 | 0 | dtc bench, run of 3ada5eb (extracted); missed at ss |
| DTC best-fit INL, worst of five samples (LSB) | 1.16 | 3.19 | 0.85 | 2 | dtc bench, run of 3ada5eb (extracted); missed at ss |
| DTC odd and even delay difference at code 127 (ps) | 4.28 | no figure | 5.46 | 3 | dtc_hold bench, run of 3ada5eb (extracted); missed |
| DTC code-127 edge after REF (ns) | 4.92 | about 5.7, read by hand | 4.58 | 7 | dtc_hold bench, run of 3ada5eb (extracted) |
| DTC start-up, cycles to 1 ps at code 127 | 23 | not settled | 21 | 22 | dtc_hold bench, run of 3ada5eb (extracted); missed |

With the extracted DTC the transistor loop's step response undershoots to −98.5 ps at
tt_1v80_27, just inside the 100 ps band that defines settling, so it counts as settled after
0.14 µs, while the model undershoots to −114.5 ps and settles at 0.42 µs; at ss_1v71_n40 the
same happens against 0.32 µs. With the schematic DTC both had undershot past the band and agreed
within 5 to 8%. The static phase error at the end of the step run rose from 0.8 to 6.0 ps to 9.4
to 28.6 ps. Its cause is not yet found; the extracted DTC's reference loop, slower at tt and
ringing at ss, is the first suspect. Both are open in `signoff/pending`, as are the DTC's monotonic and INL rows at
ss_1v71_n40, where four of the five samples have a step just below zero (down to −2.24 ps).

The transistor pair now starts about 80 ps either side of the phase it really starts from, and
judges seven or eight cycles at every corner with no wrong sign and no miscounted cycle. The pair's
midpoint had sat 18 to 36 ps low, because the pilot started its reference low while the pair's ran,
so the DTC saw another first period, and because the placement was folded onto the pilot's second
FB edge, which carried the pilot's frequency error (see the note on the pair's centring). The
pump's steering pairs are at about twice their first gate area, with equal areas on the UP and DN
sides and the drive stages twice as wide; four times the area broke the linearity row or the lock
share at some corner in every sizing tried (see the note on the steering switch area). The sigma
at tt fell from 9.23 to 7.37 ps and the goal is 28.1 ps. The step run's static phase error still
moves by 0.1 to 0.2 ps a cycle at its end, so it reads about 1.5 ps short of its settled value
(see the note on the loop's timing); the goal with that added is about 29.6 ps. Read cycle by cycle,
the runs show two things that no row judges. The two transistor runs drift together by about 20
to 30 ps over their ten cycles at tt_1v80_27 and ff_1v89_105, so they start near but not exactly at
the settled state. In the settling runs at ff_1v89_105 REFD's period alternates by about 16 ps
between odd and even cycles, which the DTC's own bench at code 127 does not show (0.10 ps). Both
stand in `signoff/pending`.

The random jitter estimate by source at N = 16 (ring, regulator, pump, bias, filter resistor, DTC,
PFD, divider) is 0.96, 2.61, 2.03, 0.88, 3.92, 1.76, 0.08 and 0.05 ps at tt_1v80_27, 0.74, 2.10,
2.43, 0.81, 3.55, 1.64, 0.07 and 0.06 ps at ss_1v71_n40 and 1.31, 3.30, 1.78, 0.98, 4.16, 2.10,
0.09 and 0.06 ps at ff_1v89_105 (model bench, clean-clone run). It leaves
out the reference and the DTC's reference loop, whose hold capacitor alone gives an estimated
0.6 ps an edge.

The ring's band units are 71 fF (they were 57 fF), so the slowest band reaches 506.8 MHz at ff
1.89 V −40 °C, where it stopped at 570 MHz. The supply TIE is the ripple run less the same run
without ripple, edge by edge, because the ring's start left up to 8.6 ps pp of slow wander in the
ripple window that the ripple did not cause (see the note on the ripple run's start); the second
run's own TIE is printed beside it. At ss 1.71 V 105 °C it reads 21.2 ps (crossings run).

The planted faults are judged on short benches. The largest band bank drawn at the next one's size
gives bands 7 and 8 an overlap of −76.6 to −59.5% on the `ring_bank` bench (band_overlap_bank),
and the trim DAC's reference drawn at twice its ratio gives a least bandwidth of 0.988 MHz at
tt_1v80_27 (bandwidth_low_tt), both from `signoff run --only faults -j 1` on a copy of commit
9985412 with the loop bench's WORKERS at 1. The full ring bench keeps band_overlap and the model
bench keeps bandwidth_low at every corner (see the note on the faults' and the DTC configuration's
benches).

The plots in `doc/plots/` are made by `doc/plots.py`: the tuning curves of every band at three
corners and the phase noise by source at ff_1v89_105 (the corner of the largest random jitter) from
the model bench's records of the clean-clone run, and the phase step at ff_1v89_105, model against
the settling run, from its loop bench record.

## Blocks

One hand-written subcircuit a file in `spice/`, with the reason for each size beside the device;
`spice/regstrobe.spice` joins them with estimated wire loads. The DTC is drawn (see Layout), so
its nets carry the wiring of its extracted layout instead, and every bench that holds the DTC
simulates that netlist.

| block | function | ports |
|---|---|---|
| `pfd` | TSPC tri-state phase-frequency detector; UP and DN hold until reset whatever the inputs' duty, with matched output paths; PHASE_OK samples UP after REFD and DN after FB | REFD FB UP UPB DN DNB PHASE_OK VDD VSS |
| `chargepump` | current steering with a unity-gain replica buffer, ICP = (8 + TRIM) units, halved by RANGE; each VOUT switch closes one stage before its dump switch opens, so the charge follows the pulse width down to the PFD's reset pulse; its mirrors stay biased while CP_EN is low and only the switch drive is gated | UP UPB DN DNB T0..T4 RANGE CP_EN IBCP VCALM VOUT VDD VSS |
| `loopfilter` | R (5 kΩ), C1 (114 pF) and C2 (2.15 pF) of res_high_po and cap_mim_m3_1; VCAL generator; calibration switch | VCTRL CAL_EN S0 S1 VCALM IBLDO VDD VSS |
| `ldo` | PMOS regulator, two-stage error amplifier sized for output noise, VREG follows VCTRL | VCTRL VREG IBLDO LDO_EN VDD VSS |
| `ring` | three-stage lvt inverter ring on VREG, four bits of switched MIM bands | VREG B0..B3 OSC VSS |
| `outbuf` | level restoration from VREG to 1.8 V, drives CLK_OUT and the divider | IN VREG OUT VDD VSS |
| `divider` | four TSPC 2/3 cells with range extension; FB is high for one CLK period | CLK P0..P3 E FB RESETB VDD VSS |
| `bias` | beta multiplier with start-up; IBCP, IBLDO and IBDTC are gate lines of 10 µA diodes | BIAS_EN IBCP IBLDO IBDTC VDD VSS |
| `dtc` | constant-slope discharge from a start voltage set by a 7-bit MIM charge-redistribution DAC; discharge current from a switched-capacitor reference whose two capacitors swap break-before-make and are sampled after the swap settles; clamps hold its reference loop to one operating point, and a preset from IBDTC starts it near its running value | IN OUT D0..D6 L0..L3 IBDTC VDD VSS |

Calibration select {S1, S0} is 00 for VCAL mid, 01 for low and 10 for high. A set band bit
connects its bank, so a higher band code is a slower band. The divider gives
N = 8 + 4·P2 + 2·P1 + P0 with E low and N = 16 with E high and P3..P0 low.

## Layout

The DTC is the one block drawn. `layout/dtc.py` is a gdstk script for this block alone: it reads
the `dtc` subcircuit of `spice/dtc.spice`, places every device of it as the kit's nfet_01v8,
pfet_01v8, pfet_01v8_lvt, res_high_po_0p35, res_xhigh_po_0p35 and cap_mim_m3_1, and draws the
wires between them into `build/gds/dtc.gds` (top cell `dtc`, 538.7 × 49.7 µm, 26,785 µm²). GDS and
extraction output are build products and are not committed.

![DTC layout](doc/plots/dtc_layout.png)

The capacitor array stands at the left. The seven-bit DAC is an inner grid of 16 × 8 unit
capacitors (2.09 µm, one device each, so each takes its own mismatch draw) in a full ring of
dummies whose plates are both on VSS. Every bit's units are placed in point-symmetric pairs about
the array centre, bit 6 on one colour of the checkerboard, so each bit's centroid is the centre.
Each bottom plate drops by via2 to its bit's met2 line under the array, the top plates join `vcap`
through met4 straps in the column gaps, and C0 stands beside the DAC. Cf, Cs1 and Cs2 sit on one
VSS plate at the array's right edge, next to the ramp's devices, with Cs1 and Cs2 mirror images of
each other. The transistor strip runs to the right: an nmos row over a VSS rail, a met3 wiring
channel, and a pmos row in one nwell under a VDD rail, with a row below the rail for the gate
capacitors and the poly resistors. Every terminal reaches its net's track through a met2 stub of
its own. The ramp's devices come first, then the vcap devices, the bit drivers and latches, the
gate capacitors, the reference pair (pair 2 the mirror image of pair 1), the reference loop, the
phase logic and the toggle and window logic. The ramp track lies between two VSS tracks, Cs1's and
Cs2's between VSS shields, the bottom nets run in lanes under the block to the drivers, the inner
node of every series stack is strapped inside its row, and the quiet nets that pass the drivers
cross them in met4 over a met3 VSS plate. `doc/notes/dtc-layout.md` and
`doc/notes/dtc-layout-array.md` give the floorplan and each DRC and LVS failure met.

`signoff/dtc.toml`, of kind analog, holds the DTC alone: zero errors in the kit's KLayout deck and
in Magic's full rules, an LVS match in netgen after Magic's extraction, capacitance-only
extraction, the DTC's range at three corners from codes 0 and 127 held on the `dtc_range` bench
(at least 1.9 ns, in `signoff/dtc.limits.toml`), and the planted fault `tests/faults/dtc_via.patch`, a via2 left out
of a bit driver's drain, which LVS must catch. `signoff/regstrobe.toml` gives the DTC its layout
key, so the DTC rows with their five mismatch samples, the held-code bench, the model bench and
the loop bench all simulate the extracted DTC.

| figure | value | run |
|---|---|---|
| area | 26,785 µm² | `signoff run signoff/dtc.toml --only drc,lvs,pex` of commit 3ada5eb |
| DRC, KLayout deck and Magic | 0 errors | the same |
| LVS | match | the same |
| extracted devices | 184 cap_mim_m3_1 (53 dummies), 162 nfet_01v8, 136 pfet_01v8, 7 pfet_01v8_lvt, 4 poly resistors (two XRD segments in series, XR1, XR2) | `signoff extract`, the same commit |
| wiring capacitance, all nets | 2,475 fF in 2,020 capacitors | the same |
| wiring on ramp, vcap, sc1, sc2 | 27.3, 126.7, 64.4, 64.2 fF | the same |
| LSB and range at tt_1v80_27, ramp wiring as drawn and taken out | 17.83 and 14.90 ps, 2.264 and 1.892 ns | held codes 0 and 127, extracted, by hand (layout note) |

The first drawing ran the DTC's internal sequence about five times slower than the schematic and
left the shut code latches floating beside the bottom-plate and clock lines. The delay chains and
the drivers of the long nets are now sized for their wiring, each code latch has a clocked keeper,
the sense capacitors are 7.1 µm for the 65 fF of wiring that the layout adds to each, and the
layout keeps the code lines and the toggle lines off the reference loop's nets (see the note on
the DTC from schematic to extracted layout).

## Logic

The logic is synthesisable SystemVerilog in `rtl/`, one module a file, with `regstrobe_logic` at
the top. It runs on two clocks. The REF domain holds the registers, the sequencer, the band search,
the trim law and the lock detector. FB edges can't be counted by REF flops, so the frequency
counter and the reference watch are clocked by FB. Every FB flop has an asynchronous reset, because
FB is absent during reset. Every level that crosses between the domains passes two flops of the
receiving clock. The held count is read only after its handshake has crossed, and the watch's
clear acts as a reset (both below). rst_n is asserted asynchronously and released on the second edge of each
domain's own clock, so a write in the first two REF cycles after rst_n rises is lost.

| address | register | bits | reset | access |
|---|---|---|---|---|
| 0 | CTRL | 0 EN, 1 AUTO_CAL, 2 RECAL (reads 0), 3 MANUAL | 0x02 | R/W, RECAL self-clearing |
| 1 | DIV | 4:0 N, 11 to 16 | 16 | R/W, other values refused and N kept |
| 2 | DTC | 6:0 CODE | 0 | R/W |
| 3 | DTC_LOAD | 3:0 LOAD | 8 | R/W |
| 4 | BAND | 3:0 BAND | 0 | R/W, reads the band in use |
| 5 | ICP | 4:0 TRIM, 5 RANGE | 0 | R/W, reads the code in use |
| 6 | STATUS | 0 LOCK, 1 LOL, 2 LOR, 3 CAL_DONE, 4 CAL_FAIL, 5 BUSY | 0 | R, LOL and LOR sticky and cleared by writing 1 |
| 7 | COUNT | 7:0 last frequency count, 0 for a lost count | 0 | R |

Setting EN starts the sequence. The bias is enabled first, then the regulator, the divider and the
calibration switch at VCAL mid with band 0, so the ring starts at its fastest. Band search then
tries each bit from B3 down, counts FB edges over 32 REF cycles and keeps the bit when the count is
32 or more. At the chosen band the trim counts over 64 cycles at VCAL low, high and mid, and the
trim law of `regstrobe/calibration.py` turns the three counts into TRIM and RANGE. The law is
computed from its discriminant D = (cH − cL)² − 8 (cH − 2 cM + cL)(cM − 64) against a table of
limits, `rtl/trim_table.sv`, which `rtl/trim_table.py` generates from the calibration model, so no
divider or square root is built. CAL_FAIL is raised, and the sequencer parks with the pump off and
VCTRL held at VCAL mid, unless cL ≤ 64 ≤ cH, cL < cM < cH and D ≥ 0. Otherwise CAL_DONE is set and
the loop closes. CAL_EN falls, leaving VCTRL at VCAL mid, and CP_EN rises.

| wait | REF cycles | time (ns) | long enough because |
|---|---|---|---|
| BIAS_WAIT | 8 | 160 | every bias line is within 5% of its value 70, 72 and 73 ns after BIAS_EN at tt_1v80_27, ss_1v71_n40 and ff_1v89_105 (bias bench, nominal, schematic) |
| REGULATOR_WAIT | 25 | 500 | VCTRL settles from 0 V to VCAL mid in 316 ns at ss_1v71_n40 (loopfilter bench, schematic) and the regulator follows within 1 mV 139 ns after a load step (ldo bench, schematic). The first count waits SETTLE more |
| SETTLE | 8 | 160 | the bank gates switch in about 1 ns and the regulator takes up the ring's new current within 1 mV in 139 ns |
| SETTLE_CAL | 15 | 300 | the calibration switch settles within 0.3 µs after a select change (201 ns at ss_1v71_n40, loopfilter bench, schematic) |

The regulator's own start from LDO_EN has not been simulated, so REGULATOR_WAIT rests on the
filter's settling and the regulator's step response alone.

A count takes its window plus about seven cycles for the handshake, so calibration ends 9.6 µs
after EN and LOCK can assert 1.6 µs later, after two count windows. From rst_n rising, with EN
written on the third REF edge, that is 11.3 µs. The loop's own acquisition adds to this unless it
fits in those last two windows. This budget was read from a scratch Icarus run with an ideal oscillator that
reaches its target as the loop closes, not from the loop model.

LOCK asserts after 32 consecutive REF cycles with PHASE_OK high and two consecutive count windows
of 32 to within one of 32. The windows run back to back while the loop is closed. While LOCK is
high, 16 consecutive cycles of PHASE_OK low, a count outside 31 to 33 or a lost count clear LOCK
and set LOL, and LOCK can assert again. A DTC jump from code 0 to 127 or back moves REFD by under
a fifth of a REF period, which moves a count by one at most, so only a recovery that holds PHASE_OK
low for 16 cycles could set LOL.

With MANUAL set, band and trim come from the BAND and ICP registers and the loop closes straight
after the regulator wait. AUTO_CAL and MANUAL both clear give the same. The mode is read when the
regulator wait ends and at every restart. RECAL, a write of a new N while EN is set, and the return
of a lost reference restart calibration from band search with the bias and regulator left on.
Clearing EN turns everything off and clears LOCK, CAL_DONE and CAL_FAIL.

The frequency counter's window is a REF flop held high for 32 or 64 cycles. Two FB flops
synchronise it, the FB counter counts every FB edge that sees it high, and at its fall the count is
held and a done flag toggles. Two REF flops bring the toggle back and the held count is read. A
count that has not returned 16 REF cycles after the window is lost. A new window opens only when
the previous one has been acknowledged, because a count left in an FB counter that stopped would
otherwise run on into the next window. A request that finds no acknowledgement within 16 cycles
is a lost count, and no window is opened.

The reference watch samples a two-bit Gray count of REF cycles in the FB domain and counts FB
edges since it last changed. Each bit changes only every second REF cycle, so an FB as slow as
about 17 MHz still sees it move, whereas a single bit toggling every cycle is aliased by FB near
25 MHz (see the note on the reference watch). After 16 FB edges with no change a lost flag is
set, which clears LOCK, sets LOR and holds CP_EN low directly, because the REF flops stop with
their clock. In a scratch Icarus run of the watch alone it was set 92, 361 and 926 ns after REF
stopped with FB at 182, 50 and 20 MHz. An outage shorter than that is not seen, and it can add up
to about 18 edges to a count. The watch is armed from band search on, so the ring's start never
reads as a loss. When REF returns, the REF domain sees the flag, sets LOR and restarts
calibration, and clears the flag through the watch's asynchronous reset, which needs no FB edge
because the ring may have stopped.

Every check below runs with the unit tests (`make unit`) and fails when its tool is missing.

| check | tool | result |
|---|---|---|
| lint | `verilator --lint-only -Wall` (Verilator 5.046) | no warning |
| synthesis | Yosys 0.69 `read_slang`, `synth -top regstrobe_logic`, `stat` | 2492 generic cells, 200 of them flops, no latch |
| trim law | the RTL's `trim_law` in Icarus against `calibration.predicted_lock` and `trim_code` | equal on 28,529 of 28,544 count triples (cL 40 to 64, cM and cH up to 100, and a coarse grid to 255), the rest having D = 0 |
| reset | `benches/logic_reset.sv` in Icarus, read by `regstrobe/logicreset.py` | no output bit X or Z of 46, with rst_n low, REF running and FB low |

Where D is exactly zero the model's slope is zero up to rounding, and it returns either trim 31 or
a refusal. The RTL takes trim 31 with RANGE low there, the largest current, in the 15 such triples.

## Model

`model/` is a phase-domain model in NumPy and SciPy. Its open loop is

    G(s) = (ICP / 2π) · Z(s) · Hldo(s) · KVCO · e^(−s(T/2 + td)) / (s · N)

with Z(s) the filter, Hldo(s) the regulator's measured transfer (its doublet included), T/2 for the
PFD's sampling and td for the PFD, pump and divider delay. Bandwidth is the unity-gain frequency of
G and the phase margin is read there, for N from 11 to 16, each with the band and trim that
calibration picks at the corner. Because a count window can read one FB period more than the lower
count that the picks take, the bandwidth and margin are also found at every other band that band
search can then end at, each with its own trim, lock point, pump current and regulator, and the
bandwidth and margin rows take their extremes over every such pick. Each noise source reaches the
output phase through its own transfer: the ring's free-running phase noise (from its impulse
sensitivity function and `.noise` at the cycle's bias points, `regstrobe/ringnoise.py`), the
regulator's output noise through KVCO, pump and bias current noise through the filter, and the
filter resistor. Random jitter is
integrated from 10 kHz to 25 MHz at N = 16. It is always a model estimate from device noise. The
DTC's ramp and threshold, the PFD's edges and the divider's FB edge enter as edge-time noise from
`.noise` at each switching point (`regstrobe/pathnoise.py`), through N times the closed loop. It
leaves out the reference and the DTC's reference loop. An event-driven part runs the same
loop cycle by cycle and gives the settling of a 1 ns phase step, read with the same definition as
the transistor runs (`measure.settling_time`, to 100 ps).

Every parameter comes from a run of the corner's own netlist made by the model bench
(`benches/model.py`): ring frequency of every band, the calibration picks for each N, the pump's
current at the chosen codes, the regulator's transfer and noise, `.noise` on the pump and bias, the
filter as built, the loop's delays and the ring's phase noise.

The logic runs in a large-signal plant of the same loop (`model/acquisition.py`), driven by the
logic's own outputs one reference period at a time. Each band's ring frequency is the quadratic
through its three calibration points, zero below the quadratic's root under VCAL low so that a
ring can stop. The pump gives (8 + TRIM) / (1 + RANGE) units, the unit taken from the pump current
that the model bench measured at its N = 16 code. The filter is the fitted R, C1 and C2, the
calibration switch pulls VCTRL and C1 to the selected VCAL through 1 kΩ each, and the regulator is
the N = 16 fit scaled to unity at DC. The tri-state PFD holds its reset for the measured pump
on-time, and PHASE_OK is high when UP and DN were both low at the samples 1 ns after REFD and
after FB. A DTC code is taken on REF's falling edge and delays REFD by 3 ns / 127 a code, the
design review's bound for a 0 to 127 jump. The ring gives no FB until BIAS_EN and LDO_EN have both
been high for 71.5 ns, the bias block's start-up at ss_1v71_n40 (bias bench, nominal, schematic).
`make corners` runs the model bench at the three CI corners and writes each corner's parameters
to `model/corners/` with `model/corners.py`.

The logic bench (`benches/logic.py`) drives the Verilator build of the RTL through cocotb with the
loop closed around that plant and prints one line a case, then the failed cases, the cases and
the reset test's unknown outputs. The model bench runs the same build from reset release to LOCK
at N = 11 and 16 with its own measured parameters (`regstrobe/locktime.py`) and prints
`lock_time_us`. In the clean-clone run the lock time was 11.28 and 11.30 µs at tt_1v80_27, 11.78
and 11.30 µs at ss_1v71_n40, and 11.32 and 11.36 µs at ff_1v89_105, at N = 11 and 16.

| case | checks | result |
|---|---|---|
| lock, N = 11 and 16 at each CI corner | CAL_DONE, no CAL_FAIL, LOCK, phase within 100 ps 64 cycles after LOCK | six pass, LOCK after 11.28 to 11.78 µs |
| picks at tt_1v80_27, N = 11 to 16 | a band that either count reading of the search gives, the range and a trim within one code of the calibration law at that band | pass; the model bench's lower-count pick at N = 11, 12, 13 and 15, one band slower at 14 and 16 |
| end bands | curves scaled so that the search ends at band 0, then 15 | lock at both |
| target outside every band | CAL_FAIL, CP_EN, LOCK and CAL_DONE low | pass |
| FB at 0.7 and 1.3 of target | COUNT near 22 and 41, search toward band 0 and 15 | COUNT 22 and 23, and 42 |
| FB 1% fast, FB leading | no LOCK over 20 µs | pass, counts 32 and 33 |
| REF lost in lock and in band search, FB then stopped | LOR, LOCK and CP_EN while REF is missing, restart, lock again | pass, the watch acting after 28 and 17 cycles |
| DTC 0 to 127 and back in lock | LOL low, LOCK high | pass |
| N written in lock, N = 10 and 17 | restart and lock at the new N, the others refused | pass |
| reset in calibration | reset values, then calibration and lock | pass |

A count window reads the whole number of FB periods just below or just above the periods it spans,
depending on its phase against FB, while the model bench's picks take the lower count. So a band
whose count at VCAL mid lies within one of 32 can be picked either way, and a trim can move by one
code (see the note on the band count). Every case but the locks at three corners runs with the tt_1v80_27 parameters. The
whole bench takes about 90 s of processor time, the build included.

## Sign-off

The project needs the machine's `signoff` command, which judges the benches against the
specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. The main
configuration is `signoff/regstrobe.toml`, of kind models, which includes the locked limits in
`signoff/regstrobe.limits.toml` and adds rows of the project's own; the drawn DTC has its own,
`signoff/dtc.toml` (see Layout). Rows, cells and faults that are
not yet built or not yet met stand in `signoff/pending`, each with its reason, and CI prints that
list before the run.

| bench | kind | figures |
|---|---|---|
| `ring` | ngspice deck | band cover and overlap between the corner's own VCAL low and high, supply-ripple TIE, KVCO/f at the lock point |
| `ring_bank` | ngspice deck, post script | bands 7 and 8 at VCAL low and high, their overlap, for the band-bank fault |
| `pump` | ngspice deck | net charge at zero phase over the pump current at the two trims that bracket calibration's picks; extra charge over ICP at four phase errors; enable time; 30 mismatch samples at typical |
| `pfd` | ngspice deck | net pump charge at 16 phases over ±TREF/2 with FB high for one CLK period, count of wrong signs; reset width, PHASE_OK |
| `dtc` | ngspice deck, post script | the code sweep, five mismatch samples a corner: range, smallest step, best-fit INL, operating point of the reference loop (fails outside the rails) |
| `dtc_range` | ngspice deck, post script | codes 0 and 127 held from the operating point for 28 cycles each, nominal: range from the mean delay of each code's last eight cycles (`signoff/dtc.toml`) |
| `dtc_hold` | ngspice deck, post script | code 127 held, nominal: start-up cycles, code-127 edge, odd and even delays, supply sensitivity settled and immediate |
| `model` | command | the model's bandwidth and phase margin over N = 11 to 16 and every band calibration can pick, random jitter, regulator noise, lock time of the logic's RTL around the model at N = 11 and 16 |
| `loop` | command | the shared calibration, the model's phase step, then the two settling runs and the two transistor runs: lock error, static phase error, excursion, count and sign errors, judged cycles, power, reference spur, model error |
| `logic` | command, no corners | the logic's RTL in Verilator through cocotb with the loop closed around the model, 24 cases, count of failed cases; the Icarus reset test's unknown outputs |

| own row | figure | limit |
|---|---|---|
| `pfd_wrong_sign` | `pfd.wrong_sign_count` | 0 |
| `transistor_judged` | `loop.transistor_judged_cycles` | at least 6 |
| `dtc_oddeven` | `dtc_hold.oddeven_ps` | 3 ps |
| `dtc_edge127` | `dtc_hold.edge127_ns` | 7 ns |
| `dtc_start` | `dtc_hold.settle_cycles` | 22 cycles |
| `pump_linearity` | `pump.extra_charge_ps` | 5 ps |
| `pump_enable` | `pump.enable_ns` | 5 ns |
| `regulator_noise` | `model.regulator_noise_nv` | 10 nV/√Hz |
| `band_overlap_bank` | `ring_bank.overlap_pct` | at least 5% |
| `bandwidth_low_tt` | `model.bandwidth_min_mhz` at tt_1v80_27 | at least 1.4 MHz |

The whole transistor deck needs about 211 s of CPU for 100 ns, so the closed loop is run in the
two-run form that the specification allows. After the shared calibration (band search and trim as
the logic does them, from the corner's own ring and pump runs), four runs go as parallel
single-thread ngspice processes, each bounded by its length and time step:

| run | blocks as transistors | start | figures |
|---|---|---|---|
| settling, 1 ns step | bias, DTC, PFD, pump, filter, regulator | steady state with the pump on, REF moved 1 ns after five cycles, 2.5 µs after the step | lock error, static phase error, settling to 100 ps, largest excursion |
| settling, FB leading | the same | FB 2 ns ahead of REFD, one cycle and 1.3 µs | lock error |
| transistor, REFD 80 ps ahead | all | in lock, CP_EN high, the ring's running current on VREG | count, sign and peak error of each of ten cycles |
| transistor, REFD 80 ps behind | all | the same | the same, power, reference spur |

Every run starts its DTC and PFD from a state run of the DTC with its bias, the PFD and the wire
loads on REFD (24 reference cycles from the operating point, FB a copy of REFD), taken so that the
DTC sees one reference period from its last edge in the state run to the run's first. The DTC's
reference loop starts from a preset and settles to 1 ps in 9 to 15 cycles from its operating point
at code 0, and a run that started it there would measure that settling rather than the loop. The settling runs' first reference edge is moved
into the first quarter of a period by starting the stand-in divider's count later; the transistor
divider's first FB comes about 19 ns after its reset, so the transistor runs start with REF high.

The transistor pilot starts exactly as its pair does, with the reference already running, and
places REFD's first edge on the divider's first FB edge, corrected by its own FB period. The pair
then starts 80 ps either side of that placement and is judged from its first cycle. Either run
peaking past 100 ps fails the bench, because such a run did not start in lock.

The settling runs use stand-ins for the ring, output buffer and divider (`behavioural/oscillator.spice`),
fitted to the corner's own ring runs and checked against them for FB's period, width and edge and
the ring's current. The transistor runs read the pump's charge through a 0 V source in series with
its output, and the sign of each cycle is judged from the difference between the two runs, so drift
common to both cancels. A cycle with a missing REFD, FB or CLK_OUT edge counts as an error. A pair
with fewer than six judged cycles withholds its sign figure, so the sign row fails, while the count
and the settling runs' figures stand. The static phase error is read at the end of the step run,
the one settled there; the lock error is the worse of the two settling runs.

The other decks in `benches/` (`gmid`, `bias`, `ldo`, `loopfilter`, `divider`, `outbuf`) are design
benches without rows.

## Use

The main job, on a fresh machine:

    make loop CORNER=tt_1v80_27

It installs the Python packages it needs and prints the calibration picks, the lock error, the
static phase error and the power. The tests:

    make test

draw the DTC, run the unit tests of the measurement, calibration and model code and then
`signoff run` on both configurations in `signoff/`: `signoff/regstrobe.toml`, and
`signoff/dtc.toml` once the first has reached its planted faults, which leave most cores idle.
CI calls `make test` from `.ci/run`.

| target | does |
|---|---|
| `make gds` | draws the DTC (`layout/dtc.py`) into `build/gds/dtc.gds`; every target that simulates the DTC calls it |
| `make dtc-layout` | draws the DTC, runs its DRC, LVS and extraction (`signoff/dtc.toml`) and writes `build/extracted/dtc.spice` |
| `make dtc-plot` | the layout plot `doc/plots/dtc_layout.png`, by KLayout (`layout/dtc_png.py`, run with `$PYTHON_EXE`, which has the klayout module) |
| `make gmid` | gm/ID tables of the four core devices at three corners, in `build/gmid/` |
| `make benches CORNER=...` | the block benches at one corner |
| `make loop CORNER=...` | the loop bench at one corner |
| `make model CORNER=...` | the loop bench at one corner, printing the model's and the transistors' settling times and the model error |
| `make crossings` | each block's bench at the crossings (`benches/crossings.toml`) and the ring's temperature swap, outside CI; results in `doc/crossings.md` |
| `make test` | the DTC drawn, unit tests, then `signoff run` on both configurations |
| `make ledger` | the processor time of every run of the last `signoff run` of each configuration, by bench (`doc/ledger.py`); `.ci/run` prints it after the tests |

`doc/plots.py` draws the tuning curves, the phase noise by source and the phase step from the JSON
records that the model and loop benches write in their run folders.

## CI time

`.ci/run` of commit 3ada5eb on a clean clone with an empty HOME, the first with the extracted DTC,
took 103.6 minutes on 8 cores (spec check 86 minutes, planted faults 16.5, `signoff/dtc.toml`
beside the faults), over the 90 allowed; `ci_time` in `signoff/pending` says what is done and
what is not. Its ledger:

| part | bench | runs | time of one run (s) | total (min) | share (%) | measured as |
|---|---|---|---|---|---|---|
| spec | dtc | 15 | 992 to 1248 | 284.9 | 41.0 | processor time |
| spec | loop | 3 | 4900 to 5403 | 253.9 | 36.6 | processor time |
| spec | ring | 3 | 572 to 593 | 29.0 | 4.2 | processor time |
| faults band_bank run | ring | 3 | 448 to 548 | 25.5 | 3.7 | processor time |
| spec | model | 3 | 314 to 830 | 24.5 | 3.5 | processor time |
| spec | pump | 33 | 28 to 142 | 24.0 | 3.5 | processor time |
| faults pump_trim_mirror run | model | 3 | 318 to 631 | 21.6 | 3.1 | processor time |
| spec | dtc_hold | 3 | 370 to 447 | 20.7 | 3.0 | processor time |
| spec | pfd | 3 | 112 to 126 | 5.9 | 0.9 | processor time |
| faults band_search run | logic | 1 | 137 | 2.3 | 0.3 | processor time |
| spec | logic | 1 | 96 | 1.6 | 0.2 | processor time |
| all | | 71 | | 694.0 | 100 | |
| `signoff/dtc.toml` spec | dtc | 3 | 808 to 875 | 42.3 | | processor time |

The extracted DTC's sweep costs about twice the schematic's processor time with only about 14%
more time points; a run with every coupling capacitor moved to ground cost the same, so the
wiring capacitors are not the cause. The earlier runs below are kept for comparison.

### Stages, faults and cores

`doc/ledger.py` also tables each stage of a run (the spec check and each planted fault) with its
processor time and its wall time, taken from the first to the last file written in its run
folders, and the cores it kept busy on average.

Since that run the faults and the DTC configuration read short benches (see the note on the
faults' and the DTC configuration's benches). The table gives the expected change, from the runs
named there and in the ledger above; no clean-clone run of these commits has been made.

| part | processor time before (min) | after (min) | after, from |
|---|---|---|---|
| band-bank fault | 25.5 | 0.7 to 0.8 | `ring_bank`, three corners, 12.6 to 16.1 s a run |
| trim-mirror fault | 21.6 | 3.0 to 10.5 | `model` at tt_1v80_27, 181.5 s alone with the fault, 318 to 631 s a corner in that run |
| `signoff/dtc.toml` range | 42.3 | 7.1 | `signoff run signoff/dtc.toml -j 2` of commit d6d982e, 135 to 154 s a run, 4.6 minutes of wall time, SIGNOFF PASS |

That is about 70 to 80 processor minutes, a tenth of the whole. The fault stage's wall time was
16.5 minutes, set by the reruns of the ring and model benches at three corners. It should now be
set by one model run at tt_1v80_27 and the logic bench's run (137 s of processor time), about 3 to
6 minutes, with the DTC configuration's three range runs of about 2.4 minutes beside it. The spec check, 86 minutes in that run, is not changed.

`signoff run` counts one core for each run, and `-j` sets only the number of runs. The loop bench
holds up to WORKERS ngspice processes for its own runs (`regstrobe/loopbench.py`) and one more for
the model's runs, which go beside them. A loop bench at tt_1v80_27 with WORKERS at 2 held one to
three processes over its first 4.7 minutes (counted every 10 s, the run stopped there). With
WORKERS at 4, three loop benches and five other runs can hold 20 processes on the 8 cores that
`signoff run` counts as 8 runs. A smaller `-j` does not help, because each loop bench still counts
as one core, so the loop benches stay oversubscribed while the other benches lose cores, and once
the loop benches end the run uses fewer cores than it has. A core shared costs processor time, as
the runs below show (`dtc_range` at tt_1v80_27, extracted, nominal, commit 9985412, with other work
on the machine at a load of 4.4 to 6.5).

| placement | processor time a run (s) |
|---|---|
| one run pinned to one core | 144.3 |
| two runs pinned to two cores | 144.5, 141.0 |
| two runs pinned to one core | 182.7, 183.0 |

So time sharing adds about 27% of processor time to each run that shares a core, which matches
the sampled DTC sweeps' 992 to 1248 s in the sign-off run against 577 to 911 s alone. The make
target keeps `signoff run` at its default cores and WORKERS stays at 4. WORKERS at 2 would bring
the peak to 14 processes but run the loop bench's four closing runs in two waves, and neither
effect could be measured in a full run.


`.ci/run` of commit 2cf63ef on a clean clone with an empty HOME (the clean-clone run of the Results)
took 76 minutes on 8 cores: 53.5 minutes in the sign-off run's spec check and 18.3 in the planted
faults, against 82 and 95 minutes in the two runs before and the 60 aimed at. It then stopped on
the ledger, which read the reset test's own Icarus log inside the logic bench's run folder as a
run and found no processor time in it. The ledger now reads only the logs of the run folders that
`signoff run` makes, and it tables that run's folder as below.

The ledger is made by `doc/ledger.py` (`make ledger`). The loop, model and logic benches count their
own processor time and that of every simulation they waited for, and every deck prints its own as
`deck_cpu_s` (`benches/deck_cpu.sh`).

| part | bench | runs | time of one run (s) | total (min) | share (%) | measured as |
|---|---|---|---|---|---|---|
| spec | loop | 3 | 3707 to 3995 | 190.5 | 41.3 | processor time |
| spec | dtc | 15 | 386 to 596 | 128.9 | 28.0 | processor time |
| spec | ring | 3 | 643 to 677 | 33.0 | 7.2 | processor time |
| faults band_bank run | ring | 3 | 526 to 560 | 27.3 | 5.9 | processor time |
| spec | pump | 33 | 28 to 179 | 26.9 | 5.8 | processor time |
| spec | model | 3 | 307 to 362 | 16.8 | 3.7 | processor time |
| faults pump_trim_mirror run | model | 3 | 282 to 360 | 15.5 | 3.4 | processor time |
| spec | dtc_hold | 3 | 194 to 247 | 11.1 | 2.4 | processor time |
| spec | pfd | 3 | 132 to 152 | 7.2 | 1.6 | processor time |
| faults band_search run | logic | 1 | 128 | 2.1 | 0.5 | processor time |
| spec | logic | 1 | 93 | 1.5 | 0.3 | processor time |
| all | | 71 | | 461.0 | 100 | |

The spec check holds 416 processor minutes, 52 minutes on eight cores at best, and took 53.5. The
faults run one after another, each at its three corners side by side, so the fault stage is the sum
of its longest runs (the band-bank fault's ring bench, the trim-mirror fault's model bench and the
band-search fault's logic bench) and leaves most cores idle. The loop benches start first, hold
four ngspice processes each, and took 28 to 38 minutes of wall time.

The 60 minutes aimed at are not reached. The ring bench's two lock-point runs could run beside its
sweeps as separate processes, which would bring its wall time to about 270 s at tt_1v80_27
(estimated from its processor time by run) with the same processor time, and so shorten the fault
stage by about four minutes; the bench is a deck and was not split.

### Changes since the run of 815311a

The benches below were run one at a time with `signoff sim ... --corner X` (schematic, the machine
about half loaded), before and after each change, and every figure they print was compared.

| bench, corner | CPU before (s) | CPU after (s) | figures |
|---|---|---|---|
| model, tt_1v80_27 | 403.0 | 273.3 | all 127 printed values the same |
| model, ss_1v71_n40 | 341.6 | 231.0 | all 127 printed values the same |
| pump sample 1, tt_1v80_27, two runs side by side, twice | 46.4, 44.4 | 39.3, 40.5 | the same to the last digit |
| pump, tt_1v80_27, 30 samples and nominal | | | every printed value as in the run of 815311a |
| pump nominal, ss_1v71_n40, two runs side by side | 135.8 | 128.4 | all 18 printed values the same |
| ring, tt_1v80_27 | 570.5 | not changed | every printed value as in the run of 815311a |

The model bench runs each band's ring points in one deck and gives the DTC's threshold and gate
sweeps a deck each with their own instance (see the note on the model bench's time). The pump's
charge runs stop at FB's rise at 40 ns (see the note on the pump bench's time). The loop bench's
closed-loop runs and pilots use KLU, which takes 0.74 to 0.76 of the default solver's CPU on the
same decks side by side and moves the loop's rows by up to 0.11 ps at tt_1v80_27 and 0.42 ps at
ss_1v71_n40, with no judged cycle, count or sign changed (see the note on the loop bench's solver).
In the clean-clone run the loop benches took 3707 to 3995 s of processor time, against 5596 to
6009 s in the run of 815311a.

What was measured and not cut:

| runs | CPU at tt_1v80_27 | why not cut |
|---|---|---|
| ring bench | 147 s in the three band sweeps, 369 s in the two lock-point runs | two ripple periods in place of four read the supply TIE 0.08 ps low (see the note on the ring bench's time) |
| loop's shared calibration | 423 s, 12 ring runs of 20 to 36 s and a lock run of 84 s | each run is needed by the next, and loading a deck is a small part of a run |

The step run of the loop bench is not shortened, because its static phase error is still moving at
its end (see the note on the loop's timing).
