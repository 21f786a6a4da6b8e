# Loop filter: larger-of-two threshold replica

## Seen

The first replica drove one node with a PMOS pull-up, so that the node rose until both lvt replicas (the nfet as a diode on the node, the pfet with its source on the node) carried 2.5 µA. At ff_1v89_105 (scratch operating-point deck, schematic) the loop saturated. The pull-up delivered 37 µA, the node stopped at 0.37 V below the nfet threshold of about 0.42 V, and VCAL mid came out wrong.

## Cause

At ff_1v89_105 the pfet_01v8_lvt at L = 0.35 µm needs only about 0.1 V of VSG at the replica current density, so at the nfet threshold it conducts an estimated 50 to 70 µA. The pull-up could not supply that, and any larger one would have cost that current at every hot fast part.

## Fix

Each replica is a fixed diode with its own 2.5 µA, so neither loads the other. The maximum is taken in the ladder amplifier instead, by two parallel input devices whose gates carry the two replica voltages lifted by matched lvt pfet followers. The lift of about 0.6 V keeps the nfet pair's tail in saturation at the lowest threshold. The replica current stays at 2.5 µA each at every corner.
