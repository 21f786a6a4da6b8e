# Random charge from switch threshold mismatch

## Seen
With the phase detector replaced by ideal-edged pulses behind 1 kΩ, twelve mismatch samples of the
pump alone at tt_1v80_27 (schematic, VCTRL 1.0 V) gave a sigma of 10.3 ps for the net charge at
zero phase over the pump current, against a current mismatch of about 0.5%. In the worst sample
the dn cascode drain (dnc) sat 35 mV apart between the dump state and the VCTRL state.

## Cause
The nmos steering switches (nfet_01v8 W 1.5 L 0.15) ran in saturation at VCTRL 1.0 V, because the
body effect leaves them little overdrive with their source near 0.9 V. A threshold offset between
the pair then moves dnc one for one between the two states, and every pulse carries that node's
charge (about 10 fF) between VOUT and the dump node.

## Fix
The nmos pair is nfet_01v8_lvt W 1 L 0.35 and stays in triode, where the same offset moves dnc by
a few mV. The pmos pair was already in triode at the lock voltage. The same mechanism is why the
dump node must follow VCTRL within a few mV: its offset costs about 0.6 ps per mV.

Moving the switches below the cascodes was tried as well and dropped: the off cascode's source
floats and recharges through a device in weak inversion for longer than a reference cycle, which
gave 225 ps on the second cycle of the bench.

## Later change
Both steering pairs now have about twice their first gate area with nearly equal areas: the nmos
pair is nfet_01v8_lvt W 1.4 L 0.5 and the pmos pair pfet_01v8 W 5 L 0.15 (see the note on the
steering switch area). The nmos pair keeps the lvt device, so it stays in triode.
