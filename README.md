# regstrobe

regstrobe is an integer-N charge-pump PLL that clocks the DDR PHY of a memory controller on
SKY130. It runs from 1.8 V ±5% over −40 to 105 °C, takes a 50 MHz reference and gives 550 to
800 MHz with N from 11 to 16 (1100 to 1600 MT/s). A charge-redistribution constant-slope
digital-to-time converter (DTC) delays the reference edge ahead of the phase detector, so the
locked clock can be placed against the strobe in steps of about 15 ps.

```
REF ──► dtc ──REFD──► pfd ──UP/DN──► chargepump ──► loopfilter ──VCTRL──► ldo ──VREG──► ring ──► outbuf ──► CLK_OUT
         ▲                │ PHASE_OK      ▲              ▲                  ▲              ▲          │
     D[6:0], L[3:0]       │         T[4:0], RANGE   CAL_EN, S1, S0        IBLDO         B[3:0]       │
                          └──── FB ◄──── divider (4 TSPC 2/3 cells, N 11..16) ◄────────────────────┘
bias (beta multiplier) ──► IBCP, IBLDO, IBDTC
```

The ring is supply-tuned. The regulator makes VREG follow the filter voltage at unity gain, so the
oscillator gain is that of the ring against its own supply. The calibration voltages (VCAL low,
mid and high) come from a replica of the ring's lvt thresholds, with VCAL low and high fixed
fractions (0.84 and 1.16) of VCAL mid. The pump's unit current is VCAL mid across a res_high_po
resistor, so the gain that calibration measures and the pump current carry the same factor, and
the trim law ICP = (8 + TRIM) units, halved by RANGE, holds the bandwidth free of VCAL mid and N.

## Results

Every figure names the run that made it. All figures so far come from the schematic (transistor
netlists with junction areas and estimated wire loads); nothing is extracted yet.

| figure | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 | limit | run |
|---|---|---|---|---|---|
| lock error, peak over the last ten cycles (ps) | 19.7 | 34.7 | 11.5 | 100 | loop bench, settling run, schematic |
| static phase error, DTC at code 0 (ps) | 11.2 | −28.4 | 10.1 | ±30 | loop bench, settling run, schematic |
| settling of a 1 ns step to 100 ps (µs) | 0.69 | 1.89 | 1.03 | | loop bench, settling run, schematic |
| power at 800 MHz (mW) | 7.80 | 8.44 | not run | 20 at tt | loop bench, transistor run, schematic |
| FB count per cycle, N = 16 | 16 | 16 | not run | 16 | loop bench, transistor run, schematic |
| sign of the correction (+1 right) | −1 | −1 | not run | +1 | loop bench, transistor run, schematic |
| band, trim, range picked | 7, 1, 0 | 10, 8, 1 | 3, 3, 0 | | loop bench, calibration, schematic |
| KVCO/f at the lock point (1/V) | 2.78 | 2.80 | 2.79 | 1.2 to 1.7 planned | loop bench, calibration, schematic |
| pump mismatch share at lock, sigma of 30 samples (ps) | 8.9 | | | 10 | pump bench, schematic |
| pump systematic share at lock (ps) | 1.0 | 0.8 | 1.5 | | pump bench, schematic |
| DTC range (ns) | 2.30 | 2.41 | 2.22 | 1.9 | dtc bench, schematic |
| DTC smallest step (ps) | 15.5 | 13.3 | 12.5 | 0 | dtc bench, schematic |
| DTC best-fit INL (LSB) | 0.30 | 0.23 | 0.94 | 2 | dtc bench, schematic |
| DTC LSB (ps) | 18.1 | 18.9 | 17.4 | | dtc bench, schematic |
| DTC code-127 edge after REF (ns) | 3.73 | 3.93 | 3.71 | 7 planned | dtc bench, schematic |
| band cover, low and high (MHz) | 358, 1575 | 360, 2040 | 352, 1227 | 550, 800 | ring bench, schematic |
| least band overlap (%) | 72.7 | 80.9 | 65.9 | 5 | ring bench, schematic |
| supply TIE at 800 MHz, 20 mV at 10 MHz (ps pp) | 19.9 | 22.2 | 19.6 | 30 | ring bench, schematic |

The loop figures come from the `signoff run` of `.ci/run` on a clean clone made before this
release. At ff the DTC gave a single REFD edge in the transistor run's held-off cycles, so that
run gave no power or correction sign and printed `transistor_run_ok = 0`. At tt and ss VCTRL fell
while REFD led at the start, because the regulator's settling after the ring starts runs the ring
off its lock frequency; the sign is an open item. The transistor run is stopped after 15 minutes
of wall time.

The DTC figures above are the nominal run at each corner. Over the five mismatch samples of the
sign-off run, one sample at tt and one at ss misfire (ranges of 0.27 and 0.31 ns), and one at ss
steps back by 14.9 ps with an INL of 2.03 LSB, so the three DTC rows are unmet and listed. The
ring figures come from the ring bench in its final form at each corner. Bandwidth, phase margin, random jitter, lock
time and the model's agreement need the phase-domain model, which is not built yet; they stand in
`signoff/pending` with every other open item.

## Blocks

One hand-written subcircuit a file in `spice/`, with the reason for each size beside the device;
`spice/regstrobe.spice` joins them with estimated wire loads.

| block | function | ports |
|---|---|---|
| `pfd` | TSPC tri-state phase-frequency detector; PHASE_OK samples UP after REFD and DN after FB | REFD FB UP UPB DN DNB PHASE_OK VDD VSS |
| `chargepump` | current steering with a unity-gain replica buffer, ICP = (8 + TRIM) units, halved by RANGE | UP UPB DN DNB T0..T4 RANGE CP_EN IBCP VCALM VOUT VDD VSS |
| `loopfilter` | R, C1, C2 of res_high_po and cap_mim_m3_1; VCAL generator; calibration switch | VCTRL CAL_EN S0 S1 VCALM IBLDO VDD VSS |
| `ldo` | PMOS regulator, two-stage error amplifier, VREG follows VCTRL | VCTRL VREG IBLDO LDO_EN VDD VSS |
| `ring` | three-stage lvt inverter ring on VREG, four bits of switched MIM bands | VREG B0..B3 OSC VSS |
| `outbuf` | level restoration from VREG to 1.8 V, drives CLK_OUT and the divider | IN VREG OUT VDD VSS |
| `divider` | four TSPC 2/3 cells with range extension | CLK P0..P3 E FB RESETB VDD VSS |
| `bias` | beta multiplier with start-up; IBCP, IBLDO and IBDTC are gate lines of 10 µA diodes | BIAS_EN IBCP IBLDO IBDTC VDD VSS |
| `dtc` | constant-slope discharge from a start voltage set by a 7-bit MIM charge-redistribution DAC | IN OUT D0..D6 L0..L3 IBDTC VDD VSS |

Calibration select {S1, S0} is 00 for VCAL mid, 01 for low and 10 for high. A set band bit
connects its bank, so a higher band code is a slower band. The divider gives
N = 8 + 4·P2 + 2·P1 + P0 with E low and N = 16 with E high and P3..P0 low.

## Sign-off

The project needs the machine's `signoff` command, which judges the benches against the
specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. The
configuration is `signoff/regstrobe.toml`, of kind models, which includes the locked limits in
`signoff/regstrobe.limits.toml`. Rows, cells and faults that are not yet built or not yet met
stand in `signoff/pending`, each with its reason, and CI prints that list before the run.

| bench | kind | figures |
|---|---|---|
| `ring` | ngspice deck | band cover and overlap between the corner's own VCAL low and high, supply-ripple TIE, KVCO/f at the lock point |
| `pump` | ngspice deck | net charge at zero phase over the pump current, over the control window; 30 mismatch samples at typical |
| `dtc` | ngspice deck | range, smallest step, best-fit INL, code-127 edge time, supply sensitivity over 128 codes |
| `loop` | command | calibration as the logic does it from the corner's own ring and pump runs, then the two runs below: lock error, static phase error, power, reference spur |

The whole transistor deck needs 154 to 211 s of CPU for 100 ns, so a settled 1 ns phase step
would take 70 to 95 minutes a corner. The loop bench is therefore built in the two-run form that
the specification allows. The settling run keeps bias, DTC, PFD, pump, loop filter and regulator
as transistors, with the ring, output buffer and divider as stand-ins fitted to the corner's own
ring runs (`behavioural/oscillator.spice`), and gives the lock error, the static phase error and
the settling time of a 1 ns step. The transistor run has every block as transistors for ten
reference cycles, started at the settled VCTRL with REFD a little ahead, and gives the FB count,
the sign of the correction, the power and the reference spur. Each figure in the results table
names its run.

The other decks in `benches/` (`gmid`, `bias`, `ldo`, `loopfilter`, `pfd`, `divider`, `outbuf`)
are design benches without rows.

## Use

The main job, on a fresh machine:

    make loop CORNER=tt_1v80_27

It installs the Python packages it needs and prints the calibration picks, the lock error, the
static phase error and the power. The tests:

    make test

run the unit tests of the measurement and calibration code and then `signoff run` on each
configuration in `signoff/`. CI calls `make test` from `.ci/run`.

| target | does |
|---|---|
| `make gmid` | gm/ID tables of the four core devices at three corners, in `build/gmid/` |
| `make benches CORNER=...` | the block benches at one corner |
| `make loop CORNER=...` | the loop bench at one corner |
| `make test` | unit tests, then `signoff run` |

`python3 benches/loop.py --behavioural --transistors ring,bias` runs the same loop bench with
behavioural stand-ins (in `behavioural/`) for every block not named, a design aid that never
enters sign-off.

## CI time

`.ci/run` on a clean clone spends about a minute on installs and the unit tests, then runs
`signoff run` on 8 cores. In the clean-clone run made before this release the loop bench
results were in after about 50 minutes (its settling run takes about 15 minutes and its
transistor run up to its 15-minute stop at each corner), and the planted fault's three ring runs
follow, so a whole run took 56 minutes, against the 30 that CI aims at.
