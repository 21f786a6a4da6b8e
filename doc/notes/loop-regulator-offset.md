# Regulator offset in the top

Seen: the first settling pilot at tt_1v80_27 ran the stand-in oscillator at 804.0 MHz instead of
800 MHz. VREG stood 1.98 mV above VCTRL in the top, while the regulator on its own (bias block and
regulator, the ring's 2.69 mA drawn from VREG by a current source, same VCTRL) gave 0.19 mV. At
2.79 per volt of KVCO/f the difference is 0.5% of frequency, about 100 ps of drift a reference
cycle.

The regulator's inner nodes differ between the two operating points (its diode node at 1.068 V in
the top against 1.154 V alone, the tail at 0.351 against 0.374 V), so the error amplifier does not
see the same bias in the top. The cause is not found yet and is reported to the regulator.

The offset in the top is 2.15 mV at tt_1v80_27, 0.46 mV at ss_1v71_n40 and 7.08 mV at
ff_1v89_105 (loop bench calibration, schematic), so at ff it alone is 2% of frequency.

Fix in the bench: the offset is read from the operating point of the bench's own top, with the
stand-in ring drawing its running current and VCTRL held at the preset, and both presets (the
transistor runs' and the settling runs') use it. The stand-in oscillator then ran 39 ppm from
800 MHz in the settling pilot.
