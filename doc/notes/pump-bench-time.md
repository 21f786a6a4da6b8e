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

## Work a sample does not read
A sample's charge run at each trim runs to 40.5 ns, but its last measure (the UP current) ends at
39.8 ns. The last 0.7 ns hold FB's edge at 40 ns, which ends the 10 ns UP pulse and resets the
phase detector, so no figure of a sample reads them. The run at tt_1v80_27 below is sample 1 of
the sign-off seeds on the netlist with the steering pairs at about twice their first gate area,
run with ngspice on one thread from the deck that signoff wrote, with only the stated change
(schematic), once while the machine was heavily loaded and once while it was nearly idle.

| sample 1, tt_1v80_27 | CPU, heavy load (s) | CPU, light load (s) | `spe_share_ps` (ps) |
|---|---|---|---|
| bench as it stands | 48.1 | 38.3 | 9.33833 |
| both charge runs stopped at 39.8 ns | 36.1 | 30.1 | 9.33837 |
| the same, saving only the six vectors the deck reads | 42.2 | 31.2 | 9.33837 |

The 0.7 ns after the last measure cost a fifth to a quarter of a sample's CPU, 4 to 6 minutes
over the 30 samples of a sign-off run, and the figure moves by less than 0.0001 ps. Saving only the vectors
read made no difference that stands out from the spread of CPU times on the shared machine. The
30 samples at tt_1v80_27 took 1571 s of CPU and 1170 s of wall time with two cores, the nominal
run included (`signoff sim signoff/regstrobe.toml pump --corner tt_1v80_27 -j 2`).

## Charge runs stopped at FB's edge

A stop at 39.8 ns moves the current's reading, because the last steps are fitted to the stop. Over
the 30 samples at tt_1v80_27 `spe_share_ps` moved by up to 0.0002 ps and its sigma from 7.36971 to
7.36978 ps, and on the nominal run `extra_charge_ps` moved from 1.7687 to 1.7646 ps, since the
linearity run divides a charge of about 300 ps by that current. FB rises at 40 ns, and a longer run
steps onto that edge as a breakpoint, so a run stopped there takes the same steps up to it. Sample 1
printed the same charge, current and `spe_share_ps` (9.3383319451 ps) to the last digit at 40 and
40.5 ns. The charge runs now stop at 40 ns, and the pump bench at tt_1v80_27 with its 30 samples
(`signoff sim signoff/regstrobe.toml pump --corner tt_1v80_27 -j 4`) printed every value of the
nominal run and of each sample exactly as the clean-clone run did (sigma 7.36971 ps, linearity
1.7687 ps, enable 0.27293 ns). The nominal run at ss_1v71_n40 (`--samples 0`), run beside the same
run of the bench as it was, printed the same 18 values and took 128.4 s of CPU against 135.8 s.

| sample 1, tt_1v80_27, two runs side by side | CPU at 40.5 ns (s) | CPU at 40 ns (s) |
|---|---|---|
| first pair | 46.4 | 39.3 |
| second pair, started in the other order | 44.4 | 40.5 |

That is about 5 s a sample, or 2.5 minutes of CPU over a sign-off run's 30 samples.
