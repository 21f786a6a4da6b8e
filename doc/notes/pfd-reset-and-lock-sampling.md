# PFD: reset width and lock sampling

## Seen
On a scratch PFD testbench the first version had a reset width of 315 ps at tt_1v80_27 with a NAND,
a two-inverter chain and a reset inverter, and 258 ps with the chain removed, against about 170 ps
at tt_1v80_27 and 250 ps at ss_1v71_n40. In the same version PHASE_OK stayed high for a 5 ns phase
error with FB leading.

Later, with FB high for one CLK period (1.25 ns) as the transistor divider gives it, PHASE_OK stayed
low at zero phase at ss_1v71_n40 on the pfd testbench. The DN flop never received a sampling clock.

## Cause
The reset loop held five loaded stages, and the inverter that formed UP for the NAND was slow
because it also fed an output stage. The lock flag first failed because the resistor-capacitor
delay had an odd number of inversions, so the sampling flops were clocked by the falling edge of
the input plus 1 ns, when the pulses were long over.

The sampling delay was then driven from the input buffer, so it followed the input's level. At
ss_1v71_n40 its time constant is about 1.6 ns, and FB fell before the delayed node crossed the
threshold of the inverter after it, so the delay recharged without ever clocking the flop.

## Fix
Reset is a single NOR of the two y nodes, with its pmos stacks split so both inputs see the same
delay, and the devices in the loop were widened. The sampling delay has two inversions, so it
follows the rising edge.

Each sampling delay is now started by a trigger node, discharged by the rising input when armed and
restored once the sampling clock has risen, with the same arm, fire and keeper structure as the
detector's own halves. The delay then runs its full length for any input width, and the trigger
re-arms only when both the input and the sampling clock are low. The resistor was cut to
12 kOhm to keep the sampling delay near 1.1 ns at tt_1v80_27 with the trigger's added gates.

On the pfd testbench (schematic) the reset width is 157 ps at tt_1v80_27, 226 ps at ss_1v71_n40 and
129 ps at ff_1v89_105, and the sampling delay after the REFD edge is 1126, 1674 and 861 ps.
PHASE_OK is high at the zero step at all three corners and low at every phase of 1.875 ns or more
either way.

## Later change
A 50 fF MIM capacitor on the reset node lengthens the reset pulse to 287 ps at tt_1v80_27, 432 ps
at ss_1v71_n40 and 214 ps at ff_1v89_105 (pfd testbench, schematic), with the sampling delay
unchanged. The pump needs the longer pulse so that its cascode drains settle within the pulses
that both outputs give at lock (see the note on the pump's short-pulse charge).

## Open
The detector's delay still depends on the slope of its input edge. The testbench's REFD edge (the
DTC's output buffer) is slower than its FB edge (the divider's output stage), and the offset read at
the zero step is 1.2 to 3.7 ps, with REFD 22 to 34 ps ahead at the pins.
