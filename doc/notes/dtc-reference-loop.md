# DTC current reference: regulating the sawtooth

## Seen
The first switched-capacitor reference compared the sense node itself with a divided supply, so
the amplifier saw the whole sawtooth of the sense node. On the scratch tuning bench (codes 0 and
127 alternating, supply stepped 10 mV each way) the code-127 delay moved -4 to -8 ps per mV at
tt_1v80_27, and with the sawtooth referred to 0.7 VDD the nmos input pair ran out of headroom at
start-up and the gate crept up for microseconds.

## Cause
A differential pair driven by a sawtooth of about 1 V regulates some nonlinear average of it, and
that average moved with the supply and the corner, so the current was not proportional to VDD.
The start-up stall came from the output node sitting below the tail of the nmos pair, which then
conducted backwards.

## Fix
The capacitor leaving the sense node holds the end voltage of its period for the whole low phase
of REF, so it is sampled onto a 19 fF hold node, and the amplifier compares that voltage with
VDD/3. The charge taken per period is then exactly Csc (VDD - VDD/3). The sampled voltage sits near
0.6 V, so a pmos lvt pair with an nmos mirror load serves it and its output reaches every gate
voltage the corners need. On the same bench the code-127 supply sensitivity came down to -0.5 to
+0.3 ps/mV over tt, ss and ff.

Smaller failures on the way. Nmos sample switches could not pass the 1.8 V start-up level
to a 1.08 V reference, which the lower reference fixed. In the nmos-input amplifier a res_xhigh_po
degeneration resistor let the operating point converge to a node at -2.6 kV through the model's
voltage coefficient. Its replacement, a long triode pmos, gave the loop too much gain at ff 1.89 V
-40 °C (dtc bench, schematic), where the code-0 delay still rang by 40 ps after the 25 lead-in
cycles. The pmos-input amplifier first took the res_xhigh_po resistor again. Its operating point
was sound at tt, ss and ff, but in one of five mismatch samples at tt_1v80_27 and one at
ss_1v71_n40 (dtc bench, schematic) the operating point put one amplifier source at kilovolts and
the gate above VDD, and the loop never recovered: every code fired within 0.5 to 0.75 ns. The
degeneration is now 400 kOhm of res_high_po, which keeps the loop gain near 0.3 a cycle, and an
off nfet clamps each source node against the false solution (see the operating point note).
