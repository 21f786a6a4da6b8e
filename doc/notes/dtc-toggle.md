# DTC reference toggle: dynamic node read by the master

## Seen
On the scratch bench at tt_1v80_27 the slave node of the toggle flop that swaps the two sense
capacitors sat at 1.28 V in one cycle and 0.67 V in the next instead of at the rails.

## Cause
The master pass gate read the slave's own storage node, which floats while REF is high. Opening
the master shared that node with the master's node, which held the opposite level.

## Fix
The master now reads the buffered output of the slave (two inverters on), which is driven at all
times. Both storage nodes then reach the rails.
