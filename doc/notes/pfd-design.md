# Phase-frequency detector

The PFD is a tri-state detector of two identical TSPC-style halves, one on REFD giving UP and one on
FB giving DN, and a NOR that resets both. In each half an input buffer with a low threshold (a wide
nmos under a weak pmos, then an inverter) drives the clock node. Node x is armed high while the
clock is low and reset is released. On the rising input edge, with x high, a two-high nmos stack
discharges node y and the output rises. Node y has no clock precharge. It is pulled up only through
a pmos driven by x, and x goes low only during reset, so each output holds until reset whatever the
width of its input pulse. This matters because FB is high for one CLK period (1.25 ns at 800 MHz)
while REFD is high for 7 to 9.4 ns (see the short input pulse note).

Reset is a NOR of the two y nodes, with its pmos stacks split so that both inputs see the same
delay. It rises once both outputs are high, pulls x low, and x pulls y high. The reset width is
the delay of that gate loop with a 50 fF MIM capacitor on the reset node, and both outputs pulse
for the reset width at zero phase, so there is no dead zone. The capacitor sets the width for the
pump rather than for the detector: without it the reset pulse was 157 ps at tt_1v80_27, too short
for the pump's cascode drains to settle, which gave the loop 1.3 to 1.4 times ICP near lock (see
the note on the pump's short-pulse charge). x cannot re-arm until the input falls, so an
input held high through reset gives no second pulse.

A weak pmos keeper (L 0.5) holds y high while a half is armed. The low state of y is held by its
charge alone: the next edge of the same input refreshes it, and at ff_1v89_105 it rises by about
0.12 V in the 19 ns between edges (a deck holding DN for 200 ns, schematic), far below the output
inverter's threshold. Without a static hold for the low state, the only dc solution with
both inputs low is the idle state, so every deck's operating point starts the detector idle. A
keeper on both states gave an operating point at the keepers' metastable point, with UP and DN both
high until the first edges.

UP and DN each leave y through a pass gate and an inverter, and UPB and DNB through two inverters,
the second of the same size as the output inverter. The complement lags: at tt_1v80_27 UPB falls
39 ps after UP rises and rises 11 ps after UP falls (DNB 39 and 7 ps), because the first inverter
also drives the keeper and the lock flop (a zero-phase deck with the pump as load, schematic). The
pump switches its current from UP and DN alone and gives UPB and DNB only dummy loads, so the lag
does not enter the charge window.

## Matching

The UP and DN paths are identical in structure, sizes and load, and the pump's UP and DN inputs are
equal inverters. Their random width difference was the largest part of the static phase error's
sigma in the first version and is a time, so the pump current does not shrink it. The devices that set the output edges
are 1.6 to 3 times the first version's width at minimum length: the input nmos (3 µm), the
evaluate stack (3 µm), the x pull-down (3 µm), the y pull-up (4 µm), the pass gate (1.5 µm) and the
output inverter (4 and 2 µm). The offset's sigma falls with the square root of gate area, and the
detector draws 37.0 µA at tt_1v80_27 against 29.8 µA for the first version on the same bench.

## Lock flag

PHASE_OK is the NOR of two static master-slave flops. One samples the internal UP about 1 ns after
each REFD rise, the other samples DN about 1 ns after each FB rise. Each sampling clock comes from
a trigger, set by the rising input and cleared by the sampling clock itself, then an inverter into
12 kOhm of res_high_po and 72 fF of MIM, then an inverter. The trigger lets the delay run its full
length although FB falls after one CLK period. An error larger than about the sampling delay, of
either sign, pulls PHASE_OK low.

| port | use |
|---|---|
| REFD | reference from the DTC, rising edge compared |
| FB | feedback from the divider, rising edge compared |
| UP, UPB | pump up, true and complement |
| DN, DNB | pump down, true and complement |
| PHASE_OK | high when both sampled outputs are low |
| VDD, VSS | supply |

## Results

Testbench pfd (schematic, run `signoff sim signoff/regstrobe.toml pfd` at each corner). REFD comes
through the DTC's output buffer and is high for 7 ns, as at code 127. FB comes through the
divider's output stage and is high for 1.25 ns. The PFD drives the charge pump at trim 10
(18 units), range low, with bias and loop filter, and the pump's output goes into a 0.9 V source.
One joint pulse of both inputs at 0.5 ns resets the detector first. FB is then stepped from
9.375 ns behind REFD to 9.375 ns ahead in 1.25 ns steps, plus zero, each phase held for two cycles,
and the net charge into VCTRL is read over the second cycle of each phase with `chgtol=1e-16` and
`trtol=1` and a 50 ps step limit. A phase counts as wrong when its charge does not have the sign
of the lead of REFD.

| figure | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|
| phases with net charge of the wrong sign, of 16 | 0 | 0 | 0 |
| charge at REFD leading by 9.375 and 0.625 ns (fC) | 166.3, 10.9 | 178.6, 13.0 | 157.0, 11.3 |
| charge at FB leading by 9.375 and 0.625 ns (fC) | −165.9, −10.3 | −178.6, −10.5 | −156.2, −9.8 |
| UP / DN width at the zero step (ps) | 301 / 274 | 448 / 416 | 226 / 203 |
| reset width, mean of UP and DN at the zero step (ps) | 287 | 432 | 214 |
| REFD lead at the pins at the zero step (ps) | 28.9 | 34.3 | 22.5 |
| UP minus DN minus that lead (ps) | −2.4 | −1.6 | 1.2 |
| sampling delay after the REFD edge (ps) | 1126 | 1674 | 861 |
| PHASE_OK at the zero step | 1 | 1 | 1 |
| phases beyond ±1.5 ns with PHASE_OK high | 0 | 0 | 0 |
| supply current at the zero step (µA) | 40.9 | 39.9 | 47.4 |

With the 157, 226 and 129 ps reset pulses of the detector before its reset capacitor, the same
bench gave 0 wrong phases at every corner, 11.9 and −11.0 fC at 0.625 ns either way at
tt_1v80_27, and a supply current of 37.0, 35.7 and 43.6 µA. The bench takes about 2.7 minutes of
CPU at each corner. The same bench on the first version of the
detector counted 7 wrong phases at tt_1v80_27.

Over 30 mismatch samples at tt_1v80_27, on a zero-phase copy of the same bench (schematic) and
before the reset capacitor, UP minus DN minus the REFD lead at the pins has a sigma of 2.26 ps, against 4.46 ps for the first
version on the same deck. The REFD lead itself varies by 4.9 ps sigma there, which is the bench
drivers' own mismatch and is taken out. The pump bench carries the detector in its 30 samples, so
the pump's figure includes this improvement. Not run: mismatch at ss_1v71_n40 and ff_1v89_105.

The zero-step offset is read with REFD 22 to 34 ps ahead at the pins, so it includes the slower
start of the later input, whose falling y node sees the reset NOR's output rising through its gate
capacitance. It is not the detector's offset at exactly zero phase.
