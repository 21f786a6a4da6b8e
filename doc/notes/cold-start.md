# Cold start: the regulator late for the first count

## Seen

From a cold start (`coldstart` bench, schematic, VDD ramped from 0 V with every node at 0 V, then
the sequencer's order and waits) the regulator was not up when band search made its first count.
With the regulator of commit b21fb2e and the sequencer's wait of 25 cycles then in force:

| corner | FB edges in the first window, against settled | VREG within 10 mV after LDO_EN (µs) |
|---|---|---|
| tt_1v80_27 | 0 of 28 | 1.87 |
| ss_1v71_n40 | 0, with the ring still not settled 2.2 µs after LDO_EN (9) | not within the run |
| ff_1v89_105 | 12 of 25 | 1.21 |

After EN was cleared for 0.5 µs and set again, the first window counted 10 of 28 at tt_1v80_27
and 0 at ss_1v71_n40. These are runs of the bench of commit b21fb2e, whose one deck ran both
starts, with a 20 ps step, read by the post script of commit 18cfa3c.

The logic then could not count again. The FB counter never saw the first window's gate, so its
done flag never toggled, while `count_window` toggled its expected value at the window's end.
Every later request waited in STALE for an acknowledgement that could not come, timed out as a
lost count and opened no window. Every band bit was dropped, the three trim counts were lost and
CAL_FAIL was raised with the pump off. On the logic bench with the plant's ring held off for the
measured starts, every cold start at the three CI corners at N = 11 and 16 ended so.

A lost trim count also hid a wrong trim. The sequencer took it as a count of zero and failed the
law only at VCAL mid, and a zero at VCAL low still passes the bracket cL ≤ 64 ≤ cH (counts of 0,
64 and 90 give trim 3 where 40, 64 and 90 give trim 12, `trim_law` in Icarus).

## Cause

The regulator's tail, floor and bleed mirrors take their gate from IBLDO through the 250 kΩ and
1.8 pF filter, which with the mirror gates holds about 4 pF and starts from 0 V at BIAS_EN.
Through 250 kΩ it charges with a time constant near 1 µs, so during the first window the 225 µA
tail ran in weak inversion and could not pull the first stage's output, released at VDD, down
through the 40 pF lag-lead network before XM5 and the pass device conduct. Every ldo, ring,
loop-filter and loop bench started from an operating point with both enables high, so the filter
was always charged, and the logic bench's plant gave FB 71.5 ns after the enables, a figure of the
bias block alone.

In the logic, STALE guarded against a count left in an FB counter whose FB stopped, but had no way
out when the done flag was behind rather than late.

## Fix

In the regulator (`spice/ldo.spice`) a switch shorts the filter's resistor while a copy of the
filtered current is below two thirds of a copy of the line, so the filter charges at the line's
own 10 µA from BIAS_EN on, and an extra pull-down from the first stage's output into VREG acts
while VREG is more than a threshold below VCTRL. The regulator's note gives the devices. With the
bypass alone (comparator at half the line, no pull-down) the start at ss_1v71_n40 was 0.70 µs,
past the first window's opening, and in scratch runs of the first 1.3 µs at ss_1v71_n40 VREG
rose at 0.58 µs after LDO_EN with the bypass alone, 0.45 µs with the pull-down and 0.40 µs with
both, as built.

The sequencer's REGULATOR_WAIT grew from 25 to 30 cycles, so the first window opens 0.76 µs after
LDO_EN, against the slowest start of 0.52 µs. The logic bench's plant takes each corner's start
from the coldstart and restart benches (`make corners`), and the model bench's lock time takes it
from the same plant file.

In the logic, a lost count now clears the FB counter through an asynchronous clear from a REF
flop, held until the cleared done flag has crossed back, and the expected value is set to match,
so the next request opens its window at once. The gate is low at the clear's release, so every FB
flop's D equals its reset value there. A lost trim count fails calibration at once at any stage.

## Runs

The power-up is the `coldstart` bench and the restart from the settled state the `restart` bench.
At the CI corners the rows are runs of both at commit 47c7aaa. At the crossings they are runs of
commit 18cfa3c, whose one deck ran the power-up exactly as the coldstart deck does and then the
restart, 2.2 µs after the first LDO_EN where the restart deck clears EN 1.7 µs after it.

| corner | first window FB count against settled, power-up / restart | VREG within 10 mV after LDO_EN, power-up / restart (µs) |
|---|---|---|
| tt_1v80_27 | 29 of 29 / 29 of 28 | 0.31 / 0.21 |
| ss_1v71_n40 | 32 of 33 / 33 of 33 | 0.52 / 0.32 |
| ff_1v89_105 | 26 of 26 / 26 of 26 | 0.21 / 0.16 |
| ss_1v71_105 | 19 of 18 / 19 of 18 | 0.46 / 0.29 |
| ff_1v71_105 | 26 of 25 / 25 of 25 | 0.23 / 0.17 |
| ss_1v71_n40_rclow | 39 of 39 / 40 of 39 | 0.32 / 0.23 |
| ff_1v89_105_rchigh | 21 of 21 / 21 of 21 | 0.36 / 0.24 |
| ff_1v89_n40 | 44 of 44 / 44 of 44 | 0.19 / 0.15 |

All are `signoff sim` runs, schematic, nominal, the crossings those of `benches/crossings.toml`.
A count differs by one from the
settled count where the window's phase against FB falls so, which the row allows. Read cycle by
cycle at ss_1v71_n40, FB's period shortens from 19.55 to 19.51 ns over the first window and from
19.49 to 19.46 ns over the settled one, and at ff_1v89_105 from 24.98 to 24.92 ns and 24.85 to
24.83 ns, as VCTRL still creeps up by about 0.4 mV after its first microsecond and the filtered
bias closes its last 30 mV through 250 kΩ.

The handshake test (`benches/count_handshake.sv` in Icarus) fails on the RTL of commit 980d4ff,
with no window opened after FB starts, and passes since commit 530d26e. The logic bench's lost
trim count cases fail on the RTL of commit ef58036 and pass since commit 37da368.
