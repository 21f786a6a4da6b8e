# DTC bench: phase detector load

## Seen
The DTC bench loaded OUT with a copy of the phase detector's REFD input stage at the sizes it had
before the detector's redesign, pmos W 0.42 and nmos W 1.5 into pmos W 3 and nmos W 1.5. The
committed detector has pmos W 0.84 and nmos W 3 at REFD, into pmos W 4 and nmos W 2, and the top
level puts an 8 fF wire estimate on refd. The bench's DTC therefore drove about half the load
that it drives in the loop.

## Fix
The bench's load is now the committed input stage with its junction areas, both inverters, and
the 8 fF wire capacitor of the top level. The rest of the detector is left out, because it reaches
OUT only through the input stage and would cost about five times the run time.

## Effect
Each figure before (earlier load) and after (committed load), dtc bench, schematic:

| figure | tt_1v80_27, nominal | tt_1v80_27, sample 1 | ss_1v71_n40, nominal | ss_1v71_n40, sample 1 |
|---|---|---|---|---|
| range (ns) | 2.2933, 2.2935 | 2.2888, 2.2892 | 2.4010, 2.4010 | 2.4044, 2.4044 |
| least step (ps) | 14.81, 14.76 | 16.78, 16.59 | 15.71, 16.88 | 17.02, 16.05 |
| INL (LSB) | 0.263, 0.264 | 0.327, 0.327 | 0.205, 0.208 | 0.180, 0.186 |
| LSB (ps) | 18.05, 18.05 | 18.00, 18.00 | 18.91, 18.91 | 18.92, 18.92 |
| code-127 edge (ns) | 3.6253, 3.6437 | 3.6358, 3.6542 | 3.7792, 3.8014 | 3.8081, 3.8301 |
| odd and even (ps) | 0.12, 0.18 | 0.06, 0.05 | 0.12, 0.26 | 0.16, 0.14 |
| supply, settled (ps/mV) | 0.092, 0.088 | 0.080, 0.071 | −0.567, −0.628 | −0.657, −0.640 |
| supply, immediate (ps/mV) | 1.728, 1.716 | 1.726, 1.712 | 1.025, 0.950 | 0.942, 0.975 |

The code-127 edge is 18 ps later at tt_1v80_27 and 22 ps later at ss_1v71_n40, about one LSB.
The heavier load slows the rise of OUT and moves its 50% crossing by the same amount at every
code, so range, LSB and INL stay within 0.5 ps, 0.01 ps and 0.01 LSB. The least step and the
supply figures move by at most 1.2 ps, or 1.5 ps over the 20 mV between the supply steps, which
is within the cycle-to-cycle scatter of these runs (the held code-127 delay at ss_1v71_n40 moves
by up to 2 ps from one cycle to the next). The before runs are those of the committed bench before
this change, the after runs those of the bench as it is now. Sample 1 is run with the same
mismatch seed as the bench's first sample. ff_1v89_105 and samples 2 to 5 were not run with the
committed load.
