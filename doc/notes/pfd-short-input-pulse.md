# PFD: short input pulse ends the output

## Seen
The transistor divider holds FB high for one CLK period (1.25 ns at 800 MHz), while the DTC holds
REFD high for 7 to 9.4 ns (codes 127 and 0, tt_1v80_27). With the pfd testbench in its present form
(FB one CLK period wide, REFD 7 ns wide, the real charge pump as load), the first version of the
detector gave net charge of the wrong sign at every phase where FB led by 1.875 ns or more: about
+103 fC into VCTRL at each of them, against −33 to −166 fC expected. It counted 7 wrong phases
of 16 at tt_1v80_27 (`wrong_sign_count = 7`). The earlier testbench drove FB at 50% duty, so it
could not show this.

## Cause
Node y of each half was precharged through a pmos gated by the half's clock, so y rose, and the
output fell, as soon as the input fell. DN therefore ended 1.25 ns after FB rose, before REFD
arrived, and the following REFD edge found no DN to reset against. UP then ran until REFD fell,
7 ns later. Averaged over a slipping phase a fast oscillator was driven faster.

## Fix
The clock precharge of y is removed. y is pulled up only through the pmos driven by x, which goes
low only during reset, so each output holds until reset whatever the input's duty. A weak pmos
keeper holds y high while the half is armed, and the low state is held by charge until reset or the
next edge of the same input. A first form of the fix also held y low with a keeper. Its operating
point with both inputs low sat at the keepers' metastable point, with UP and DN both high until the
first edges, which would corrupt any deck that reads charge from the first cycle. Without the low
keeper the idle state is the only dc solution.

The lock sampling had the same dependence on the input's width and is covered in the reset and lock
sampling note. With the fix the testbench counts no wrong phase at tt_1v80_27, ss_1v71_n40 and
ff_1v89_105 (figures in the design note).
