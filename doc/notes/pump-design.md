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
CP_EN low cuts the dac from the mirror, pulls both mirror gates to their rails and switches off the
buffer tail. The resistor loop stays biased from IBCP, so the pump is ready within tens of ns.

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

Scratch runs of the pump bench deck with a stand-in phase detector of kit flip-flops (the block's
own phase detector had not landed), schematic, VCALM 0.95 V, trim 13, RANGE low. The ss and ff runs
used the kit's ss and ff sections without the resistor corners.

| corner | ICP (µA) | share at 0.7 / 1.0 / 1.3 V (ps) | worst UP-DN mismatch (%) |
|---|---|---|---|
| tt, 1.80 V, 27 °C | 21.1 | 17.5 / 11.6 / 0.8 | −0.78 |
| ss, 1.71 V, −40 °C | 21.9 | 16.2 / 8.6 / −14.6 | −0.65 |
| ff, 1.89 V, 105 °C | 19.6 | 23.1 / 22.4 / 6.3 | −1.05 |

The share is the net charge at zero phase over ICP, positive into VOUT. With ideal-edged 290 ps
pulses behind 1 kΩ in place of the phase detector, twelve mismatch samples at tt (VCTRL 1.0 V)
gave a sigma of 5.0 ps about a mean of 9.8 ps (the dummy gate loads were nfet_01v8 in that run).
The ff share at the lock voltage (22 ps, 9% of a 240 ps reset pulse) is over the 12 ps that the
static phase error budget gives the systematic part, and is open. The dc UP and DN currents agree within 0.1% from
0.5 to 1.4 V at tt, so the share comes from switching and not from the sources.

| trim at tt (dc, VCTRL 1.0 V) | RANGE 0 (µA) | RANGE 1 (µA) |
|---|---|---|
| 0 | 7.83 | 3.93 |
| 13 | 20.98 | 10.53 |
| 31 | 38.57 | 19.45 |

With CP_EN low less than 30 pA flows into VOUT at tt. The pump draws 301 µA at trim 31 and 62 µA
disabled.
