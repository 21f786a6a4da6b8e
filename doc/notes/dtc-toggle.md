# DTC reference toggle

## Seen
On the scratch bench at tt_1v80_27 (schematic) the slave node of the toggle flop that swaps the two
sense capacitors sat at 1.28 V in one cycle and 0.67 V in the next instead of at the rails.

## Cause
The master pass gate read the slave's own storage node, which floats while REF is high. Opening
the master shared that node with the master's node, which held the opposite level.

## Fix
The master reads the buffered output of the slave, which is driven at all times. Both storage
nodes then reach the rails.

The master and slave were also clocked from in_b and early, which overlap for one gate at each
edge of REF, so a fast path could race through both gates. No run showed that race, but the flop
now takes its clocks from the charge and release phases, which never overlap and leave at least three gates
between them at both edges. Its output stage is a NOR with hold_rst, so the toggle is forced high
whenever REF is parked and in the operating point. The selects that it drives and the sample
window are described in the reference swap note.
