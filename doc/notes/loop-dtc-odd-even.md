# Closed loop: REFD alternates between odd and even cycles at ff

## Seen

The settling runs of the clean-clone run of commit 815311a (loop bench, schematic) were read
cycle by cycle after their figures were printed. Over the last 20 cycles of each run the REFD
period alternates between odd and even cycles by 15.4 ps (step run) and 16.0 ps (lead run) at
ff_1v89_105. The phase error then alternates by about 8 ps (1.43, 9.96, 1.63, 9.98 and 1.68 ps on
the step run's last five cycles), and the step run's settled phase before the step peaks at
8.8 ps. At tt_1v80_27 the REFD periods alternate by 2.2 to 2.3 ps, and at ss_1v71_n40 by 0.2 to
0.4 ps. FB's periods alternate by at most 1.2 ps at every corner, so the alternation comes from the
DTC.

The `dtc_hold` bench reads only 0.10 ps of odd and even difference at ff_1v89_105, but it holds
code 127 with load code 8 and an ideal 10 µA bias line, while the loop runs the DTC at code 0 and
load code 0 from the bias block, with REF through 200 Ω.

## Cause

Not found yet. The two sense capacitors that the reference loop swaps each cycle are the
candidates, at the loop's own codes and bias.

## Effect

The lock rows and the static phase error row read means and peaks of ten cycles and are met
(`spe_ps` 5.69 ps and lock error 38.0 ps at ff_1v89_105). The alternation is a reference spur at
25 MHz on REFD that the loop filters. The open item `dtc_oddeven_loop` holds it until the DTC's
odd and even delays are measured at the loop's codes.
