# Reference path noise in the random jitter estimate

The DTC, the PFD and the divider lie in the reference path. Their device noise moves the REFD and
FB edges that the PFD compares, and the loop passes that inside its bandwidth. An edge early by t is
a reference phase of 2π·fREF·t, which reaches CLK_OUT multiplied by N and low-passed by the closed
loop, so a block's edge-time density S_t (one-sided, s²/Hz) gives the output phase density

    S_φ,out(f) = (2π·fout)² · |G/(1 + G)|² · S_t(f)

with G the model's open loop. FB jitter takes the same transfer with the opposite sign. The model
bench adds the three blocks to its sources as `rj_dtc_ps`, `rj_pfd_ps` and `rj_divider_ps`, and
they are part of `rj_ps`. `regstrobe/pathnoise.py` makes the measurement.

## Switching points

Each edge is measured where its node switches. The block is instantiated with its inputs at the
levels they take after the edge, the node that switches is held by a dc source at mid-rail, and the
nodes that set its bias are forced to their levels at that moment. Dynamic nodes and keeper gates
are among them, because a dc solution would leave them anywhere. A 10 GΩ leak from every node
(`rshunt`) gives the remaining floating nodes a dc level. From the held source, `.op` gives the
current I that moves the node, a 1 MHz `.ac` gives the node's capacitance C, and `.noise` gives the
current noise density S_i(f) that flows into it, from 1 kHz to 10 GHz at five points a decade.

The node takes T = C·ΔV/I to swing ΔV to its switching level, and the noise charge over that window
divided by I is the edge's time error. The edge-time density is then S_i(f)·(sin πfT / πf)² / I²,
folded over every alias of the reference rate. For white noise this is S_i·T / (2·I²) per edge and
new every cycle. Flicker inside the band appears as S_i(f)·T² / I². Past 10 GHz the current noise is
held at its last value and the aliases are summed as an integral.

Each instance has a deck of its own. ngspice's subcircuit expansion grows faster than the count of
instances (four dividers in one deck took 15 s against 3 s for one), and a deck of every block's
switching points did not reach an operating point within ten minutes.

| block | edges measured | ΔV | load on the output |
|---|---|---|---|
| DTC | ramp discharge to the threshold, threshold inverter, in_b, run, fire_b, OUT | ramp from VDD to the threshold, logic VDD/2 | 8 fF and the PFD's REFD input |
| PFD, each side | input, clock, y, t and output on the rising edge; x, y, t and output at reset | VDD/2 | 4 fF and the pump at the N = 16 code on each output |
| divider | c0_se, c0_e, fbn and FB on the retiming edge after CLK rises | VDD/2 | 12 fF and the PFD's FB input |

The reset node of the PFD is left out, because it ends UP and DN together and its noise cancels in
the net charge. The complementary outputs UPB and DNB are left out too. The divider's earlier cells
are retimed by cell 0 on CLK, and CLK's own jitter is the ring's. The reference clock is not the
IP's and is left out. The DTC's output buffer has two stages between fire_b and OUT (drive and
drive_b) that have no switching point of their own, and the run switch point holds fired, the
run stack's copy of OUT, low.

Each logic stage is held with its input at the level after the edge, so the driving device is at
full gate drive. This overstates a logic stage's noise current against a real edge, where the input
is still moving. The logic edges are some tens of femtoseconds each, so the overstatement does not
matter to the total.

## DTC ramp

The ramp is held at the threshold inverter's trip, found by a dc sweep of the ramp with the run
switch on. The run switch is forced on and the threshold inverter's output is forced low, so the
clear switch stays off, as it is while the ramp falls. The discharge gate is held at the voltage the
reference loop settles to: a second sweep finds the gate at which the sense device, with its drain
at 2/3 VDD (the middle of its swing), draws (VDD − VREF)·Csc·fREF, where VREF and Csc (the sense
capacitor with its switches) come from the same run. At tt_1v80_27 the discharge current found this
way is 3.93 times the sense current, against the four units drawn.

ΔV is taken from VDD, which is a little above the start of code 127 (0.97 VDD), so the ramp's term
bounds every code. The threshold inverter is measured with its input held at its trip: its output
noise on fire, divided by its gain and the ramp's slope. The ramp's start carries the kT/C of the
join switch on the ramp and of the precharge on vcap. That term is an estimate from the measured
capacitances, not a `.noise` run.

The DTC's reference loop is not measured. Its error amplifier and the sampled noise of the sense and
hold capacitors move the discharge current slowly, and the ramp's time moves with it. The hold
capacitor's kT/C alone (19 fF, about 0.47 mV against the 1.2 V that the sense capacitor swings),
averaged by a loop gain near 0.3 a cycle, is about 1.6·10⁻⁴ of the current, or some 0.6 ps on a
3.5 ns ramp. That is a hand estimate of one part only, and it is not in `rj_ps`.

## Results

Model bench (`signoff sim signoff/regstrobe.toml model --corner CORNER --samples 0`, schematic,
nominal, commit adb49a5), N = 16. The edge figures are each block's edge-time noise from 10 kHz to
25 MHz before the loop filters it, and the rj figures are the model's output jitter over the same
band. Every figure is a model estimate from device noise.

| figure | tt_1v80_27 | ff_1v89_105 |
|---|---|---|
| DTC threshold, discharge gate (V) | 0.914, 0.957 | 0.963, 0.905 |
| ramp current (µA), capacitance (fF), slope (mV/ns) | 33.5, 133.7, 250 | 30.1, 123.6, 243 |
| ramp window from VDD (ns) | 3.54 | 3.81 |
| DTC edge: ramp, threshold inverter, ramp start (ps rms) | 3.26, 1.34, 0.72 | 3.93, 1.73, 0.86 |
| edge noise of the DTC, PFD, divider (ps rms) | 3.60, 0.185, 0.130 | 4.38, 0.224, 0.156 |
| rj_dtc_ps, rj_pfd_ps, rj_divider_ps | 1.71, 0.076, 0.053 | 2.02, 0.093, 0.064 |
| ring, regulator, regulator bias, pump, bias, resistor (ps rms) | 0.96, 2.58, 0.08, 2.01, 0.87, 3.88 | 1.31, 3.28, 0.21, 1.78, 0.98, 4.15 |
| rj_ps with the reference path, without it (ps rms) | 5.51, 5.24 | 6.16, 5.82 |

The figures without the reference path are from the same bench on the parent commit f40857c at
tt_1v80_27, and from the clean-clone run at ff_1v89_105. The DTC's ramp is the one term that
counts. Its white part alone is about 3.0 ps an edge at tt_1v80_27 (6·10⁻²⁴ A²/Hz of discharge
current noise over 3.5 ns at 33.5 µA), and the discharge device's flicker adds the rest inside the
band below a few MHz. A lower code's ramp is shorter and gives less, since the white part goes
with the square root of the ramp's length and the flicker part with the length itself. The logic
edges of the PFD and the divider add less than 0.1 ps at the output.

The table comes from the DTC before its start-up preset. With the preset, and its dc run held as the
note on the preset in the reference path's dc run describes, the model runs after the clean-clone
run of commit 815311a (`signoff sim ... model --corner CORNER`, schematic) give:

| figure | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|
| rj_dtc_ps, rj_pfd_ps, rj_divider_ps | 1.76, 0.077, 0.053 | 1.64, 0.069, 0.056 | 2.10, 0.093, 0.064 |
| rj_ps | 5.57 | 5.18 | 6.21 |
| bench CPU (s) | 481 | 444 | 489 |

Two things stopped earlier runs of this measurement. At ff_1v89_105 junction leakage reverses the
sense current at the bottom of the gate sweep, so its magnitude fell before it rose and the sweep
was refused. The sweep now keeps the current's sign. With the PFD that loads FB left free, its input
at mid-rail gave it no single dc state, and every analysis of that switching point fell back on a
transient operating point of more than a minute (the bench then took 743 s of CPU at ff_1v89_105,
with the same jitter figures to 0.001 ps). The loading PFD's input stage is now held at its level
before the edge.

## Run time

The model bench took 275 s of CPU (4 min 35 s wall) at tt_1v80_27 on commit f40857c, and 398 s
(6 min 40 s wall) on adb49a5, of which the reference path's decks took about 2 minutes of wall
time. The machine's load average was 7 to 9 throughout, so these times spread by about a tenth
between runs. At ff_1v89_105 the bench took 382 s of CPU (6 min 22 s wall), about 2 min 15 s of
it in the reference path's decks. No run without them was made at that corner.
