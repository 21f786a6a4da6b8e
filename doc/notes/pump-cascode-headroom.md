# Pump cascode headroom at the top of the window

## Seen
On the scratch pump bench at tt_1v80_27 (schematic), the net charge at zero phase was −50 ps at
VCTRL 1.3 V against about 10 ps at 1.0 V.

## Cause
The pmos cascode bias diode (pfet_01v8 W 1 L 1) left 0.35 V across the up source at tt and only
0.1 V across the up cascode at 1.3 V. The cascode sat in triode, so its drain node moved with
every switch event and its charge was shared unequally between VOUT and the dump node.

## Fix
The diode is W 2 L 1. The up source keeps 0.26 V (tt) and 0.22 V (ss_1v71_n40) and the cascode
0.21 V (tt) and 0.16 V (ss_1v71_n40) at VCTRL 1.3 V, and the error at 1.3 V fell to a few ps.
