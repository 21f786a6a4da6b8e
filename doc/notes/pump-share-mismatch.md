# Pump: mismatch in the share at lock

## Seen
The sigma of the pump's share at zero phase (`spe_share_ps`, 30 samples) grows with the
detector's reset pulse, by about 1 ps for every 65 ps of pulse (the table in the note on the
short pulse's extra charge, section Reset length against mismatch). The mirrors' own current
mismatch over that time gives a few tenths of a ps, so the path had to be found among the
devices that act while both sides are on.

## Runs
Every run is the pump bench at tt_1v80_27, schematic, 30 mismatch samples with the sign-off
run's seeds (`signoff sim signoff/regstrobe.toml pump --corner tt_1v80_27`), on copies of commit
0a35cb1 with only the stated change. A device is taken out of mismatch with `mult=1e6` on its
instance. In the kit's models used by signoff, `mult` divides the threshold draw by
sqrt(l·w·mult) and is not passed to the transistor, so the device itself is unchanged and every
other device keeps its own draw.

| copy | sigma (ps) | mean (ps) |
|---|---|---|
| committed netlists, probes added to the bench deck | 9.23 | 4.06 |
| pump mirrors, cascodes and their bias devices out of mismatch | 8.03 (11 samples, committed 8.09 on the same) | 6.15 |
| steering switches and drive chains out of mismatch | 3.88 | 1.28 |
| UP steering pair (XMSUP, XMSUD) only out of mismatch | 6.02 (27 samples, committed 9.39 on the same) | 2.50 |
| UP steering pair and the pmos dummy loads at W 6 µm (was 3 µm) | 8.43 | 12.35 |

The first run reproduces the committed figures, so the probes do not disturb the bench. The
second was stopped after 11 samples to free the cores, and its samples track the committed ones
within 1.6 ps (sigma of the difference, correlation 0.98). The UP-pair run was stopped at the
deadline after 27 samples. The nominal run of the last copy gave `extra_charge_ps` 9.44
(committed 1.94), `spe_low_ps` −8.1 and `spe_high_ps` 50.6, with the extra charge nearly equal at
−300, −50, 50 and 300 ps (9.4, 8.4, 9.0 and 9.0 ps), so it is the lock share itself that moved.

The probes were read on the zero-phase cycle of every sample in the first run:

| probe | mean | sigma | correlation with the share | slope |
|---|---|---|---|---|
| UP window at up3 minus DN window at dn2 (ps) | 5.8 | 5.9 | 0.67 | 1.04 ps/ps |
| detector UP width minus DN width (ps) | 0.3 | 3.1 | 0.32 | 0.95 ps/ps |
| dump minus VOUT at rest (mV) | 5.2 | 1.4 | 0.00 | |
| upc at rest minus VCALM (mV) | 119 | 11 | 0.23 | |
| dnc at rest minus VCALM (mV) | −98 | 8 | 0.29 | |
| reset pulse (ps) | 282 | 1.8 | −0.40 | |

## Path
The steering switches and their drive chains carry the share's mismatch. With them out of
mismatch the sigma falls from 9.23 to 3.88 ps, and the pump's mirrors and cascodes change it
by little. The replica buffer is ruled out: its offset spreads by 1.4 mV and does not correlate
with the share, as expected from about 0.6 ps per mV of offset.

About half of what the switches and chains add is the difference between the two windows at the
switch gates, which moves the share one for one and already contains the detector's own width
mismatch. A delay mismatch in the chains does not depend on how long both sides are on, so the
growth with the reset pulse comes from the steering switches themselves. With the UP pair alone out of
mismatch the sigma falls from 9.39 to 6.02 ps on the same samples, and the part removed hardly
follows the window (correlation 0.16). The pmos switches run with little overdrive (upc near
1.08 V with the body at VDD), so a threshold offset between XMSUP and XMSUD leaves upc at two
levels, one for the dump state and one for the VOUT state. Each pulse moves that difference of
charge into VOUT while the node settles through the switch, and a longer pulse with both sides on
lets more of it arrive. That last step is inferred from the runs above and was not isolated by a
run at a shorter reset pulse.

## Fix
A larger-area pmos steering pair lowers the sigma. At W 6 µm for XMSUP, XMSUD and the five pmos
dummies that load the other chain stages alike, the sigma is 8.43 ps, but the lock share moves by
about 8 ps and `extra_charge_ps` becomes 9.44 ps, over its 5 ps. Both pairs now have about twice
their first gate area with nearly equal areas (pmos W 5 L 0.15, lvt nmos W 1.4 L 0.5), and the
stages that drive them are twice as wide. Four times the area was tried first and dropped,
because the lock share then moved apart between corners (see the note on the steering switch
area).

On the committed netlist the pump bench gives the following (`signoff sim signoff/regstrobe.toml pump
--corner X -j 2`, schematic, the sign-off run's seeds, nominal shares from `--samples 0`):

| run | sigma (ps) | mean (ps) | nominal share, lesser and greater trim (ps) |
|---|---|---|---|
| 30 samples, tt_1v80_27 | 7.37 | 4.23 | 0.13, −1.07 |
| 30 samples, ss_1v71_n40 | 13.43 | 4.99 | 0.56, −2.77 |

With the closed loop's 4.22 ps at ff_1v89_105 from the clean-clone run, the static phase error goal
comes to 4.22 + 3 × 7.37 = 26.3 ps against 30. The closed loop was not rerun with this pump.
The row is judged at tt_1v80_27 alone. At ss_1v71_n40, where the detector's reset pulse is 432
against 287 ps, the sigma is 13.43 ps, over the row's 10 ps, so the goal would not be met with
the sigma of that corner. The first pairs gave 17.33 ps (mean 6.05 ps) on the
same seeds at ss_1v71_n40, from a copy of the netlist before this change.

The lead of REFD at the detector pins, which the bench takes out of each share, reads 0 or about
±1.7 ps from sample to sample (sigma 0.88 ps over the 30 samples at tt_1v80_27). Its steps look
like those of the 100 ps step limit rather than the drivers' mismatch, which was not looked into.

## Not run
The detector's devices were not taken out of mismatch on their own, the DN steering pair was not
run alone, and no run was made on extracted netlists. The remaining window mismatch comes from the
minimum-length chain inverters and the detector, and longer devices in the stages up2, up3, dn1
and dn2 were not tried.
