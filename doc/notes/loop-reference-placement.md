# Reference placement for the phase step

Seen: the first settling run at tt_1v80_27 (DTC stand-in) began with REFD 1627 ps ahead of FB
instead of the 1000 ps asked for.

Cause: the reference was placed from a run with the pump held off (CP_EN low), assuming that FB
does not depend on where the reference lies while the pump is off. It does. Each UP or DN pulse
of the PFD moves VCTRL by about 28 mV through the pump's switch capacitance while the pulse is
high, even with CP_EN low, and with FB 10 ns away from REFD the pulses are long. The held-off run
and the closed run therefore saw different VCTRL humps, and FB drifted apart by 0.6 ns before the
pump was enabled.

Fix: the placement is repeated from its own result (held-off run with the reference where the
last placement put it) until it moves by less than 30 ps, at most three times. The settling run
then began 910 ps ahead. The transistor run is placed once, because each of its held-off runs
costs minutes, and it prints the lead it actually began with. The pump's coupling of PFD pulses
into VCTRL with CP_EN low is an open point of the pump.
