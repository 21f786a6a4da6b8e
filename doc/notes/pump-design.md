# Charge pump

The pump steers two cascoded sources between VOUT (VCTRL) and a dump node that a unity-gain
buffer holds at VOUT, so the sources never switch off and their drains never jump. The unit
current is VCALM across a res_high_po resistor: an amplifier forces VCALM onto the resistor through
a pmos of twenty dac units (20 µA at 0.95 V), and the dac copies 1 µA units from its gate. Eight
fixed units and the binary trim T4..T0 feed a wide-swing nmos mirror. RANGE switches a second,
equal reference device in parallel, which halves the copies. One copy is the DN source and one
feeds the pmos mirror of the UP source, so ICP = (8 + TRIM) × VCALM / 0.95 V µA, halved with RANGE.

The switch pairs are driven from UP and DN only, through local inverter chains with equal stage
loads, so the charge window does not depend on the skew of UPB and DNB (see the switch drive note).
CP_EN enters a NAND gate ahead of each chain. With CP_EN low both pairs steer their sources into
the dump node, while the unit reference, both mirrors and the replica buffer stay biased from IBCP.
The dump node, and with it both cascode drains, sits at VCTRL while the pump is off, so nothing is
dumped into the filter at enable, and the pump delivers its current within about 0.4 ns of CP_EN
(see the enable notes).

| port | use |
|---|---|
| UP, DN | switch drive, each through the enable gate into a local inverter chain |
| UPB, DNB | dummy inverter load only |
| T4..T0, RANGE | trim, static |
| CP_EN | enable, active high; low steers both sources into the dump node |
| IBCP | gate line of the bias, three mirrors with L 2 (1x, 1x and 8x) |
| VCALM | unit current reference, 1 µA a unit at 0.95 V |
| VOUT | to VCTRL |

## Results

Testbench pump (schematic): the block's own phase detector driven at 50 MHz by two equal kit
inverter pairs behind 1 kΩ, the real bias block for IBCP, and VCALM from the real loop filter with
CAL_EN low, so the unit current follows the corner. VOUT drives the filter and is set through
1 kΩ. The share is the net charge at the pump pin in one zero-phase cycle over ICP, positive into
VOUT, less any lead of REFD at the phase detector pins. The lock point is VCAL mid, where
calibration places the loop.

The bench judges the pump at both ends of the current that calibration picks over N 11..16 at
the three corners, where the product of units and VCAL mid lies between 14.0 and 17.3 V (see the
loop current note). It sets the two trims from its own VCALM, RANGE low, and reads ICP in the
last nanosecond of a 10 ns UP pulse at each. `spe_share_ps` is the worse of the two shares with
its sign, and `icp_ua` the current measured at that trim. The window ends are read at the lesser
current. `enable_ns` runs from CP_EN at half supply to the last crossing of 90% of ICP inside an
UP pulse, the worse of the two trims. `extra_charge_ps` is the largest magnitude of the net charge
over ICP less FB − REFD at the detector pins, over one 10 ns cycle each at −300, −50, 50 and
300 ps, at the lesser current and the lock point. It runs on the nominal run only.

The table is from `signoff sim signoff/regstrobe.toml pump` at each corner (schematic, nominal
run, and 30 mismatch samples at tt_1v80_27 and at ss_1v71_n40) on the netlist with the steering
pairs at about twice their first gate area (see the note on the steering switch area). With the
first pairs and the same phase detector the shares at the lock point were −0.89 and −0.39,
−0.05 and 0.16, and −1.23 and −1.49 ps, the shares at 0.7 V −11.1, −9.7 and −15.1 ps, at 1.3 V
12.7, −4.4 and 32.7 ps, CP_EN to 90% of ICP 0.27, 0.36 and 0.22 ns, the extra charge 1.94, 1.43
and 2.60 ps, and the sigma over 30 samples at tt_1v80_27 9.23 ps (clean-clone run). With the
netlists before the dump switches moved, the reset capacitor was added and the dump capacitor
grew, the same bench gave shares at the lock point of 0.01 and 0.24, −2.44 and −1.21, and 4.35
and 1.86 ps, shares at 0.7 V of 1.7, 8.6 and 1.7 ps, shares at 1.3 V of 5.3, −14.4 and 16.8 ps,
CP_EN to 90% of ICP of 0.95, 0.88 and 1.01 ns, and extra charge of 33.8, 18.7 and 46.3 ps, with
a sigma of 7.86 ps over 30 samples. With the dump switches moved and the reset capacitor in, but
the dump capacitor at its first size, CP_EN to 90% of ICP was 1.08, 1.07 and 1.14 ns, so the
shorter enable comes from the larger dump capacitor. Its mechanism was not looked into. The
shares at the ends of the window moved because the gap of each steering pair is now at turn-off,
where its charge goes to the dump node and its length follows the switch thresholds at that
VOUT, and they moved again with the larger switches.

| figure | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|
| VCALM, lock point (V) | 0.944 | 1.089 | 0.818 |
| trims judged | 7, 10 | 5, 8 | 9, 13 |
| ICP at the two trims (µA) | 15.31, 17.80 | 14.07, 16.74 | 15.91, 19.68 |
| share at the lock point, two trims (ps) | 0.13, −1.07 | 0.56, −2.77 | −4.44, −2.72 |
| share at 0.7 V, lesser current (ps) | −19.0 | −17.2 | −23.4 |
| share at 1.3 V, lesser current (ps) | 27.6 | 3.0 | 53.3 |
| CP_EN to 90% of ICP (ns) | 0.27 | 0.36 | 0.23 |
| extra charge over ICP, worst of ±50 and ±300 ps, lesser current (ps) | 1.77 | 1.54 | 3.23 |
| sigma of the worse share, 30 mismatch samples (ps) | 7.37 | 13.43 | not run |
| mean of the worse share, 30 mismatch samples (ps) | 4.23 | 4.99 | not run |

These come from the present phase detector with its 50 fF reset capacitor. The bench still resets
it with a joint edge at 0.5 ns, as it did for an earlier detector whose operating point could hold
both outputs high, and reads the zero-phase charge in the next cycle.
Three zero-phase cycles in a row agree within 0.4 ps at tt_1v80_27 (scratch deck, schematic).

A mismatch sample runs only the two charge runs and takes 38 to 48 s of CPU on one thread
(100 s while it ran the whole deck, see the note on the pump bench's run time). Removing or adding devices reorders the
random draws of every sample, so the sigma moves by about 10% from one netlist to the next.
With the earlier phase detector, before its output paths were matched, the sigma at tt_1v80_27
was 9.38 ps over 30 samples. In both runs each sample sets its trims from its own VCALM, whose
sigma of 19 mV moves them by one code in some samples.

The window ends follow the replica buffer's systematic offset, which moves the dump node from
+13 mV to −3 mV against VCTRL from 0.6 to 1.35 V at tt_1v80_27 (+8.5 to −9 mV at ss_1v71_n40,
+18 to +3 mV at ff_1v89_105, dc scratch runs, schematic). The offset comes from the unequal
drain voltages of the buffer's input pair and mirror. At the lock point it partly cancels the
switch charge, so removing it alone would, by the regression below, move the lock share to about
−4 ps at tt_1v80_27 rather than lower it.

Near zero phase the pump charge grew by about 1.4 ICP per ps of input lead with the first phase
detector (tt_1v80_27, scratch, schematic), because the phase detector's pulse widths grow by 1.2 ps per ps. The closed loop
therefore settles at about 0.7 of the share.

In twelve scratch mismatch samples at tt_1v80_27 with the first phase detector and trim 13
(schematic) the difference between the UP and DN
widths at the phase detector pins had a sigma of 4.9 ps, the pump's drive chains added 2.3 ps to
the switch windows, and the buffer offset had a sigma of 2.2 mV (about 1 ps per mV). The phase
detector's width mismatch was the largest part of the pump row's sigma. Because these are errors
in time, they do not shrink as ICP grows.

| trim at tt (dc, VCTRL 1.0 V, VCALM 0.944 V from the filter) | RANGE 0 (µA) | RANGE 1 (µA) |
|---|---|---|
| 0 | 7.78 | 3.90 |
| 13 | 20.85 | 10.47 |
| 31 | 38.33 | 19.33 |

With UP and DN low, about 0.1 pA flows at VOUT at tt_1v80_27, enabled or not (VOUT 0.94 V,
scratch dc deck, schematic). The pump draws 249 µA at trim 31, enabled or not (tt_1v80_27,
schematic, IBCP from the bias block).
