# DTC start in the closed-loop runs

Seen: at ss_1v71_n40 (loop bench, schematic, DTC at code 0) both pilot runs gave no REFD edge for
the first REF edge after the operating point, and the REF-to-REFD delay of the following cycles
fell by about 0.5 ns a cycle (3.32, 2.76, 2.27 and 1.93 ns in the settling pilot), so the bench
stopped at its pilots. At ff_1v89_105 and tt_1v80_27 every edge came, but the delay kept moving
for about 25 cycles: at ff_1v89_105 it was 545 ps on cycles 1 to 3 of the settling run, 690 ps on
the step cycle and 1483 ps from about cycle 27, so REFD moved up to 828 ps later again after the
1 ns step. The loop follows REFD, so the settling run's step undershot by 439 ps and settled in
0.34 us, while the model, whose REFD was a clean step, gave 134 ps and 0.48 us (see the note on
the model's agreement).

Cause: the DTC's reference loop (switched-capacitor sense, error amplifier into the 1 pF gate
node) starts from its operating point, where nothing is switched and the gate sits far from the
value that it holds while REF runs. It needed about 25 reference cycles to settle, as the DTC bench
showed in its first cycles at code 0. With the reference loop's start-up preset (see the note on
the DTC's reference start) it settles to 1 ps in 9 to 15 cycles at code 0 on a scratch start-up
deck at three corners, so the state run's 24 cycles leave it settled. A run that claims to start in lock must start with the DTC
settled, as it would be after the sequencer's calibration, which runs the reference for many
microseconds before the pump is enabled.

Fix, in the bench: a DTC state run (the DTC with its bias, the PFD and the top's wire loads on
REFD, code 0, 24 reference cycles from the operating point, FB a copy of REFD so that the PFD
resets every cycle as in lock, run beside the calibration) gives the voltage of every DTC and PFD
net, and each closed-loop run starts the top's DTC and PFD from those values by initial
conditions. The DTC measures the period from one fall of REF to the next, so the state is taken at
the time that leaves exactly one period from the state run's last REF edge to the run's first:

- A run whose first rise comes within 7 ns starts with REF low, from a state at least 3 ns after
  the fall, where REFD is low and the DTC quiet. The settling pilot starts its reference at 7 ns, and
  the settling runs keep their first rise between 2 and 5 ns (the lead run 2 ns later) by starting
  the stand-in divider's count later by whole oscillator cycles, which moves FB by whole clock
  periods and keeps the placement from the pilot.
- The transistor divider gives its first FB about 19 ns after its reset (about 20.5 ns at
  ss_1v71_n40), so the transistor runs' first rise comes about 18 to 19 ns after the start. They
  start with REF high, as a reference that was running before the run, from a state after REFD
  has risen and the PFD has reset. Where that is later than the period allows (REFD's delay plus
  0.8 ns), the DTC's first period is long by the difference. The transistor pilot starts the same way,
  so that it shows the DTC's first delays as its pair will have them.

DTC and PFD alone from the state run (scratch decks with the sign-off run's netlist, schematic,
sign-off start-up file), REF-to-REFD delay of the first seven cycles:

| corner | first rise | delays (ps) |
|---|---|---|
| ss_1v71_n40 | 7 ns, REF low | 1455.6, 1455.5, 1455.9, 1456.5, 1457.0, 1457.0, 1456.9 |
| ss_1v71_n40 | 19.05 ns, REF high, period 1.35 ns long | 1468.0, 1485.8, 1472.6, 1458.1, 1450.8, 1451.1, 1454.7 |
| tt_1v80_27 | 18.2 ns, REF high, period 0.4 ns long | 1408.8, 1414.2, 1411.0, 1406.4, 1403.7, 1402.7, 1402.8 |

UP and DN stayed below 6 mV before the first rise in all three. Two earlier forms failed. Starting
every run with REF low gave the transistor runs a first period about 11 ns long, and REFD then
moved by up to 194 ps over six cycles at ss_1v71_n40. Taking the state 0.5 ns after the fall left
REFD high in the operating point, so the PFD started with UP on and the pump ran until the first
FB edge; at tt_1v80_27 that moved VCTRL enough to make FB's period 17 ns and gave four count
errors.

A DTC that settles within a cycle or two of its operating point would make the state run
unnecessary, and would shorten the DTC's restart after a reference loss. That is a change to the
DTC, not yet made.
