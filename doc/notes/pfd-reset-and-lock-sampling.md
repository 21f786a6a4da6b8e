# PFD: reset width and lock sampling

## Seen
On the scratch PFD testbench the first version had a reset width of 315 ps at tt_1v80_27 with a
NAND, a two-inverter chain and a reset inverter, and 258 ps with the chain removed. The target is
about 170 ps at tt_1v80_27 and 250 ps at ss_1v71_n40. In the same version PHASE_OK stayed high for
a 5 ns phase error with FB leading.

## Cause
The reset loop held five loaded stages, and the inverter that formed UP for the NAND was slow
because it also fed an output stage. The lock flag failed because the resistor-capacitor delay had
an odd number of inversions, so the sampling flops were clocked by the falling edge of the input
plus 1 ns, when the pulses were long over.

## Fix
Reset is now a single NOR of the two precharged nodes, with its PMOS stacks split so both inputs
see the same delay, and the devices in the loop were widened. The reset width is about 165 ps at
tt_1v80_27 and 226 ps at ss_1v71_n40 (testbench pfd, schematic). The sampling delay now has two inversions, so it follows the
rising edge, by 1.1 ns at tt_1v80_27 once the resistor was cut to 14 kOhm.

## Open
The PFD's delay still depends on the slope of its input edge. With REFD driven at half the strength
of FB (testbench pfd) the effective skew is 4.6 ps at tt_1v80_27 and 7.8 ps at ss_1v71_n40, against 3 ps in the budget.
With equal drivers the skew is zero by symmetry. The DTC output stage should therefore match the
divider's FB stage (n 2 um, p 4 um into about 12 fF).
