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
815311a, started at 12:46 on 21 December. Its verdict was FAIL: every row of the loop, ring, pump,
DTC and PFD benches was met, but the model bench stopped at all three corners in its new
reference-path noise run, because the DTC's start-up preset, merged beside it, tied the gate to the
sense node in that run's dc sweep, and so the model's rows and the trim-mirror fault had no figures.
The model bench was mended by holding the preset off in that sweep and run again at each corner
on its own ("model runs", `signoff sim ... model --corner X`); its figures below come from those
runs.

| figure | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 | limit | run |
|---|---|---|---|---|---|
| band cover, low and high (MHz) | 319.5, 1551 | 317.6, 2002 | 327.6, 1216 | 550, 800 | ring bench, clean-clone run |
| least band overlap (%) | 71.6 | 79.9 | 63.0 | 5 | ring bench, clean-clone run |
| supply TIE at 800 MHz, 20 mV at 10 MHz (ps pp) | 17.30 | 22.37 | 17.53 | 30 | ring bench, clean-clone run |
| TIE of the same run without ripple (ps pp) | 5.36 | 2.58 | 8.75 | | ring bench, clean-clone run |
| bandwidth over N = 11 to 16, least and greatest (MHz) | 1.84, 1.90 | 1.91, 2.03 | 1.79, 1.89 | 1.4 to 2.8 | model runs |
| least phase margin (°) | 61.6 | 61.1 | 60.0 | 55 | model runs |
| random jitter, model estimate (ps rms) | 5.57 | 5.18 | 6.21 | 15 | model runs |
| regulator output noise, 100 kHz to 10 MHz (nV/√Hz) | 6.27 | 5.56 | 7.69 | 10 | model runs |
| band, trim, range picked at N = 16 | 5, 10, 0 | 8, 8, 0 | 2, 13, 0 | | loop bench, clean-clone run |
| KVCO/f at the lock point (1/V) | 2.83 | 2.83 | 2.80 | | loop bench, clean-clone run |
| ICP at the chosen code (µA) | 17.77 | 16.72 | 19.64 | | loop bench, clean-clone run |
| lock error, peak over the last ten cycles, worse of the two settling runs (ps) | 45.2 | 51.7 | 38.0 | 100 | loop bench settling runs, clean-clone run |
| static phase error, DTC at code 0, end of the step run (ps) | 2.39 | 1.23 | 5.69 | ±30 | loop bench settling run, clean-clone run |
| static phase error goal, worst closed loop plus three sigma of the pump (ps) | | | | 30 | 5.69 + 3 × 7.37 = 27.8, clean-clone run |
| settling of the 1 ns step to 100 ps, transistors and model (µs), model error | 0.40, 0.42, 5.0% | 0.12, 0.12, 0.0% | 0.48, 0.52, 8.3% | 20% | loop bench, clean-clone run |
| count errors, sign errors, judged cycles of the transistor runs | 0, 0, 7 | 0, 0, 7 | 0, 0, 8 | 0, 0, 6 | loop bench transistor runs, clean-clone run |
| first cycle of the runs ahead and behind, their midpoint (ps) | 77.8, −82.4, −2.3 | 79.8, −81.3, −0.7 | 77.1, −83.2, −3.0 | | loop bench transistor runs, clean-clone run |
| peak phase error of the runs ahead and behind (ps) | 77.8, 82.4 | 79.8, 84.5 | 77.1, 83.2 | 100 | loop bench transistor runs, clean-clone run |
| power at 800 MHz (mW) | 8.19 | 9.55 | 7.78 | 20 at tt | loop bench transistor runs, clean-clone run |
| reference spur (dBc) | −51.6 | −55.0 | −50.2 | −35 stretch | loop bench transistor runs, clean-clone run |
| PFD phases of wrong net charge, of 16 | 0 | 0 | 0 | 0 | pfd bench, clean-clone run |
| PFD reset width (ps) | 285 | 430 | 212 | | pfd bench, clean-clone run |
| pump enable, CP_EN to 90% of ICP (ns) | 0.27 | 0.36 | 0.23 | 5 | pump bench, clean-clone run |
| pump extra charge over ICP at ±50 and ±300 ps, largest (ps) | 1.77 | 1.54 | 3.23 | 5 | pump bench, clean-clone run |
| pump mismatch share, sigma and mean of 30 samples (ps) | 7.37, 4.23 | 13.43, 4.99 | | 10 at tt | pump bench, clean-clone run at tt; pump bench run outside CI at ss |
| DTC range over five samples (ns) | 2.16 to 2.35 | 2.28 to 2.45 | 2.10 to 2.29 | 1.9 | dtc bench, clean-clone run |
| DTC smallest step over five samples (ps) | 13.0 | 13.6 | 11.0 | 0 | dtc bench, clean-clone run |
| DTC best-fit INL, worst of five samples (LSB) | 0.25 | 0.24 | 0.84 | 2 | dtc bench, clean-clone run |
| DTC odd and even delay difference at code 127 (ps) | 0.19 | 0.11 | 0.10 | 3 | dtc_hold bench, clean-clone run |
| DTC code-127 edge after REF (ns) | 3.65 | 3.81 | 3.63 | 7 | dtc_hold bench, clean-clone run |
| DTC start-up, cycles to 1 ps at code 127 | 12 | 20 | 19 | 22 | dtc_hold bench, clean-clone run |

The transistor pair now starts about 80 ps either side of the phase it really starts from, and
judges seven or eight cycles at every corner with no wrong sign and no miscounted cycle. The pair's
midpoint had sat 18 to 36 ps low, because the pilot started its reference low while the pair's ran,
so the DTC saw another first period, and because the placement was folded onto the pilot's second
FB edge, which carried the pilot's frequency error (see the note on the pair's centring). The
pump's steering pairs are at about twice their first gate area, with equal areas on the UP and DN
sides and the drive stages twice as wide; four times the area broke the linearity row or the lock
share at some corner in every sizing tried (see the note on the steering switch area). The sigma
at tt fell from 9.23 to 7.37 ps and the goal is 27.8 ps. The step run's static phase error still
moves by 0.1 to 0.2 ps a cycle at its end, so it reads about 1.5 ps short of its settled value
(see the note on the loop's timing); the goal with that added is about 29.3 ps. Read cycle by cycle,
the runs show two things that no row judges. The two transistor runs drift together by about 20
to 30 ps over their ten cycles at tt_1v80_27 and ff_1v89_105, so they start near but not exactly at
the settled state. In the settling runs at ff_1v89_105 REFD's period alternates by about 16 ps
between odd and even cycles, which the DTC's own bench at code 127 does not show (0.10 ps). Both
stand in `signoff/pending`.

The random jitter estimate by source at N = 16 (ring, regulator, pump, bias, filter resistor, DTC,
PFD, divider) is 0.96, 2.61, 2.03, 0.88, 3.92, 1.76, 0.08 and 0.05 ps at tt_1v80_27, 0.74, 2.10,
2.43, 0.81, 3.55, 1.64, 0.07 and 0.06 ps at ss_1v71_n40 and 1.31, 3.30, 1.78, 0.98, 4.16, 2.10,
0.09 and 0.06 ps at ff_1v89_105 (model runs). It leaves
out the reference and the DTC's reference loop, whose hold capacitor alone gives an estimated
0.6 ps an edge.

The ring's band units are 71 fF (they were 57 fF), so the slowest band reaches 506.8 MHz at ff
1.89 V −40 °C, where it stopped at 570 MHz. The supply TIE is the ripple run less the same run
without ripple, edge by edge, because the ring's start left up to 8.6 ps pp of slow wander in the
ripple window that the ripple did not cause (see the note on the ripple run's start); the second
run's own TIE is printed beside it. At ss 1.71 V 105 °C it reads 21.2 ps (crossings run).

The band-bank fault is caught in the clean-clone run: the largest band bank drawn at the next one's
size gives an overlap of −76 to −60% (band_overlap). The pump trim-mirror fault had no clean figure
to be judged against in that run, because the model bench stopped without it too. With the mended
model bench, a model run at tt_1v80_27 on a copy with the patch applied gives a least bandwidth of
0.99 MHz, so bandwidth_low fails there.

The plots in `doc/plots/` are made by `doc/plots.py`: the tuning curves of every band at three
corners and the phase noise by source at ff_1v89_105 (the corner of the largest random jitter) from
the model runs' records, and the phase step at ff_1v89_105, model against the settling run, from
the clean-clone run's loop record.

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
| `make ledger` | the processor time of every run of the last `signoff run`, by bench (`doc/ledger.py`); `.ci/run` prints it after the tests |

`doc/plots.py` draws the tuning curves, the phase noise by source and the phase step from the JSON
records that the model and loop benches write in their run folders.

## CI time

`.ci/run` of commit 815311a on a clean clone with an empty HOME (the clean-clone run) took 82
minutes on 8 cores: 67 minutes in the sign-off run's spec check and 14 in the planted faults, against
96 and 86 before and the 60 aimed at. The loop benches now start first and took 42 to 44 minutes of
wall time each, against 57 to 59.

The ledger below is made by `doc/ledger.py` (`make ledger`) from that run's folder. The loop and
model benches count their own processor time and that of every simulation they waited for. In that
run the deck benches printed only ngspice's own analysis time, which is wall-clock, and the DTC's
samples at tt_1v80_27 ran beside the three loop benches' twelve processes, so their up to 2569 s of wall
held much less processor time (9.0 to 9.4 minutes each, read from the process table 40 minutes
into their runs, a few minutes before they ended). Every deck now
prints its processor time as `deck_cpu_s` (`benches/deck_cpu.sh`), which the ledger prefers.

| part | bench | runs | time of one run (s) | total (min) | share (%) | measured as |
|---|---|---|---|---|---|---|
| spec | dtc | 15 | 494 to 2569 | 303.2 | 40.8 | ngspice wall time |
| spec | loop | 3 | 5596 to 6009 | 287.6 | 38.7 | processor time |
| faults band_bank run | ring | 3 | 805 to 827 | 40.8 | 5.5 | ngspice wall time |
| spec | ring | 3 | 644 to 661 | 32.6 | 4.4 | ngspice wall time |
| spec | pump | 33 | 45 to 165 | 32.1 | 4.3 | ngspice wall time |
| faults pump_trim_mirror run | model | 3 | 303 to 342 | 15.9 | 2.1 | processor time |
| spec | model | 3 | 258 to 311 | 14.0 | 1.9 | processor time |
| spec | dtc_hold | 3 | 183 to 212 | 10.1 | 1.4 | ngspice wall time |
| spec | pfd | 3 | 114 to 135 | 6.1 | 0.8 | ngspice wall time |
| all | | 69 | | 742.4 | 100 | |

A DTC sweep run alone takes 347 to 467 s of processor time (dtc bench, nominal, three corners), so
the fifteen samples hold about 105 of the ledger's 303 minutes, and the whole run about 540
processor minutes. Eight cores then need at least about 67 minutes, so the 60 aimed at is out of
reach with the present runs, and the run stays inside 90.

Each loop bench at tt_1v80_27 spent its processor time as follows (loop bench, clean-clone run):

| step | CPU (s) | wall (s) |
|---|---|---|
| shared calibration | 518 | 374 |
| settling and transistor pilots, in parallel | 60, 222 | 67, 247 |
| settling run, 1 ns step | 1242 | 1836 |
| settling run, FB leading | 690 | 1138 |
| transistor runs, ahead and behind | 1310, 1304 | 1904, 1899 |

The four runs go as parallel single-thread ngspice processes, each bounded by its length and time
step, so the loop bench counts as one run of `signoff run` while it holds four cores. The transistor
runs integrate the pump's charge with `chgtol=1e-16` and `trtol=3`, and are the longest single runs.
The step run is not shortened, because its static phase error is still moving at its end (see the
note on the loop's timing).

### Runs measured since

The benches below were run one at a time with `signoff sim ... --corner X` (schematic, the machine
about half loaded), before and after each change, and every figure they print was compared.

| bench, corner | CPU before (s) | CPU after (s) | figures |
|---|---|---|---|
| model, tt_1v80_27 | 403.0 | 273.3 | all 127 printed values the same |
| model, ss_1v71_n40 | 341.6 | 231.0 | all 127 printed values the same |
| pump sample 1, tt_1v80_27, two runs side by side, twice | 46.4, 44.4 | 39.3, 40.5 | the same to the last digit |
| pump, tt_1v80_27, 30 samples and nominal | | | every printed value as in the clean-clone run |
| pump nominal, ss_1v71_n40, two runs side by side | 135.8 | 128.4 | all 18 printed values the same |
| ring, tt_1v80_27 | 570.5 | not changed | every printed value as in the clean-clone run |

The model bench runs each band's ring points in one deck and gives the DTC's threshold and gate
sweeps a deck each with their own instance (see the note on the model bench's time). The pump's
charge runs stop at FB's rise at 40 ns (see the note on the pump bench's time). From these runs the
spec check's processor time falls by about 9 minutes (estimated: 6 in the three model runs, with
ff_1v89_105 taken as the mean of the other two corners, and 3 in the pump's 33 runs), and each of
the trim-mirror fault's model runs by about 2. The band-bank fault's ring runs are unchanged, so
they stay the fault stage's longest runs.

What was measured and not cut:

| runs | CPU at tt_1v80_27 | why not cut |
|---|---|---|
| ring bench | 147 s in the three band sweeps, 369 s in the two lock-point runs | two ripple periods in place of four read the supply TIE 0.08 ps low (see the note on the ring bench's time) |
| loop's shared calibration | 423 s, 12 ring runs of 20 to 36 s and a lock run of 84 s | each run is needed by the next, and loading a deck is a small part of a run |
| loop's closed-loop runs with KLU | 0.74 to 0.76 of the CPU of the same deck side by side, about 55 minutes over three corners (estimated) | the loop's rows move by up to 0.11 ps at tt_1v80_27 and 0.42 ps at ss_1v71_n40 (see the note on the loop bench's solver) |

Reruns of the ring and pump benches printed every figure of the clean-clone run to the last digit,
so only a change that leaves the figures so is taken. The ring bench's two lock-point runs could run
beside its sweeps as separate processes, which would bring its wall time to about 270 s at
tt_1v80_27 (estimated) with the same processor time; the bench is a deck and was not split.
