# regstrobe

regstrobe is an integer-N charge-pump PLL that clocks the DDR PHY of a memory controller on
SKY130. It runs from 1.8 V ±5% over −40 to 105 °C, takes a 50 MHz reference and gives 550 to
800 MHz with N from 11 to 16 (1100 to 1600 MT/s). A charge-redistribution constant-slope
digital-to-time converter (DTC) delays the reference edge ahead of the phase detector, so the
locked clock can be placed against the strobe in steps of about 17 ps.

```
REF ──► dtc ──REFD──► pfd ──UP/DN──► chargepump ──► loopfilter ──VCTRL──► ldo ──VREG──► ring ──► outbuf ──► CLK_OUT
         ▲                │ PHASE_OK      ▲ ◄──VCALM──  ▲                  ▲             ▲                     │
  D[6:0], L[3:0]          │        T[4:0], RANGE     CAL_EN             LDO_EN        B[3:0]                   │
                          │            CP_EN         S1, S0                                                    │
                          └──── FB ◄──── divider (4 TSPC 2/3 cells, N 11..16) ◄────────────────────────────────┘
                                           P[3:0], E, RESETB
BIAS_EN ──► bias (beta multiplier) ──► IBCP to the pump, IBLDO to the filter and regulator, IBDTC to the dtc
```

The ring is supply-tuned. The regulator makes VREG follow the filter voltage at unity gain, so the
oscillator gain is that of the ring against its own supply, about 2.8 per volt of KVCO/f at the
lock point. The calibration voltages (VCAL low, mid and high) come from a replica of the ring's
lvt thresholds, with VCAL low and high fixed fractions (0.84 and 1.16) of VCAL mid. The pump's
unit current is VCAL mid across a res_high_po resistor, so the gain that calibration measures and
the pump current carry the same factor, and the trim law ICP = (8 + TRIM) units, halved by RANGE,
holds the bandwidth free of VCAL mid and N. The filter is 5 kΩ in series with 114 pF, shunted by
2.15 pF (C1/C2 = 50 with the 136 fF that VCTRL carries), and calibration picks about 15 to 20 µA.

## Blocks

Each block is one hand-written subcircuit in `spice/`, with the reason for each size beside the
device. `spice/regstrobe.spice` joins them with estimated wire loads. The DTC is drawn, so its
nets carry the wiring of its extracted layout instead, and every bench that holds the DTC
simulates that netlist.

| block | function | ports |
|---|---|---|
| `pfd` | TSPC tri-state phase-frequency detector whose UP and DN hold until reset whatever the inputs' duty, with matched output paths, and PHASE_OK sampling UP after REFD and DN after FB | REFD FB UP UPB DN DNB PHASE_OK VDD VSS |
| `chargepump` | current steering with a unity-gain replica buffer, ICP = (8 + TRIM) units, halved by RANGE, with its mirrors biased while CP_EN is low and only the switch drive gated | UP UPB DN DNB T0..T4 RANGE CP_EN IBCP VCALM VOUT VDD VSS |
| `loopfilter` | R (5 kΩ), C1 (114 pF) and C2 (2.15 pF) of res_high_po and cap_mim_m3_1, the VCAL generator and the calibration switch | VCTRL CAL_EN S0 S1 VCALM IBLDO VDD VSS |
| `ldo` | PMOS regulator with a two-stage error amplifier sized for output noise, VREG follows VCTRL, its bias filter bypassed while it lags the line and its first stage pulled down while VREG starts | VCTRL VREG IBLDO LDO_EN VDD VSS |
| `ring` | three-stage lvt inverter ring on VREG with four bits of switched MIM bands | VREG B0..B3 OSC VSS |
| `outbuf` | level restoration from VREG to 1.8 V, drives CLK_OUT and the divider | IN VREG OUT VDD VSS |
| `divider` | four TSPC 2/3 cells with range extension, FB high for one CLK period | CLK P0..P3 E FB RESETB VDD VSS |
| `bias` | beta multiplier with start-up, IBCP, IBLDO and IBDTC as gate lines of 10 µA diodes | BIAS_EN IBCP IBLDO IBDTC VDD VSS |
| `dtc` | constant-slope discharge from a start voltage set by a 7-bit MIM charge-redistribution DAC, with the discharge current from a switched-capacitor reference loop whose two sense capacitors swap break-before-make, the loop clamped to one operating point and preset from IBDTC | IN OUT D0..D6 L0..L3 IBDTC VDD VSS |

## Ports

The analog top, `regstrobe` in `spice/regstrobe.spice`, is driven by the logic, `regstrobe_logic`
in `rtl/`.

| analog port | direction | logic port | function |
|---|---|---|---|
| REF | in | `ref_clk` | 50 MHz reference |
| CLK_OUT | out | | 550 to 800 MHz clock |
| FB | out | `fb` | divided clock, high for one CLK period |
| PHASE_OK | out | `phase_ok` | high when UP was low 1 ns after REFD and DN low 1 ns after FB |
| D0..D6 | in | `dtc_code` | DTC code, retimed on REF's falling edge |
| L0..L3 | in | `dtc_load` | DTC ramp load code |
| B0..B3 | in | `band` | ring band, a set bit connects its bank |
| T0..T4, RANGE | in | `trim`, `icp_range` | pump current |
| CP_EN | in | `cp_en` | pump output enable |
| CAL_EN, S0, S1 | in | `cal_en`, `cal_s0`, `cal_s1` | calibration switch and its VCAL select |
| P0..P3, E, RESETB | in | `div_p`, `div_e`, `div_resetb` | divide ratio and divider reset |
| LDO_EN, BIAS_EN | in | `ldo_en`, `bias_en` | regulator and bias enables |
| VDD, VSS | | | 1.8 V supply |

The calibration select {S1, S0} is 00 for VCAL mid, 01 for low and 10 for high. A higher band
code is a slower band. The divider gives N = 8 + 4·P2 + 2·P1 + P0 with E low, and N = 16 with
E high and P3..P0 low. The logic also has `rst_n`, an 8-bit register port (`bus_addr`,
`bus_wdata`, `bus_we`, `bus_rdata`) and the status outputs `lock`, `lol`, `lor`, `cal_done` and
`cal_fail`.

## Registers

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

Setting EN starts the bias, then the regulator, the divider and the calibration switch at VCAL mid
with band 0. Band search then keeps each band bit from B3 down when FB gives 32 or more edges in
32 REF cycles. At the chosen band the trim counts over 64 cycles at VCAL low, high and mid give
TRIM and RANGE by the trim law of `regstrobe/calibration.py`. CAL_FAIL is raised, with the pump off
and VCTRL held at VCAL mid, when the target lies outside the band's counts or the trim law has no
solution. Otherwise CAL_DONE is set, CAL_EN falls and CP_EN rises.

LOCK asserts after 32 consecutive REF cycles with PHASE_OK high and two consecutive count windows
within one of 32. While LOCK is high, 16 consecutive cycles of PHASE_OK low, a count outside 31 to
33 or a lost count clear LOCK and set LOL, so a DTC jump from code 0 to 127 or back does not. A
lost reference, seen by a watch in the FB domain, clears LOCK, sets LOR and holds CP_EN low, and
calibration restarts once REF returns. With MANUAL set, band and trim come from the BAND and ICP
registers. RECAL and a write of a new N while EN is set restart calibration from band search.
Clearing EN turns everything off and clears LOCK, CAL_DONE and CAL_FAIL. The clock domains, waits and checks are described in the note
on the logic's design.

## Layout

The DTC is the one block drawn. `layout/dtc.py` is a gdstk script that reads the `dtc`
subcircuit of `spice/dtc.spice`, places each device as the kit's nfet_01v8, pfet_01v8,
pfet_01v8_lvt, res_high_po_0p35, res_xhigh_po_0p35 or cap_mim_m3_1, and draws the wires between
them into `build/gds/dtc.gds` (top cell `dtc`). GDS and extraction output are build products and
are not committed.

![DTC layout](doc/plots/dtc_layout.png)

The capacitor array stands at the left. The DAC is an inner grid of 16 × 8 unit capacitors
(2.09 µm, one device each) in a ring of dummies with both plates on VSS, every bit in
point-symmetric pairs about the array centre. Cf, Cs1 and Cs2 sit on one VSS plate at the array's
right edge, Cs1 and Cs2 mirror images of each other. The transistor strip to the right holds an
nmos row over a VSS rail, a met3 wiring channel and a pmos row under a VDD rail. The ramp track
lies between VSS tracks, and the quiet nets cross the drivers in met4 over a met3 VSS plate. The
floorplan is given in the notes on the DTC's layout and its capacitor array.

`signoff/dtc.toml`, of kind analog, holds the DTC alone: DRC in the kit's KLayout deck and in
Magic's full rules, LVS in netgen after Magic's extraction, capacitance-only extraction, the
range row from the `dtc_range` bench (codes 0 and 127 held from the operating point, 28 cycles
each, the range from the mean of each code's last 8 cycles), and the planted fault `tests/faults/dtc_via.patch` (a via2 left
out of a bit driver's drain), which LVS must catch. `signoff/regstrobe.toml` gives the DTC its
layout key, so from commit 3ada5eb on every DTC, model and loop figure of the main configuration
comes from the extracted DTC.

| figure | value | run |
|---|---|---|
| size | 538.7 × 49.7 µm, 26,785 µm² | `signoff run signoff/dtc.toml --only drc,lvs,pex` of commit 3ada5eb |
| DRC, KLayout deck and Magic | 0 errors | the same |
| LVS | match | the same |
| extracted devices | 184 cap_mim_m3_1 (53 dummies), 162 nfet_01v8, 136 pfet_01v8, 7 pfet_01v8_lvt, 4 poly resistors | `signoff extract`, the same commit |
| wiring capacitance, all nets | 2,475 fF in 2,020 capacitors | the same |
| wiring on ramp, vcap, sc1, sc2 | 27.3, 126.7, 64.4, 64.2 fF | the same |
| LSB and range at tt_1v80_27, ramp wiring as drawn and taken out | 17.83 and 14.90 ps, 2.264 and 1.892 ns | held codes 0 and 127, extracted, run by hand (note on the DTC's layout) |

## Model

`model/` is a phase-domain model in NumPy and SciPy with the open loop

    G(s) = (ICP / 2π) · Z(s) · Hldo(s) · KVCO · e^(−s(T/2 + td)) / (s · N)

where Z(s) is the filter, Hldo(s) the regulator's measured transfer, T/2 the PFD's sampling and td
the PFD, pump and divider delay. Every parameter comes from runs of the corner's own netlist made
by the model bench. Bandwidth and phase margin are read for N = 11 to 16 at every band that
calibration can pick. Random jitter is integrated from 10 kHz to 25 MHz at N = 16 and is always
a model estimate from device noise. It leaves out the reference and the DTC's reference loop. An
event-driven part gives the settling of a 1 ns phase step, and a large-signal plant
(`model/acquisition.py`) closes the loop around the logic's RTL for the lock time and the logic
bench. The plant holds the ring off after LDO_EN for its corner's start, which the coldstart and
restart benches measure on transistors and `make corners` writes into the corner's plant file. The note on the
phase-domain model gives the equations and parameters.

## Results

Every figure names its run and what it was simulated from. Most come from four runs, each
`.ci/run` on a clean clone with an empty HOME, and the others name their own.

| run | commit | started | DTC simulated from |
|---|---|---|---|
| clean-clone run of 2cf63ef | 2cf63ef | 18:21, 21 December | schematic |
| clean-clone run of 3ada5eb | 3ada5eb | 01:09, 22 December | extracted layout (Magic, capacitance only) |
| clean-clone run of 7b37827 | 7b37827 | 17:55, 22 December | extracted layout, windowed reference loop, four-stage output buffer |
| clean-clone run of abd6e1f | abd6e1f | 08:30, 23 December | extracted layout, regulator with the start bypass and pull-down |

In the run column "schematic" means transistor netlists with junction areas and estimated wire
loads, "extracted DTC" means the DTC from its extracted layout with the other blocks as
schematics, and "model" means the phase-domain model with parameters from the schematic.

| figure | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 | limit | run |
|---|---|---|---|---|---|
| band cover, low and high (MHz) | 319.5, 1551 | 317.6, 2002 | 327.6, 1216 | 550, 800 | ring bench, 2cf63ef, schematic |
| least band overlap (%) | 71.6 | 79.9 | 63.0 | 5 | ring bench, 2cf63ef, schematic |
| supply TIE at 800 MHz, 20 mV at 10 MHz (ps pp) | 17.30 | 22.37 | 17.53 | 30 | ring bench, 2cf63ef, schematic |
| TIE of the same run without ripple (ps pp) | 5.36 | 2.58 | 8.75 | | ring bench, 2cf63ef, schematic |
| bandwidth, least and greatest over N = 11 to 16 and every band calibration can pick (MHz) | 1.84, 1.97 | 1.89, 2.03 | 1.79, 1.92 | 1.4 to 2.8 | model bench, 2cf63ef, model |
| least phase margin (°) | 61.4 | 61.1 | 60.0 | 55 | model bench, 2cf63ef, model |
| random jitter, model estimate (ps rms) | 5.57 | 5.18 | 6.21 | 15 (12 stretch) | model bench, 2cf63ef, model |
| regulator output noise, 100 kHz to 10 MHz (nV/√Hz) | 6.27 | 5.56 | 7.69 | 10 | model bench, 2cf63ef, schematic |
| lock time from reset release, worse of N = 11 and 16 (µs) | 11.40 | 11.88 | 11.42 | 20 | model bench, clean-clone run of abd6e1f, logic RTL around the model |
| failed cases of the logic bench, of 27 | 0 | | | 0 | logic bench, clean-clone run of abd6e1f, RTL around the model with every corner's parameters |
| FB count of band search's first window against the settled count, power-up and restart | 29 of 29, 29 of 28 | 32 of 33, 33 of 33 | 26 of 26, 26 of 26 | within 1 | coldstart and restart benches, clean-clone run of abd6e1f, schematic |
| regulator start, LDO_EN to VREG within 10 mV of settled, power-up and restart (µs) | 0.31, 0.21 | 0.52, 0.32 | 0.21, 0.16 | 0.76 | coldstart and restart benches, clean-clone run of abd6e1f, schematic |
| output bits X or Z after reset, of 46 | 0 | | | 0 | reset test, 2cf63ef, RTL in Icarus |
| band, trim, range picked at N = 16 | 5, 10, 0 | 8, 8, 0 | 2, 13, 0 | | loop bench, 3ada5eb, schematic |
| KVCO/f at the lock point (1/V) | 2.83 | 2.83 | 2.80 | | loop bench, 3ada5eb, schematic |
| ICP at the chosen code (µA) | 17.77 | 16.72 | 19.64 | | loop bench, 3ada5eb, schematic |
| lock error, peak over the last ten cycles, worse of the two settling runs (ps) | 41.5 | 49.2 | 31.6 | 100 | loop bench settling runs, 7b37827, extracted DTC |
| static phase error, DTC at code 0, end of the step run (ps) | −1.92 | −4.48 | 3.50 | ±30 | loop bench step run, 7b37827, extracted DTC |
| phase error at 30, 50 and 70% of VDD, end of the step run (ps) | −6.5, −1.9, +1.7 | −11.3, −4.5, +0.8 | +0.4, +3.5, +6.2 | | loop bench step run, 7b37827, extracted DTC |
| REFD and FB 10 to 90% rise, end of the step run (ps) | 54.9, 59.9 | 62.8, 76.3 | 52.2, 52.7 | | loop bench step run, 7b37827, extracted DTC |
| static phase error goal, loop plus three sigma of the corner's pump samples (ps) | 24.0 | 44.8 | 18.9 | 30 | loop and pump rows, 7b37827; missed at ss |
| settling of the 1 ns step to 100 ps, transistors and model (µs), model error | 0.44, 0.42, 4.5% | 0.32, 0.12, 62.5% | 0.52, 0.52, 0.0% | 20% | loop bench, 7b37827, extracted DTC and model; missed at ss |
| undershoot of the step, transistors and model (ps) | 117.4, 115.8 | 102.1, 99.7 | 156.5, 158.4 | | loop bench, 7b37827, extracted DTC and model |
| count errors, sign errors, judged cycles of the transistor runs | 0, 0, 7 | 0, 0, 7 | 0, 0, 8 | 0, 0, 6 | loop bench transistor runs, 7b37827, extracted DTC |
| own start frequency error of the runs ahead and behind (ppm) | +701, −607 | +693, −560 | +704, −629 | | loop bench transistor runs, 7b37827, extracted DTC |
| peak phase error of the runs ahead and behind, started 75 ps either side (ps) | 72.6, 77.1 | 74.5, 76.5 | 71.7, 77.8 | 100 | loop bench transistor runs, 7b37827, extracted DTC |
| power at 800 MHz (mW) | 8.58 | 9.89 | 8.24 | 20 at tt | loop bench transistor runs, 7b37827, extracted DTC |
| reference spur (dBc) | −52.6 | −54.9 | −51.4 | −35 stretch | loop bench transistor runs, 7b37827, extracted DTC |
| PFD phases of wrong net charge, of 16 | 0 | 0 | 0 | 0 | pfd bench, 2cf63ef, schematic |
| PFD reset width (ps) | 285 | 430 | 212 | | pfd bench, 2cf63ef, schematic |
| pump enable, CP_EN to 90% of ICP (ns) | 0.27 | 0.36 | 0.23 | 5 | pump bench, 2cf63ef, schematic |
| pump extra charge over ICP at ±50 and ±300 ps, largest (ps) | 1.77 | 1.54 | 3.23 | 5 | pump bench, 2cf63ef, schematic |
| pump mismatch share, sigma of 30 samples (ps) | 7.37 | 13.43 | 5.13 | 10 | pump bench, 7b37827, schematic; missed at ss |
| DTC range over five samples, worst (ns) | | | 1.92 | 1.9 | dtc bench, 7b37827, extracted DTC (15 values 1.92 to 2.51) |
| DTC smallest step over five samples, worst (ps) | | 6.03 | | 0 | dtc bench, 7b37827, extracted DTC (15 values 6.03 to 15.46) |
| DTC best-fit INL, worst of five samples (LSB) | | 0.93 | | 2 | dtc bench, 7b37827, extracted DTC (15 values 0.53 to 0.93) |
| DTC odd and even delay difference at code 127, nominal (ps) | 2.64 | 2.64 | 0.58 | 3 | dtc_hold bench, 7b37827, extracted DTC |
| DTC odd less even at code 127 over five samples (ps) | up to 4.94 | +1.10, +10.45, −4.49, +10.03, +0.61 | at most 1.79 | 3 | dtc bench lead-in, 7b37827, extracted DTC; missed at tt and ss |
| DTC odd and even difference at code 0, load code 0, nominal (ps) | 0.18 | 1.09 | 0.34 | | dtc_hold bench, 7b37827, extracted DTC |
| DTC OUT 10 to 90% rise and fall, nominal (ps) | 53.9, 62.1 | 61.9, 71.8 | 51.4, 62.5 | | dtc_hold bench, 7b37827, extracted DTC |
| DTC code-127 edge after REF (ns) | 4.78 | 5.63 | 4.44 | 7 | dtc_hold bench, 7b37827, extracted DTC |
| DTC start-up, cycles to 1 ps at code 127 | 17 | 18 | 17 | 22 | dtc_hold bench, 7b37827, extracted DTC |
| DTC reference loop gain a cycle, first eight cycles and after (median) | 0.40, 0.38 | 0.22, 0.48 | 0.34, 0.35 | | dtc_hold bench, 7b37827, extracted DTC |
| DTC range from held codes 0 and 127 (ns) | 2.20 | 2.43 | 2.07 | 1.9 | dtc_range bench of `signoff/dtc.toml`, 7b37827, extracted DTC |

The supply TIE is the ripple run less the same run without ripple, edge by edge, because the ring's
start leaves slow wander in the ripple window that the ripple does not cause. The lock error is the
worse of the two settling runs. The static phase error is read at the end of the step run. The goal
at each corner adds three times that corner's pump sigma to the magnitude of its loop figure.

| random jitter term at N = 16 (ps rms) | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|
| ring | 0.96 | 0.74 | 1.31 |
| regulator | 2.61 | 2.10 | 3.30 |
| pump | 2.03 | 2.43 | 1.78 |
| bias | 0.88 | 0.81 | 0.98 |
| filter resistor | 3.92 | 3.55 | 4.16 |
| DTC | 1.76 | 1.64 | 2.10 |
| PFD | 0.08 | 0.07 | 0.09 |
| divider | 0.05 | 0.06 | 0.06 |

The terms are model estimates from the model bench of the clean-clone run of 2cf63ef. The DTC's
reference loop is left out, and a hand estimate from its former 19 fF hold device gave 0.6 ps an edge.

| planted fault | row it must fail | figure with the fault | run |
|---|---|---|---|
| `tests/faults/band_bank.patch`, largest band bank at the next one's size | `band_overlap_bank` (bands 7 and 8 at VCAL low and high, `ring_bank` bench) | overlap −76.6 to −59.5% | `signoff run --only faults` on a copy of 9985412, schematic |
| `tests/faults/pump_trim_mirror.patch`, trim mirror at twice its ratio | `bandwidth_low_tt` (model bench at tt_1v80_27 alone) | least bandwidth 0.988 MHz | `signoff run --only faults` on a copy of 9985412, model |
| `tests/faults/band_search.patch`, band search comparing the wrong way | `logic_bench` | caught | logic bench, clean-clone run of 7e3301a |
| `tests/faults/dtc_via.patch`, a via2 missing in a bit driver | LVS of `signoff/dtc.toml` | caught | `signoff/dtc.toml`, clean-clone run of 7e3301a |

The plots in `doc/plots/` are drawn by `doc/plots.py` from the JSON records of the clean-clone
run of 2cf63ef. They show the tuning curves of every band at three corners, the phase noise by
source at ff_1v89_105 (the corner of the largest random jitter) and the phase step at
ff_1v89_105, model against the settling run. The course of these figures over earlier runs is
kept in the note on the results history.

## Sign-off benches

The main configuration is `signoff/regstrobe.toml`, of kind models. It includes the locked limits
in `signoff/regstrobe.limits.toml` and adds the project's own rows.

| bench | kind | figures |
|---|---|---|
| `ring` | ngspice deck | band cover and overlap between the corner's own VCAL low and high, supply-ripple TIE, KVCO/f at the lock point |
| `pump` | ngspice deck | net charge at zero phase over the pump current at the two trims that bracket calibration's picks, extra charge over ICP at four phase errors, enable time, 30 mismatch samples at each corner |
| `pfd` | ngspice deck | net pump charge at 16 phases over ±TREF/2 with FB high for one CLK period, count of wrong signs, reset width, PHASE_OK |
| `dtc` | ngspice deck, post script | code 127 through a 28-cycle lead-in, then the code sweep down to 0, five mismatch samples a corner: range, smallest step, best-fit INL, odd and even delays over the lead-in's last 8 cycles, OUT's rise and fall, operating point of the reference loop (fails outside the rails) |
| `dtc_hold` | ngspice deck, post script | code 127 held, nominal: start-up cycles, the reference loop's gain a cycle, code-127 edge, odd and even delays, supply sensitivity settled and immediate; then code 0 at load code 0: odd and even delays, OUT's rise and fall |
| `model` | command | bandwidth and phase margin, random jitter, regulator noise, lock time of the logic's RTL around the model at N = 11 and 16 |
| `loop` | command | shared calibration, the model's phase step, two settling runs and two transistor runs: lock error, static phase error, excursion, count and sign errors, judged cycles, power, reference spur, model error |
| `logic` | command, no corners | the logic's RTL in Verilator through cocotb around the model, 27 cases, and the Icarus reset test's unknown outputs |
| `coldstart` | ngspice deck, post script | bias, pump, filter, regulator, ring, output buffer, divider and PFD from VDD at 0 V with every node at 0 V in the sequencer's order and waits: FB count of band search's first window against a settled window of the same run, time from LDO_EN to VREG within 10 mV of its settled value |
| `restart` | ngspice deck, post script | the same blocks settled, EN cleared for 0.5 µs and set again in the sequencer's order and waits: the same figures for the second start |

| own row | figure | limit |
|---|---|---|
| `coldstart_count` | `coldstart.count_error` | 1 |
| `coldstart_start` | `coldstart.start_us` | 0.76 µs, when band search's first window opens |
| `restart_count` | `restart.count_error` | 1 |
| `restart_start` | `restart.start_us` | 0.76 µs |
| `pfd_wrong_sign` | `pfd.wrong_sign_count` | 0 |
| `transistor_judged` | `loop.transistor_judged_cycles` | at least 6 |
| `dtc_oddeven` | `dtc_hold.oddeven_ps` | 3 ps |
| `dtc_oddeven_samples` | `dtc.oddeven_ps` | 3 ps, each of five samples |
| `dtc_edge127` | `dtc_hold.edge127_ns` | 7 ns |
| `dtc_start` | `dtc_hold.settle_cycles` | 22 cycles |
| `pump_linearity` | `pump.extra_charge_ps` | 5 ps |
| `pump_enable` | `pump.enable_ns` | 5 ns |
| `regulator_noise` | `model.regulator_noise_nv` | 10 nV/√Hz |

The whole transistor deck takes about 211 s of CPU for 100 ns, so the loop bench runs the two-run
form that the specification allows, as four parallel single-thread ngspice processes after its shared
calibration. The note on the loop bench gives their starts and how they are judged.

| run | blocks as transistors | start | figures |
|---|---|---|---|
| settling, 1 ns step | bias, DTC, PFD, pump, filter, regulator | steady state with the pump on, REF moved 1 ns after five cycles, 2.5 µs after the step | lock error, static phase error, settling to 100 ps, largest excursion |
| settling, FB leading | the same | FB 2 ns ahead of REFD, one cycle and 1.3 µs | lock error |
| transistor, REFD 75 ps ahead | all | in lock, CP_EN high, the ring's running current on VREG | count, sign and peak error of each of ten cycles |
| transistor, REFD 75 ps behind | all | the same | the same, power, reference spur |

The other decks in `benches/` (`gmid`, `bias`, `ldo`, `loopfilter`, `divider`, `outbuf`) are design
benches without rows.

## Use

The project needs these tools on the machine:

| tool | used for |
|---|---|
| `signoff` | the sign-off, which judges the benches against the specification's limits |
| ngspice | every bench |
| Magic | DRC and extraction of the DTC |
| netgen | LVS of the DTC |
| KLayout | DRC in the kit's deck, and the layout plot through `$PYTHON_EXE`, which has the klayout module |
| Verilator | the logic's lint and the logic bench's build |
| Icarus Verilog | the reset test and the trim law check |
| Yosys | the logic's synthesis check |
| Python 3 with the packages in `requirements.txt` | numpy, scipy, matplotlib, pytest, cocotb and gdstk |

`signoff run` ends with one verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing item is listed in `signoff/pending`.

Two commands set the project up and check it:

    make loop CORNER=tt_1v80_27
    make test

The first installs the Python packages, draws the DTC and runs the loop bench at one corner, and
prints the calibration picks, the lock error, the static phase error and the power. The second
runs the unit tests and then `signoff run` on `signoff/regstrobe.toml`, and on `signoff/dtc.toml`
once the first has reached its planted faults, which leave most cores idle. It fails when either
configuration fails.

| target | does |
|---|---|
| `make setup` | installs the Python packages of `requirements.txt` |
| `make gds` | draws the DTC into `build/gds/dtc.gds`, called by every target that simulates the DTC |
| `make dtc-layout` | draws the DTC, runs its DRC, LVS and extraction and writes the extracted netlist |
| `make dtc-plot` | draws `doc/plots/dtc_layout.png` with KLayout |
| `make gmid` | gm/ID tables of the core devices at three corners, in `build/gmid/` |
| `make benches CORNER=...` | the block benches at one corner |
| `make loop CORNER=...` | the loop bench at one corner |
| `make model CORNER=...` | the loop bench at one corner, printing the model's and the transistors' settling and the model error |
| `make corners` | the model, coldstart and restart benches at the three CI corners, writing the logic bench's plant parameters to `model/corners/` |
| `make crossings` | every block bench at the crossings of `benches/crossings.toml` and the ring's temperature swap, outside CI, results in `doc/crossings.md` |
| `make unit` | the unit tests |
| `make signoff` | `signoff run` on both configurations, one after the other |
| `make test` | the unit tests, then `signoff run` on both configurations, the DTC's beside the main run's faults |
| `make ledger` | the processor time of every run of the last `signoff run` of each configuration, by bench (`doc/ledger.py`) |
| `make bringup`, `make datasheet` | not built, they fail and name `signoff/pending` |
| `make clean` | removes `build/` |
| `make all` | `make test` |

CI runs `.ci/run`. It installs make, patch, rsync and git and the Python packages, runs
`make test`, prints the ledger of both configurations and the wall time. The plots are redrawn by
`doc/plots.py` from the JSON records that the model and loop benches write in their run folders.

## Run time

The clean-clone run of abd6e1f (`.ci/run`, empty HOME, 8 cores) took 44.4 minutes from its
first command to its last, with 304.6 processor minutes in the main configuration's ledger and
5.6 in the DTC's own. Its verdict was SIGNOFF OPEN for the main configuration, every failing item
standing in `signoff/pending`, and SIGNOFF PASS for the DTC's.

| stage | runs | processor time (min) | wall time (min) | cores busy |
|---|---|---|---|---|
| spec stage of `signoff/regstrobe.toml` | 133 | 300.4 | 41.3 | 7.3 |
| fault band_search (logic bench) | 1 | 0.9 | 0.9 | 1.0 |
| fault band_bank (`ring_bank` bench, three corners) | 3 | 0.7 | 0.5 | 1.5 |
| fault pump_trim_mirror (model bench at tt_1v80_27) | 1 | 2.6 | 2.6 | 1.0 |
| `signoff/dtc.toml`, beside the faults | 3 | 5.6 | 2.0 | 2.9 |
| whole `.ci/run` | | | 44.4 | |

The ledger of the same run, from `doc/ledger.py`, in processor time:

| stage | bench | runs | time of one run (s) | total (min) | share (%) |
|---|---|---|---|---|---|
| spec | loop | 3 | 1927 to 2020 | 98.0 | 32.2 |
| spec | dtc | 15 | 313 to 387 | 86.0 | 28.2 |
| spec | restart | 3 | 580 to 706 | 32.2 | 10.6 |
| spec | coldstart | 3 | 512 to 630 | 28.2 | 9.2 |
| spec | pump | 93 | 10 to 44 | 20.2 | 6.6 |
| spec | ring | 3 | 252 to 260 | 12.9 | 4.2 |
| spec | model | 3 | 145 to 335 | 10.5 | 3.5 |
| spec | dtc_hold | 3 | 168 to 191 | 9.0 | 3.0 |
| faults, pump_trim_mirror | model | 1 | 154 | 2.6 | 0.8 |
| spec | pfd | 3 | 39 to 49 | 2.1 | 0.7 |
| faults, band_search | logic | 1 | 56 | 0.9 | 0.3 |
| spec | ring_bank | 3 | 13 to 16 | 0.7 | 0.2 |
| faults, band_bank | ring_bank | 3 | 12 to 15 | 0.7 | 0.2 |
| spec | logic | 1 | 37 | 0.6 | 0.2 |
| all of `signoff/regstrobe.toml` | | 138 | | 304.6 | 100 |
| spec of `signoff/dtc.toml` | dtc_range | 3 | 105 to 117 | 5.6 | |

The spec stage keeps 7.3 of the 8 cores busy, so its wall time follows its processor time. The
coldstart and restart benches, queued behind the locked rows' runs, start about 26 to 30 minutes
in and add 60 processor minutes, about 8 minutes of wall time.

The loop, model and logic benches count their own processor time and that of every simulation
they waited for, and every deck prints its own as `deck_cpu_s` (`benches/deck_cpu.sh`). The loop
benches start up to four simulations each, which `signoff run` counts as one core, so the machine
carries up to about 17 simulations while they run; `signoff run -j` was tried and not used,
because a smaller count leaves the loop benches as crowded and idles cores once they end (see the
note on the fault stage's time). Earlier runs' times are kept in the note on the results history.

## Open items

Rows, cells and faults that are not yet built or not yet met stand in `signoff/pending`, each with
its reason, and CI prints that list before the run (`make test`). Keys with a colon are sign-off items,
the others the project's own. They fall into these groups:

| group | items |
|---|---|
| logic flow | `flow_setup_slack`, `flow_hold_slack`, `flow_route` and `flow`, because the logic has not been through the kit's OpenROAD flow |
| extracted DTC | `dtc_oddeven_samples` (odd and even delays with mismatch), `dtc_supply`, `loop_dtc_start`, `dtc_reference_gain` |
| closed loop | `model_agreement` at ss_1v71_n40, the static phase error goal and pump row at ss_1v71_n40, `refd_phase_levels`, `pump_sigma`, `spe_settling`, `dtc_oddeven_loop`, `pair_common_drift`, `rj_dtc_reference_loop` |
| block budgets | `kvco_window`, `ldo_psrr`, `ldo_power`, `ldo_heavy_load`, `outbuf_stopped`, `outbuf_ripple`, `pfd_reset`, `loopfilter_first_enable` |
| crossings | `crossings` (the ring's temperature swap), `crossing_ldo_bandwidth` |
| run time | `dtc_bench_time` |
| parts not built | `bringup`, `datasheet`, and `gain_calibration`, the specification's later work |

The review findings, each with its fix and the run that covers it, are listed in the project's
Design review.
