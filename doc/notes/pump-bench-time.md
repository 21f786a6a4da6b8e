# Pump bench run time

## Seen
A mismatch sample of the pump bench took 100 s of CPU on one thread (seed 1, tt_1v80_27,
schematic), so the 30 samples of the sign-off run cost about 50 minutes of CPU.

## Cause
Each sample ran every transient of the deck: for both trims a charge run and an enable run, then
the two window-end runs at 0.7 and 1.3 V. Only `spe_share_ps` is judged on a sample, and it needs
the two charge runs alone.

## Fix
The deck reads the kit's `MC_MM_SWITCH` into the control section through `.csparam`, so nothing is
added to the circuit. It is 1 on a mismatch sample and 0 on a nominal run. A sample runs the charge
run at each trim and prints the figures that those runs give. The enable runs and the window-end
runs are left out, so a sample prints neither `enable_ns` nor `spe_low_ps` and `spe_high_ps`.
These figures are judged or reported from the nominal runs only, and the sign-off tool reads
nothing but `spe_share_ps` from a sample. The nominal run keeps its transients, step limit,
tolerances and printed figures.

| run at tt_1v80_27, schematic | before | after |
|---|---|---|
| nominal, `spe_share_ps` (ps) | 0.236245 | 0.236245 |
| nominal, `enable_ns` (ns) | 0.94637 | 0.94637 |
| nominal, `spe_low_ps` and `spe_high_ps` (ps) | 1.6633, 5.25036 | 1.6633, 5.25036 |
| sample 1, `spe_share_ps` (ps) | −7.68589 | −7.68589 |
| sample 2, `spe_share_ps` (ps) | 10.2757 | 10.2757 |
| sample 1, CPU time on one thread (s) | 100.0 | 45.5 |

Every figure that the nominal run prints, and every charge and current measure of the two samples,
agreed to the printed digits. Over 30 samples the change saves about 27 minutes of CPU.
