# Pump switch drive and complement skew

## Seen
On the scratch pump bench at tt_1v80_27 (schematic), with a stand-in phase detector whose UPB and
DNB came one inverter after UP and DN, the net charge at zero phase was 1.26 fC per cycle, about
60 ps of the 21 µA pump current. The UP and DN pulses themselves differed by less than 1 ps.

## Cause
In a steering pair the charge that reaches VOUT is the pump current times the time between the
turn-off of the dump switch and the turn-off of the VOUT switch. With UPB driving the pmos VOUT
switch and DN driving the nmos VOUT switch, a complement that lags its true output by a delay d
adds d to the UP window and takes d from the DN window, so the error is twice the complement skew.

## Fix
Both pairs are driven from UP and DN alone through local inverter chains of equal stages and equal
loads: the pmos pair takes the second and third stage of the UP chain, the nmos pair the first and
second stage of the DN chain. Each window is then the input pulse plus one rise delay on both
sides. UPB and DNB only load dummy inverters, so the phase detector sees equal loads. The windows
measured at the switch thresholds on the same bench agree within 0.3 ps. UP and DN now pass an
enable gate (a NAND with CP_EN and an inverter) before the chains, and the dummies on UPB and DNB
match the gate's input.

The phase detector's own UP and DN pulse widths still enter one for one. With the stand-in built
of kit flip-flops, mismatch moved them by up to 18 ps between samples (scratch, tt, schematic),
which is why the pump's random share was judged with ideal-edged pulses behind 1 kΩ as well.

## Later change
Each dump switch now takes the stage after its VOUT switch (up4 and dn3), so VOUT is connected
before the dump is released, and the stages on either side carry dummy gates for equal loads. The
VOUT windows still come from up3 and dn2. The earlier order left both switches of a pair off for
about 50 ps at turn-on, and a pulse of the reset width ended before the charge piled on the cascode
drain reached VOUT (see the note on the short pulse's extra charge).
