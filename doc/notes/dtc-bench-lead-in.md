# DTC benches: lead-in at code 127 and the loop's codes

## Seen
The odd and even difference at code 127 was read only on `dtc_hold`, nominal, so no mismatch
sample ever checked it. The sweep spent its 16-cycle lead-in at code 0, which no figure read. The
loop runs the DTC at code 0 and load code 0, where no bench read the odd and even delays (see the
note on the odd and even REFD in the closed loop).

## Change
The sweep holds code 127 from the operating point through a lead-in of 22 cycles (the deck's
parameter `lead`), then steps down one code a cycle and ends with the first ramp at code 0. The
reference loop settles during the lead-in, and every sample reads the odd and even delays over
the lead-in's last 8 cycles (`oddeven_ps`, row `dtc_oddeven_samples`, and `oddeven_signed_ps`,
odd less even). The table of delays still takes the last cycle of each code, so code 127 is the
lead-in's last cycle. The post script fails unless code 127 is held from the first measured
cycle and every later cycle at the nominal supply is one code below the one before.

`dtc_hold` returns to the nominal supply after its supply steps and holds code 0 at load code 0
for its last 14 cycles (`oddeven_code0_ps` over the last 8). Both benches print OUT's 10–90% rise
and fall over the last ten cycles. The held bench also prints the code-127 error e about its
settled value and the reference loop's gain g = 1 − e[n+1]/e[n] for each cycle in which |e| is
1 ps or more, with their medians over cycles 1 to 8 (`gain_fast`) and after (`gain_track`).

## Figures
All at tt_1v80_27, nominal, `signoff sim`, on the DTC extracted from its layout at commit 8188dab. The
new benches are those of commit f0d4d4a.

| run | range (ns) | least step (ps) | INL (LSB) | LSB (ps) | power (µW) | CPU (s) |
|---|---|---|---|---|---|---|
| `dtc`, lead-in at code 0, steps up (before) | 2.2698 | 13.46 | 0.820 | 17.827 | 635.1 | 399 |
| `dtc`, lead-in at code 127, steps down | 2.2700 | 13.62 | 0.750 | 17.827 | 631.0 | 403 |

| run | odd less even (ps) | OUT rise (ps) | OUT fall (ps) |
|---|---|---|---|
| `dtc`, lead-in cycles 15 to 22, code 127 | −3.20 | 269.1 | 176.6 |
| `dtc_hold`, cycles 24 to 43, code 127 | −4.42 | | |
| `dtc_hold`, cycles 15 to 22, code 127 | −3.40 | | |
| `dtc_hold`, cycles 75 to 82, code 0, load code 0 | −0.98 | 269.6 | 178.8 |

The two benches give the same lead-in to within 1 ps a cycle. The lead-in of 22 cycles is still
short of the settled reading. At code 127 the reference loop rings with a period of five to six
cycles, and its error is −3.7 to −5.0 ps over cycles 16 to 18 and within 1 ps only from cycle
23 (`settle_cycles` 23 on `dtc_hold`), so the lead-in's last 8 cycles read the odd and even
difference about 1.2 ps smaller than the settled 4.42 ps. A lead-in of 30 cycles would put the
whole window after settling at tt_1v80_27. The gain a cycle swings from −0.4 to 7.5 through the
ringing, so its medians (0.50 fast, 0.51 tracking) say less than the cycle list.

OUT's fall alternates between 183.5 and 174.1 ps on odd and even cycles at code 0, and its time
after the rise of REF by 29 ps, while its rise stays within 0.6 ps of 269.6 ps. After the return
to nominal and the change to code 0 the delay departs from its steady odd or even value by up to
2.5 ps in the first cycles and stays within 0.5 ps of it from cycle 75, the first of the 8 that
are read.

## The time grid
The new `dtc_hold` deck drives the code and load inputs from sources of their own, whose
voltages equal the earlier ones until cycle 67, so its first 43 cycles see the same stimulus as
the deck before. At
ff_1v89_105 (nominal, extracted DTC of 8188dab) the two still differ by up to 1.14 ps a cycle
(0.41 ps rms over cycles 2 to 43), because the added sources move the solver's time points. The
code-127 delay creeps by about 2 ps over cycles 20 to 43 at that corner, so the earlier deck
settles within 1 ps from cycle 21 (odd and even 5.46 ps, code-127 edge 4.5833 ns) and the new
one does not settle, and its post script stops there. The settled code-127 delay agrees to 0.1 ps (4.58624 against 4.58633 ns, mean of cycles
24 to 43). A bench figure read to 1 ps from single cycles is within the reach of this scatter at
trtol=0.1.

At ff_1v89_105 the new deck reads −5.41 ps odd less even at code 127 (last 20 cycles, not
settled) and −1.44 ps at code 0 and load code 0, with OUT's rise 243.7 ps and fall 174.1 ps.

At ss_1v71_n40 (new deck, nominal) the post script stops for the same reason, but the cycle list
is printed first. The code-127 error starts at 1155 ps and rings with a period of about eight
cycles, each half swing 0.5 to 0.7 of the one before (−300 ps at cycle 8, 153 at 12, −31 at 23,
−3.9 at 39, 2.7 at 42). The code-0 delay at load code 0 still moves by up to 3.4 ps over the last
8 cycles, so no odd and even figure can be read there at this length.

## Lead-in of 28 cycles
With the windowed reference loop at one fixed gain the code-127 delay settles to 1 ps in 17, 18
and 17 cycles at tt_1v80_27, ss_1v71_n40 and ff_1v89_105 (`dtc_hold`, extracted, nominal,
`signoff sim` of merge 4ff6820). The sweep's odd and even difference is read
over the lead-in's last 8 cycles, so the lead-in is 28 cycles and those cycles follow the
settling at every corner with two cycles to spare. The five mismatch samples at ss_1v71_n40 then
read odd less even of +1.10, +10.45, −4.49, +10.03 and +0.61 ps (`dtc` bench, commit 5e47079), so
the alternation left is mismatch between the two paths, while the nominal held-code bench reads
2.64 ps there.
