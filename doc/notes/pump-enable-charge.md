# Pump enable step on VCTRL

## Seen
In a closed-loop run at tt_1v80_27 (schematic) VCTRL moved by about +9 mV within 100 ns of CP_EN
rising, with the pump at TRIM 2, RANGE low and VCTRL at 0.934 V. A scratch run of the pump into the
loop filter (CAL_EN low, VCTRL and C1 started at 0.934 V, CP_EN stepped at 100 ns, UP and DN held
low) showed a dip of 32.6 mV on VCTRL 29 ns after enable and a settled step of −1.0 mV on C1. With
the phase detector running at zero phase on the same scratch deck, VCTRL rose by 9.4 mV while
CP_EN was still low, and by another 14 mV at its peak right after enable.

## Cause
CP_EN low switched off the tail of the replica buffer. Its pmos load then pulled the dump node to
VDD (1.79 V), and upc and dnc followed it through the dump switches (1.79 V and 1.47 V). Every UP
or DN pulse connected one of these nodes to VOUT and moved its charge into the filter. At enable
the buffer pulled the three nodes down by about 0.85 V in 30 ns, which coupled into VOUT through
the off output switches.

## Fix
The buffer tail is biased from IBCP directly and stays on while CP_EN is low, so dump, upc and dnc
sit at VCTRL before the sources are enabled. CP_EN then gated only the current sources. On the same
idle scratch deck VCTRL stays within ±0.01 mV of its start and moves −0.02 mV by 300 ns after
enable. With the phase detector running it moves +0.4 mV at most and −0.5 mV by 200 ns after
enable. The remaining step comes from the DN source coming up before the UP source,
because the pmos mirror gate charges through the nmos mirror. The pump draws 136 µA disabled
instead of 51 µA (tt_1v80_27, schematic, IBCP from a 10 µA diode).

## Later change
CP_EN now gates the switch drive instead of the sources, and the sources run into the dump node
while the pump is off (see the enable delay note). Neither source is switched, so the DN source
no longer comes up before the UP source. The idle and phase-detector scratch decks above were not
repeated on this netlist.
