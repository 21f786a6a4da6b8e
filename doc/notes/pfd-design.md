# Phase-frequency detector

Each side of the PFD is a dynamic TSPC-style flop with its D input tied high. An input buffer with
a low threshold drives the clock node. While the clock is low and reset is released, node x is
armed high and node y is precharged. On the rising input edge y is discharged, and UP (or DN)
rises. Reset is a NOR of the two y nodes, so it rises once both outputs are high. It pulls x low,
and x in turn pulls y high. The reset width at zero phase is therefore the delay of that gate loop,
with no added delay element. x cannot re-arm until the input falls, so an input held high after
reset gives no second pulse. Both outputs pulse for the reset width at zero phase, so there is no
dead zone.

UP and UPB (and DN and DNB) leave through one inverter each, one fed through a pass gate and one
through an inverter, so the complementary pair switch within a few picoseconds of each other. The
two sides are mirror images with equal loads.

PHASE_OK is the NOR of two static master-slave flops. One samples the internal UP about 1 ns after
each REFD rise, the other samples DN about 1 ns after each FB rise. Each delay is a minimum inverter
into 14 kOhm of res_high_po and 72 fF of MIM, followed by an inverter. An FB that leads by more
than about the sampling delay therefore pulls PHASE_OK low as well.

## Results

Testbench pfd (schematic): REFD and FB at 50 MHz, REFD from an inverter pair at half the drive of
the FB pair, which matches the divider's output stage. Outputs load pump-like inverters and 4 fF.
Offsets are measured at the PFD pins (positive when REFD leads).

| figure | tt_1v80_27 | ss_1v71_n40 | ff_1v89_105 |
|---|---|---|---|
| UP / DN width at −2 ns (ps) | 149 / 2163 | 218 / 2235 | 113 / 2129 |
| UP / DN width at −0.5 ns (ps) | 148 / 662 | 218 / 734 | 112 / 629 |
| UP / DN width at 0 (ps) | 159 / 162 | 222 / 230 | 127 / 129 |
| UP / DN width at +0.5 ns (ps) | 659 / 148 | 722 / 217 | 626 / 112 |
| UP / DN width at +2 ns (ps) | 2159 / 149 | 2222 / 218 | 2126 / 113 |
| reset width at zero phase (ps) | 161 | 226 | 128 |
| PHASE_OK at −2, 0, +2 ns | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 |
| PHASE_OK with FB leading by 5 ns | 0 | 0 | 0 |
| sampling delay after the input edge (ps) | 1117 | 1632 | 855 |
| input skew, REFD path minus FB path (ps) | −4.6 | −7.8 | −3.2 |
| supply current at zero phase (µA) | 37 | 35 | 44 |

The input skew comes from the slower REFD edge of the testbench and exceeds the 3 ps budget. With
equal drivers the two paths are identical, so the DTC output stage should match the divider's FB
stage.
