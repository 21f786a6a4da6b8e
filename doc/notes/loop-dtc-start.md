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
value that it holds while REF runs. It needs about 25 reference cycles to settle, as the DTC bench
shows in its first cycles at code 0. A run that claims to start in lock must start with the DTC
settled, as it would be after the sequencer's calibration, which runs the reference for many
microseconds before the pump is enabled.

Fix, in the bench: a DTC state run (the DTC with its bias, the PFD's REFD input and the top's
wire loads, code 0, 24 reference cycles from the operating point, run beside the calibration)
gives the voltage of every DTC net, and each closed-loop run starts the top's DTC from those
values by initial conditions. The state is taken with the reference low, at the time that puts the
run's first REF rise exactly one period after the last one of the state run. That is possible
only when the run's first rise comes within half a period of its start:

- The pilots start their reference at 9.5 ns.
- The settling runs keep their first rise between 2 and 7.5 ns (the lead run 2 ns later) by
  starting the stand-in divider's count later by whole oscillator cycles, which moves FB by whole
  clock periods and keeps the placement from the pilot.
- The transistor runs cannot: the transistor divider gives its first FB about 19 ns after its
  reset (about 20.5 ns at ss_1v71_n40), so their first rise comes about 18 ns after the start and
  the DTC sees one period about 8.5 ns long. A DTC-only run at ss_1v71_n40 from the state run
  (scratch deck, schematic) moved REFD by -4, +69, +153, +96, +4, -39 and -35 ps on the cycles
  after such a period, against 0 to 2 ps with the first rise at 9.5 ns. The move is the same in
  both transistor runs, so their difference, which the count and sign rows judge, does not carry
  it, but their phase errors do.

A DTC that settles within a cycle or two of its operating point would make the state run
unnecessary, and would shorten the DTC's restart after a reference loss. That is a change to the
DTC, not yet made.
