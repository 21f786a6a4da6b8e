# Regulator: stability and leakage with no load

## Seen

Scratch AC runs, schematic, with only the internal bleed as load: phase margin of -2° at tt
(loop broken at the XM1 gate, 18 MHz crossover) with a 10 µA floor current in XM5 and a 5 pF
lag-lead capacitor. Without the floor current the margin was 19° to 37°. At ff 105 °C and 1.89 V
VREG stood 0.5 to 0.8 V above VCTRL with no load.

## Cause

With no load the output pole is near DC and the lag-lead pole too, so the zero must lie well below
the crossover, and with 5 pF it sat at 5.8 MHz. The pass-gate pole follows the current of the
diode finger, which with a 50 µA bleed is 3 µA, while the floor current kept the second stage's
transconductance, and so the crossover, high. At ff 105 °C the lvt pass leaks 77 µA at zero VSG,
and the leakage of XM5 (0.3 to 1 µA at the top of its range) is multiplied by the pass mirror.

## Fix

The lag-lead capacitor was raised to 20 pF (zero near 1.4 MHz). XRG, 10 kΩ from VDD to the pass
gate, adds 100 µS to the gate node without being mirrored. The bleed is 100 µA. With these the
bench gave 51° to 64° with no load at VCTRL 0.6 and 1.3 V at the three corners, and at most 8 mV
of offset with no load at ff_1v89_105 in the scratch runs.

The low-noise first stage has 920 Ω and 40 pF (zero near 4.3 MHz), and its second stage a 1:2
mirror, so with no load the zero lies closer to the crossover. The bench gives 55.6° / 58.5° at
tt_1v80_27, 61.0° / 63.5° at ss_1v71_n40 and 42.6° / 53.6° at ff_1v89_105 (VCTRL 0.6 / 1.3 V).
With no load at ff_1v89_105 XM5 carries little more than the floor current, and scratch runs gave
36 mV of offset there.
