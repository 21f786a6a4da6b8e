# Divider: charge sharing in the TSPC flops

## Seen
On the scratch divider testbench at ff_1v89_105 (800 MHz clock, N = 8, 11 and 16) FB never rose and the
first cell's prescaler toggled on both clock edges. At tt_1v80_27 and ss_1v71_n40 the same netlist
divided correctly.

## Cause
Two charge-sharing paths, both worst with the low thresholds of the fast hot corner:

- In the first stage the clocked PMOS sat at the supply end of the stack. While the clock was high,
  an input PMOS turning on dumped the internal node onto x, which rose to about 0.7 V. The partly
  open evaluate device then discharged the precharged node during the high phase and flipped the
  output before the next edge.
- In the output stage the node between the output pull-down and the clocked device was left at 0 V
  by the high phase. When the precharge turned the pull-down on after the clock fell, it shared
  charge with the held output, which sagged from 1.89 V to about 1.4 V.

## Fix
The clocked PMOS of the first stage now sits next to x, so x is isolated while the clock is high.
Each flop output has a weak keeper (pfet_01v8, W 0.42, L 0.5) driven by its static inverter, which
restores the level after the sag. The divider then runs from 200 MHz to 1.4 GHz at ff_1v89_105 and
to 1.25 GHz at ss_1v71_n40 (scratch runs, schematic).
