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
CP_EN low cuts the dac from the mirror and pulls both mirror gates to their rails. The resistor
loop and the replica buffer stay biased from IBCP, so the dump node, and with it both cascode
drains, sit at VCTRL while the pump is off and nothing is dumped into the filter at enable (see the
enable note). The sources need a few hundred ns to reach their current after enable at low trim,
because the mirror gates charge from the mirror current.

| port | use |
|---|---|
| UP, DN | switch drive, each into a local inverter chain |
| UPB, DNB | dummy inverter load only |
| T4..T0, RANGE | trim, static |
| CP_EN | enable, active high |
| IBCP | gate line of the bias, three mirrors with L 2 (1x, 1x and 8x) |
| VCALM | unit current reference, 1 µA a unit at 0.95 V |
| VOUT | to VCTRL |

## Results

Testbench pump (schematic): the block's own phase detector driven at 50 MHz by two equal kit
inverter pairs behind 1 kΩ, the real bias block for IBCP, and VCALM from the real loop filter with
CAL_EN low, so the unit current follows the corner. VOUT drives the filter and is set through
1 kΩ. The share is the net charge at the pump pin in one zero-phase cycle over ICP, positive into
VOUT, less any lead of REFD at the phase detector pins. The lock point is VCAL mid, where
calibration places the loop. Trim 13, RANGE low.

| figure | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|
| VCALM, lock point (V) | 0.944 | 1.089 | 0.818 |
| ICP at the lock point (µA) | 21.05 | 21.80 | 20.30 |
| share at 0.7 V (ps) | 3.2 | 10.2 | −0.6 |
| share at the lock point (ps) | 1.0 | 0.8 | 1.5 |
| share at 1.3 V (ps) | 2.7 | −12.6 | 14.9 |
| sigma of the lock share, 30 mismatch samples (ps) | 8.9 | 13.1 | 6.3 |

A mismatch sample takes 12 to 16 s alone on one thread. Removing or adding devices reorders the
random draws of every sample, so the sigma moves by about 10% from one netlist to the next
(9.7 ps at tt_1v80_27 before the enable change, which left the enabled circuit unchanged).

The window ends follow the replica buffer's systematic offset, which moves the dump node from
+13 mV to −3 mV against VCTRL from 0.6 to 1.35 V at tt_1v80_27 (+8.5 to −9 mV at ss_1v71_n40,
+18 to +3 mV at ff_1v89_105, dc scratch runs, schematic). The offset comes from the unequal
drain voltages of the buffer's input pair and mirror. At the lock point it partly cancels the
switch charge, so removing it alone would, by the regression below, move the lock share to about
−4 ps at tt_1v80_27 rather than lower it.

Near zero phase the pump charge grows by about 1.4 ICP per ps of input lead (tt_1v80_27, scratch,
schematic), because the phase detector's pulse widths grow by 1.2 ps per ps. The closed loop
therefore settles at about 0.7 of the share.

In twelve scratch mismatch samples at tt_1v80_27 (schematic) the difference between the UP and DN
widths at the phase detector pins had a sigma of 4.9 ps, the pump's drive chains added 2.3 ps to
the switch windows, and the buffer offset had a sigma of 2.2 mV (about 1 ps per mV). The phase
detector's width mismatch is the largest part of the pump row's sigma.

| trim at tt (dc, VCTRL 1.0 V, VCALM 0.95 V) | RANGE 0 (µA) | RANGE 1 (µA) |
|---|---|---|
| 0 | 7.83 | 3.93 |
| 13 | 20.98 | 10.53 |
| 31 | 38.57 | 19.45 |

With UP and DN low, 0.1 pA flows at VOUT at tt_1v80_27 and 2.5 pA at ff_1v89_105, enabled or not
(VOUT 0.94 V, schematic). The pump draws 251 µA at trim 31 and
136 µA disabled (tt_1v80_27, schematic, IBCP from a 10 µA diode).
