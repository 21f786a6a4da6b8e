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

Every figure names the run that made it. All figures come from the schematic (transistor netlists
with junction areas and estimated wire loads) or from the model; nothing is extracted yet.
"Clean-clone run" is the `signoff run` of `.ci/run` on a clean clone with an empty HOME of commit
7a7921e, which carries the present netlists and benches (started at 04:33 on 21 December). Its
verdict was FAIL, on the pending rows alone apart from two: the static phase error goal missed 30 ps,
and the model's agreement, now met at every corner, still stood on the pending list. Both are
recorded in `signoff/pending`.

| figure | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 | limit | run |
|---|---|---|---|---|---|
| band cover, low and high (MHz) | 361, 1581 | 363, 2044 | 365, 1236 | 550, 800 | ring bench, clean-clone run |
| least band overlap (%) | 72.3 | 80.5 | 63.6 | 5 | ring bench, clean-clone run |
| supply TIE at 800 MHz, 20 mV at 10 MHz (ps pp) | 19.98 | 23.43 | 25.22 | 30 | ring bench, clean-clone run |
| bandwidth over N = 11 to 16, least and greatest (MHz) | 1.87, 1.95 | 1.90, 1.96 | 1.80, 1.91 | 1.4 to 2.8 | model bench, clean-clone run |
| least phase margin (°) | 61.5 | 61.6 | 60.1 | 55 | model bench, clean-clone run |
| random jitter, model estimate, reference left out (ps rms) | 5.24 | 4.93 | 5.82 | 15 | model bench, clean-clone run |
| regulator output noise, 100 kHz to 10 MHz (nV/√Hz) | 6.27 | 5.55 | 7.67 | 10 | model bench, clean-clone run |
| band, trim, range picked at N = 16 | 7, 10, 0 | 10, 8, 0 | 3, 13, 0 | | loop bench, clean-clone run |
| KVCO/f at the lock point (1/V) | 2.79 | 2.85 | 2.79 | | loop bench, clean-clone run |
| ICP at the chosen code (µA) | 17.77 | 16.72 | 19.64 | | loop bench, clean-clone run |
| lock error, peak over the last ten cycles, worse of the two settling runs (ps) | 25.1 | 29.9 | 16.2 | 100 | loop bench settling runs, clean-clone run |
| static phase error, DTC at code 0, end of the step run (ps) | 2.03 | 2.55 | 4.22 | ±30 | loop bench settling run, clean-clone run |
| static phase error goal, worst closed loop plus three sigma of the pump (ps) | | | | 30 | 4.22 + 3 × 9.23 = 31.9, clean-clone run |
| settling of the 1 ns step to 100 ps, transistors and model (µs), model error | 0.40, 0.42, 5.0% | 0.12, 0.12, 0.0% | 0.50, 0.52, 4.0% | 20% | loop bench, clean-clone run |
| count errors, sign errors, judged cycles of the transistor runs | 0, 0, 6 | 0, withheld, 5 | 0, 0, 6 | 0, 0, 6 | loop bench transistor runs, clean-clone run |
| power at 800 MHz (mW) | 8.33 | 9.46 | 7.78 | 20 at tt | loop bench transistor runs, clean-clone run |
| reference spur (dBc) | −59.4 | −60.4 | −57.3 | −35 stretch | loop bench transistor runs, clean-clone run |
| PFD phases of wrong net charge, of 16 | 0 | 0 | 0 | 0 | pfd bench, clean-clone run |
| PFD reset width (ps) | 287 | 432 | 214 | | pfd bench, clean-clone run |
| pump enable, CP_EN to 90% of ICP (ns) | 0.27 | 0.36 | 0.22 | 5 | pump bench, clean-clone run |
| pump extra charge over ICP at ±50 and ±300 ps, largest (ps) | 1.94 | 1.43 | 2.60 | 5 | pump bench, clean-clone run |
| pump systematic share at the worse bracketing trim (ps) | −0.89 | 0.16 | −1.49 | | pump bench, clean-clone run |
| pump mismatch share, sigma of 30 samples (ps) | 9.23 | | | 10 | pump bench, clean-clone run |
| DTC range over five samples (ns) | 2.12 to 2.43 | 2.22 to 2.54 | 2.06 to 2.35 | 1.9 | dtc bench, clean-clone run |
| DTC smallest step over five samples (ps) | 14.0 | 14.0 | 11.8 | 0 | dtc bench, clean-clone run |
| DTC best-fit INL, worst of five samples (LSB) | 0.33 | 0.45 | 1.00 | 2 | dtc bench, clean-clone run |
| DTC odd and even delay difference at code 127, worst of five (ps) | 0.24 | 0.98 | 0.58 | | dtc bench, clean-clone run |
| DTC supply sensitivity at code 127, settled and immediate (ps/mV) | −0.01 to 0.15, 1.5 to 1.9 | −0.80 to −0.46, 0.6 to 1.1 | 0.05 to 0.24, 1.7 to 1.9 | 0.3 planned | dtc bench, clean-clone run |

The pump now delivers ICP for the time between REFD and FB within 2.6 ps at every corner. Before,
each dump switch opened before its VOUT switch closed, and the charge that the cascode drains took
up in that gap reached VOUT in a long pulse but not in a reset-width one, so the pump's gain near
lock was 1.3 to 1.4 times ICP (see the note on the pump's short-pulse charge). With that fixed the
model and the transistors settle within 5.0% of each other at every corner, and the transistor
pair's phase difference decays as the model's. The pair counts the right number of CLK_OUT edges in
every cycle and gives no wrong sign at any corner, but the loop's own decay leaves the sixth cycle
within about a picosecond of the 10 ps band, so at ss_1v71_n40 only five cycles are judged and the
sign figure is withheld there. The longer reset pulse that the fix needs raised the pump's
mismatch sigma from 7.86 to 9.23 ps, so the static phase error goal is 31.9 ps against 30. Each of
these stands in `signoff/pending`. The random jitter estimate by source at N = 16 (ring, regulator,
pump, bias, filter resistor) is 0.96, 2.58, 2.01, 0.87 and 3.88 ps at tt_1v80_27, 0.75, 2.11,
2.44, 0.81 and 3.56 ps at ss_1v71_n40, and 1.31, 3.28, 1.78, 0.98 and 4.15 ps at ff_1v89_105
(model bench, clean-clone run); it leaves out the reference, the DTC, the divider and the PFD.

The planted faults are caught in the clean-clone run: the pump trim DAC's reference drawn at twice its
width halves ICP and gives a least bandwidth of 0.98 to 1.02 MHz (bandwidth_low), and the largest
band bank drawn at the next one's size gives an overlap of −77 to −61% (band_overlap).

The plots in `doc/plots/` are made by `doc/plots.py` from the model and loop records of the
clean-clone run: tuning curves of every band at three corners, the phase noise by source at
ff_1v89_105 (the corner of the largest random jitter), and the phase step at ff_1v89_105, model
against the settling run.

## Blocks

One hand-written subcircuit a file in `spice/`, with the reason for each size beside the device;
`spice/regstrobe.spice` joins them with estimated wire loads.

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

## Model

`model/` is a phase-domain model in NumPy and SciPy. Its open loop is

    G(s) = (ICP / 2π) · Z(s) · Hldo(s) · KVCO · e^(−s(T/2 + td)) / (s · N)

with Z(s) the filter, Hldo(s) the regulator's measured transfer (its doublet included), T/2 for the
PFD's sampling and td for the PFD, pump and divider delay. Bandwidth is the unity-gain frequency of
G and the phase margin is read there, for N from 11 to 16, each with the band and trim that
calibration picks at the corner. Each noise source reaches the output phase through its own
transfer: the ring's free-running phase noise (from its impulse sensitivity function and `.noise`
at the cycle's bias points, `regstrobe/ringnoise.py`), the regulator's output noise through KVCO,
pump and bias current noise through the filter, and the filter resistor. Random jitter is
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

## Sign-off

The project needs the machine's `signoff` command, which judges the benches against the
specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. The
configuration is `signoff/regstrobe.toml`, of kind models, which includes the locked limits in
`signoff/regstrobe.limits.toml` and adds rows of the project's own. Rows, cells and faults that are
not yet built or not yet met stand in `signoff/pending`, each with its reason, and CI prints that
list before the run.

| bench | kind | figures |
|---|---|---|
| `ring` | ngspice deck | band cover and overlap between the corner's own VCAL low and high, supply-ripple TIE, KVCO/f at the lock point |
| `pump` | ngspice deck | net charge at zero phase over the pump current at the two trims that bracket calibration's picks; extra charge over ICP at four phase errors; enable time; 30 mismatch samples at typical |
| `pfd` | ngspice deck | net pump charge at 16 phases over ±TREF/2 with FB high for one CLK period, count of wrong signs; reset width, PHASE_OK |
| `dtc` | ngspice deck, post script | the code sweep, five mismatch samples a corner: range, smallest step, best-fit INL, operating point of the reference loop (fails outside the rails) |
| `dtc_hold` | ngspice deck, post script | code 127 held, nominal: start-up cycles, code-127 edge, odd and even delays, supply sensitivity settled and immediate |
| `model` | command | the model's bandwidth, phase margin and random jitter over N = 11 to 16, regulator noise |
| `loop` | command | the shared calibration, the model's phase step, then the two settling runs and the two transistor runs: lock error, static phase error, excursion, count and sign errors, judged cycles, power, reference spur, model error |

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

run the unit tests of the measurement, calibration and model code and then `signoff run` on the
configuration in `signoff/`. CI calls `make test` from `.ci/run`.

| target | does |
|---|---|
| `make gmid` | gm/ID tables of the four core devices at three corners, in `build/gmid/` |
| `make benches CORNER=...` | the block benches at one corner |
| `make loop CORNER=...` | the loop bench at one corner |
| `make model CORNER=...` | the loop bench at one corner, printing the model's and the transistors' settling times and the model error |
| `make crossings` | each block's bench at the crossings (`benches/crossings.toml`) and the ring's temperature swap, outside CI; results in `doc/crossings.md` |
| `make test` | unit tests, then `signoff run` |

`doc/plots.py` draws the tuning curves, the phase noise by source and the phase step from the JSON
records that the model and loop benches write in their run folders.

## CI time

`.ci/run` on a clean clone with an empty HOME (the clean-clone run) took 96 minutes on 8 cores: 86
minutes in the sign-off run's spec check and 9 in the planted faults, against the 60 aimed at. The
wall time of each bench in that run, with the machine shared by every bench at once:

| bench | runs | wall time of one run (minutes) |
|---|---|---|
| `ring` | one a corner | 8 to 9 |
| `model` | one a corner | 6 |
| `dtc` | five samples at each of three corners | 10 to 18, and 31 and 38 for two samples at ff_1v89_105 while three loop benches ran beside them |
| `pump` | 30 samples at tt_1v80_27 and one at each other corner | 1 to 10 a run, the longest while the loop benches ran |
| `pfd` | one a corner | about 4 |
| `loop` | one a corner | 57 to 59: calibration 8 to 12, transistor pilot 10, then the four parallel runs about 40 (the transistor runs 1550 to 1600 s of CPU each) |

The loop benches start 19 to 22 minutes into the run, once the ring, model and first DTC runs have
freed their cores, and end last.

The loop bench's four runs go as parallel single-thread ngspice processes, each bounded by its
length and time step. The transistor runs integrate the pump's charge with `chgtol=1e-16` and
`trtol=3`, and are the longest single runs.
