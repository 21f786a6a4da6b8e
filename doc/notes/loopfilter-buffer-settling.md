# Loop filter: calibration buffer settling

## Seen

With the first calibration buffer, VCTRL on the `loopfilter` bench at tt_1v80_27 (schematic) rang at 3 to 4 MHz after every select change and took 290 to 510 ns to settle within 5 mV, against 300 ns. In a scratch operating-point deck at ff_1v89_105 the buffer also had 91 mV of offset. With the C1 path isolated, settling still took up to 290 ns at ss_1v71_n40. In a scratch AC run the VCALM buffer had 24° of phase margin with a 1 MΩ load.

## Causes and fixes

The buffer drove C1 (57 pF) through the switch alone, 200 to 600 Ω. Below a few MHz the load was a capacitor behind a small resistor, so the loop had two integrators and little margin. A 600 Ω res_high_po resistor in series with the C1 switch now makes the load resistive around the crossover. The C1 switch was widened to 40 µm to keep that path under 1 kΩ at ss_1v71_n40. The VCTRL path keeps its own switch, so VCTRL follows the buffer while C1 is still charging through the filter resistor.

The offset at ff_1v89_105 came from the output pfet_01v8_lvt at L = 0.35 µm. It carried 33 µA with only 0.11 V of VSG, so its gate rose to 1.78 V and the 5 µA source of the class AB control went into triode. At L = 1 µm the gate stays about 0.4 V below the supply.

The remaining slow steps were slew-limited. The first stage had 10 µA for 1 pF of Miller capacitance. The tail is now 20 µA, each Miller capacitor 0.23 pF with a 2 kΩ nulling resistor, and the output pair is twice as wide with 20 µA of quiescent current. Settling is now 110 ns or less at the three CI corners, and the margin is 59° or more loaded and 49° or more with CAL_EN low.

The VCALM buffer's output stage ran at 6 µA with a light load, so its right-half-plane zero sat near the crossover. A 10 µA pull-down and an 8 kΩ nulling resistor raise the margin to 64° or more from 50 kΩ to 1 MΩ.

## Later change

With the filter at 5 kΩ and 114 pF the C1 path sets the settling, because VCTRL only settles once C1 is within about 50 mV. On the `loopfilter` bench (schematic) the first enable from 0 V now takes 141, 316 and 75 ns at tt_1v80_27, ss_1v71_n40 and ff_1v89_105, and a select change at most 106, 201 and 53 ns. The 316 ns at ss_1v71_n40 is just over the 0.3 µs that band search allows before its first count.
