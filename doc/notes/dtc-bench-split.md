# DTC benches: sweep and held code

## Seen
Each run of the one DTC bench took 196 reference cycles: 25 cycles of lead-in at code 0, the
sweep of codes 0 to 127, 20 cycles held at code 127 and 24 cycles of supply steps. The three
sampled rows (range, smallest step, INL) read only the sweep, but every one of the fifteen
mismatch runs also simulated the held code and the steps, 44 cycles that no sampled row reads.
A run took 448 s of CPU at tt_1v80_27, nominal (7.5 minutes of wall time on the shared machine,
committed netlist before the split), and 10 to 38 minutes of wall time in the clean-clone run.

## Fix
The bench is split in two, each starting the DTC from its operating point.

| bench | stimulus | figures | runs |
|---|---|---|---|
| `dtc` | 16 cycles at code 0, then one code a cycle from 0 to 127 | `range_ns`, `step_min_ps`, `inl_lsb`, `lsb_ps`, `power_uw`, operating point | five mismatch samples at each corner |
| `dtc_hold` | code 127 from the start for 43 cycles, then 10 mV up and 10 mV down for 12 cycles each | `edge127_ns`, `oddeven_ps`, `settle_cycles`, `supply_ps_per_mv`, `supply_now_ps_per_mv`, operating point | nominal at each corner |

Both print the integrator gate and the amplifier sources at the first point and fail when one
lies more than 10 mV outside the rails, so the sweep's mismatch samples still check for the
false operating point. The sweep's table takes the last cycle of each code at the nominal
supply, so code 0 comes from the first cycle of the sweep and not from the lead-in, and code 127
from the sweep's last cycle. Before the split code 127 came from the last of its held cycles;
the two differ by the loop's residual, below 0.1 ps once settled.

`dtc_post.py sweep` reads `dtc.dat` and `dtc_post.py hold` reads `dtc_hold.dat`. The odd and
even figure is read over the last 20 cycles of the held run at the nominal supply. The start-up
figure, `settle_cycles`, is the first reference cycle, counted from the first rise of REF, from
which every delay of that run stays within 1 ps of the settled value, the mean of its last 20
cycles taken over odd and even cycles apart. The post script fails when the delay is still
outside 1 ps inside those 20 cycles, because the odd and even figure would then read a moving
delay. The supply sensitivity stays a printed figure (an open item), not a row.

Because `signoff run` runs only benches that a row reads, `dtc_hold` carries rows of the
project's own at every corner:

| row | figure | limit |
|---|---|---|
| `dtc_oddeven` | `dtc_hold.oddeven_ps` | at most 3 ps |
| `dtc_edge127` | `dtc_hold.edge127_ns` | at most 7 ns, 0.35 TREF |
| `dtc_start` | `dtc_hold.settle_cycles` | at most 22, the hold bench's lead-in |

## Figures
All from the schematic, `signoff sim` on the shared machine, whose load stood at 7 to 11 for
these runs, so CPU times of runs made at the same time are not comparable with each other.

| run | cycles | CPU (s) | wall |
|---|---|---|---|
| `dtc` before the split, tt_1v80_27, nominal | 196 | 448 | 7 min 31 s |
| `dtc` sweep, tt_1v80_27, nominal | 144 | 347 | 6 min 22 s |
| `dtc` sweep, ss_1v71_n40, nominal | 144 | 467 | 8 min 35 s |
| `dtc` sweep, ff_1v89_105, nominal | 144 | 410 | 7 min 4 s |
| `dtc` sweep, tt_1v80_27, five samples, two at a time | 144 each | 2819 in all | 35 min 9 s in all, 10 to 16 min a run |
| `dtc` sweep, ss_1v71_n40, samples 1 and 2 side by side | 144 each | 1055 in all | 12 min 30 s |
| `dtc_hold`, tt_1v80_27, nominal | 67 | 213 | 3 min 36 s |
| `dtc_hold`, ss_1v71_n40, nominal | 67 | 160 | 3 min 17 s |
| `dtc_hold`, ff_1v89_105, nominal | 67 | 197 | 3 min 19 s |

| run | range (ns) | least step (ps) | INL (LSB) | LSB (ps) | power (µW) |
|---|---|---|---|---|---|
| `dtc` before the split, tt_1v80_27, nominal | 2.2935 | 14.69 | 0.264 | 18.05 | 246.8 |
| `dtc` sweep, tt_1v80_27, nominal | 2.2908 | 15.22 | 0.234 | 18.03 | 249.0 |
| `dtc` sweep, ss_1v71_n40, nominal | 2.4008 | 15.88 | 0.227 | 18.90 | 237.2 |
| `dtc` sweep, ff_1v89_105, nominal | 2.2228 | 12.62 | 0.740 | 17.47 | 273.2 |
| `dtc` sweep, tt_1v80_27, five samples | 2.165 to 2.350 | 12.99 to 16.22 | 0.219 to 0.247 | 17.04 to 18.50 | 247.8 to 253.8 |
| `dtc` sweep, ss_1v71_n40, samples 1 and 2 | 2.342 to 2.442 | 15.38 to 16.42 | 0.194 to 0.204 | 18.44 to 19.22 | 236.8 to 238.3 |

| run | code-127 edge (ns) | odd/even (ps) | start-up (cycles) | supply, settled (ps/mV) | supply, immediate (ps/mV) |
|---|---|---|---|---|---|
| `dtc` before the split, tt_1v80_27, nominal | 3.6437 | 0.18 | | +0.087 | +1.72 |
| `dtc_hold`, tt_1v80_27, nominal | 3.6464 | 0.19 | 12 | +0.047 | +1.63 |
| `dtc_hold`, ss_1v71_n40, nominal | 3.8099 | 0.11 | 20 | −0.670 | +0.97 |
| `dtc_hold`, ff_1v89_105, nominal | 3.6342 | 0.10 | 19 | +0.212 | +1.82 |

The rows after the split differ from those before by the netlist as well as the bench (the
reference loop's preset and the unit DAC instances, see the start-up note). The five samples
draw a different mismatch than before the unit instances, since the DAC now takes 127 draws.
