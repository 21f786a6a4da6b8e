# Logic design

The logic is synthesisable SystemVerilog in `rtl/`, one module a file, with `regstrobe_logic` at
the top. It runs on two clocks. The REF domain holds the registers, the sequencer, the band search,
the trim law and the lock detector. FB edges can't be counted by REF flops, so the frequency
counter and the reference watch are clocked by FB. Every FB flop has an asynchronous reset, because
FB is absent during reset. Every level that crosses between the domains passes two flops of the
receiving clock. The held count is read only after its handshake has crossed, and the watch's
clear acts as a reset (both below). rst_n is asserted asynchronously and released on the second
edge of each domain's own clock, so a write in the first two REF cycles after rst_n rises is lost.

Setting EN starts the sequence. The bias is enabled first, then the regulator, the divider and the
calibration switch at VCAL mid with band 0, so the ring starts at its fastest. Band search then
tries each bit from B3 down, counts FB edges over 32 REF cycles and keeps the bit when the count is
32 or more. At the chosen band the trim counts over 64 cycles at VCAL low, high and mid, and the
trim law of `regstrobe/calibration.py` turns the three counts into TRIM and RANGE. The law is
computed from its discriminant D = (cH − cL)² − 8 (cH − 2 cM + cL)(cM − 64) against a table of
limits, `rtl/trim_table.sv`, which `rtl/trim_table.py` generates from the calibration model, so no
divider or square root is built. CAL_FAIL is raised, and the sequencer parks with the pump off and
VCTRL held at VCAL mid, unless cL ≤ 64 ≤ cH, cL < cM < cH and D ≥ 0. A trim count that is lost
raises CAL_FAIL in the same way as soon as it is reported, at any of the three stages, because a
lost count at VCAL low would read as zero and still pass the bracket check. Otherwise CAL_DONE is
set and the loop closes. CAL_EN falls, leaving VCTRL at VCAL mid, and CP_EN rises.

| wait | REF cycles | time (ns) | long enough because |
|---|---|---|---|
| BIAS_WAIT | 8 | 160 | every bias line is within 5% of its value 70, 72 and 73 ns after BIAS_EN at tt_1v80_27, ss_1v71_n40 and ff_1v89_105 (bias bench, nominal, schematic) |
| REGULATOR_WAIT | 30 | 600 | from LDO_EN, VREG settles within 10 mV of its settled value in 0.31, 0.52 and 0.21 µs at tt_1v80_27, ss_1v71_n40 and ff_1v89_105, from power-up and after EN is cleared and set again, (coldstart and restart benches, schematic), and in at most 0.46 µs at the crossings (see the note on the cold start). The first count waits SETTLE more, so it opens 0.76 µs after LDO_EN |
| SETTLE | 8 | 160 | the bank gates switch in about 1 ns and the regulator takes up the ring's new current within 1 mV in 139 ns |
| SETTLE_CAL | 15 | 300 | the calibration switch settles within 0.3 µs after a select change (201 ns at ss_1v71_n40, loopfilter bench, schematic) |

A count takes its window plus about seven cycles for the handshake. After calibration LOCK can
assert 1.6 µs later, after two count windows, and the loop's own acquisition adds to this unless it
fits in those windows. The lock time from rst_n rising, with EN written on the third REF edge, is
read by the model bench (below).

LOCK asserts after 32 consecutive REF cycles with PHASE_OK high and two consecutive count windows
of 32 to within one of 32. The windows run back to back while the loop is closed. While LOCK is
high, 16 consecutive cycles of PHASE_OK low, a count outside 31 to 33 or a lost count clear LOCK
and set LOL, and LOCK can assert again. A DTC jump from code 0 to 127 or back moves REFD by under
a fifth of a REF period, which moves a count by one at most, so only a recovery that holds PHASE_OK
low for 16 cycles could set LOL.

With MANUAL set, band and trim come from the BAND and ICP registers and the loop closes straight
after the regulator wait. AUTO_CAL and MANUAL both clear give the same. The mode is read when the
regulator wait ends and at every restart. RECAL, a write of a new N while EN is set, and the return
of a lost reference restart calibration from band search with the bias and regulator left on.
Clearing EN turns everything off and clears LOCK, CAL_DONE and CAL_FAIL.

The frequency counter's window is a REF flop held high for 32 or 64 cycles. Two FB flops
synchronise it, the FB counter counts every FB edge that sees it high, and at its fall the count is
held and a done flag toggles. The REF side toggles its expected value at the window's end, and two
REF flops bring the done flag back. The held count is read once the flag equals the expected
value. A count that has not returned 16 REF cycles after the window is lost. The sequencer takes
it as a count of zero, so band search drops the bit, and in lock it clears LOCK. A lost trim count
fails calibration (above).

A lost count leaves the FB counter in an unknown state. Its FB may have stopped inside the window,
leaving a partial count and the synchronised gate high, or never run, leaving the done flag one
toggle behind. Either would spoil the next window, the first by running on into it and the second
by never matching the expected value again. So after a lost count a REF flop clears the FB counter
through its asynchronous reset, which needs no FB edge, and holds the clear until the cleared done
flag has crossed the two REF flops. The expected value is then set to match, and the next request
opens its window at once. The gate has been low since the window's end, so at the clear's release
every FB flop (the gate synchroniser, the counter, the held count and the done flag) already holds
the value its next edge would give it, and an FB edge near the release can't change any of them.
The clear takes three REF cycles, which band search and the trim counts spend in their SETTLE
and SETTLE_CAL waits anyway, while in lock it delays the next window by three cycles.

The reference watch samples a two-bit Gray count of REF cycles in the FB domain and counts FB
edges since it last changed. Each bit changes only every second REF cycle, so an FB as slow as
about 17 MHz still sees it move, whereas a single bit toggling every cycle is aliased by FB near
25 MHz (see the note on the reference watch). After 16 FB edges with no change a lost flag is
set, which clears LOCK, sets LOR and holds CP_EN low directly, because the REF flops stop with
their clock. In a scratch Icarus run of the watch alone it was set 92, 361 and 926 ns after REF
stopped with FB at 182, 50 and 20 MHz. An outage shorter than that is not seen, and it can add up
to about 18 edges to a count. The watch is armed from band search on, so the ring's start never
reads as a loss. When REF returns, the REF domain sees the flag, sets LOR and restarts
calibration, and clears the flag through the watch's asynchronous reset, which needs no FB edge
because the ring may have stopped.

Every check below runs with the unit tests (`make unit`) and fails when its tool is missing.

| check | tool | result |
|---|---|---|
| lint | `verilator --lint-only -Wall` (Verilator 5.046) | no warning |
| synthesis | Yosys 0.69 `read_slang`, `synth -top regstrobe_logic`, `stat` | 2499 generic cells, 201 of them flops, no latch (commit 37da368) |
| count handshake | `benches/count_handshake.sv` in Icarus, read by `tests/test_logic_rtl.py` | every count 40 once FB runs after a window without FB, 34 in the window that FB returns to after stopping mid-window, with nothing of the stopped count carried over (commit 530d26e) |
| trim law | the RTL's `trim_law` in Icarus against `calibration.predicted_lock` and `trim_code` | equal on 28,529 of 28,544 count triples (cL 40 to 64, cM and cH up to 100, and a coarse grid to 255), the rest having D = 0 |
| reset | `benches/logic_reset.sv` in Icarus, read by `regstrobe/logicreset.py` | no output bit X or Z of 46, with rst_n low, REF running and FB low |

Where D is exactly zero the model's slope is zero up to rounding, and it returns either trim 31 or
a refusal. The RTL takes trim 31 with RANGE low there, the largest current, in the 15 such triples.

## Logic bench

The logic runs in a large-signal plant of the same loop (`model/acquisition.py`), driven by the
logic's own outputs one reference period at a time. Each band's ring frequency is the quadratic
through its three calibration points, zero below the quadratic's root under VCAL low so that a
ring can stop. The pump gives (8 + TRIM) / (1 + RANGE) units, the unit taken from the pump current
that the model bench measured at its N = 16 code. The filter is the fitted R, C1 and C2, the
calibration switch pulls VCTRL and C1 to the selected VCAL through 1 kΩ each, and the regulator is
the N = 16 fit scaled to unity at DC. The tri-state PFD holds its reset for the measured pump
on-time, and PHASE_OK is high when UP and DN were both low at the samples 1 ns after REFD and
after FB. A DTC code is taken on REF's falling edge and delays REFD by 3 ns / 127 a code, the
design review's bound for a 0 to 127 jump. The ring gives no FB until BIAS_EN and LDO_EN have both
been high for the corner file's `start_s`, and then runs on its settled curve. `start_s` is the
time from LDO_EN after which VREG stays within 10 mV of its settled value, the later of the
power-up and the restart in the coldstart and restart benches (0.31, 0.52 and 0.21 µs at
tt_1v80_27, ss_1v71_n40 and ff_1v89_105, schematic, both from power-up). `make corners` runs
the model, coldstart and restart benches at the three CI corners and writes each corner's parameters to `model/corners/`
with `model/corners.py`. The logic bench reads the files from the folder in `LOGIC_CORNERS`, or
from `model/corners/` when that is not set, and prints the folder it used.

The logic bench (`benches/logic.py`) drives the Verilator build of the RTL through cocotb with the
loop closed around that plant and prints one line a case, then the failed cases, the cases and
the reset test's unknown outputs. The model bench runs the same build from reset release to LOCK
at N = 11 and 16 with its own measured parameters and the ring's start of its corner's plant
file (`regstrobe/locktime.py`), and prints `lock_time_us`. With the model bench records of commit
18cfa3c and the plant files of commit 1e77cae the lock time is 11.38 and 11.40 µs at tt_1v80_27,
11.88 and 11.44 µs at ss_1v71_n40, and 11.42 and 11.42 µs at ff_1v89_105, at N = 11 and 16.

The logic bench run of commit 98f5e74 failed none of its 27 cases.

| case (logic bench run of 98f5e74) | checks | result |
|---|---|---|
| cold start, N = 11 and 16 at each CI corner | the plant at 0 V with the ring off, reset released and EN written, no FB for the corner's `start_s` after BIAS_EN and LDO_EN, CAL_DONE, no CAL_FAIL at any time, LOCK, phase within 100 ps 64 cycles after LOCK, a band that the search rule gives on the settled curves | six pass, LOCK after 11.38 to 11.88 µs, first FB 0.33, 0.54 and 0.23 µs after LDO_EN at tt, ss and ff, bands 15, 5, 15, 8, 13 and 3 |
| EN cleared for 0.5 µs in lock, tt_1v80_27, N = 16 | BIAS_EN, LDO_EN, LOCK and CAL_DONE low and the ring stopped while EN is clear, the filter's charge held, then the cold start's checks from EN set again | pass, LOCK 11.34 µs after EN was set again, band 6 |
| picks at tt_1v80_27, N = 11 to 16 | a band that either count reading of the search gives, the range and a trim within one code of the calibration law at that band | pass; the model bench's lower-count pick at N = 12, 13, 15 and 16, one band slower at 11 and 14 |
| end bands | curves scaled so that the search ends at band 0, then 15 | lock at both |
| target outside every band | CAL_FAIL, CP_EN, LOCK and CAL_DONE low | pass |
| trim count lost at VCAL low and high, tt_1v80_27, N = 16 | the ring stopped while CAL_S0 (or CAL_S1) is high and given back afterwards, CAL_FAIL high from the stage's end, CAL_DONE, CP_EN and LOCK low over 20 µs, VCTRL held at VCAL mid | both pass, CAL_FAIL 1.92 µs after the select rose |
| FB at 0.7 and 1.3 of target | COUNT near 22 and 41, search toward band 0 and 15 | COUNT 22 and 23, and 42 |
| FB 1% fast, FB leading | no LOCK over 20 µs | pass, counts 32 and 33 |
| REF lost in lock and in band search, FB then stopped | LOR, LOCK and CP_EN while REF is missing, restart, lock again, in band search at a band that the search rule gives | pass, the watch acting after 28 and 16 cycles |
| DTC 0 to 127 and back in lock | LOL low, LOCK high | pass |
| N written in lock, N = 10 and 17 | restart and lock at the new N, the others refused | pass |
| reset in calibration | reset values, then calibration and lock | pass |

A count window reads the whole number of FB periods just below or just above the periods it spans,
depending on its phase against FB, while the model bench's picks take the lower count. So a band
whose count at VCAL mid lies within one of 32 can be picked either way, and a trim can move by one
code (see the note on the band count). Every case but the cold starts at three corners runs with
the tt_1v80_27 parameters. The whole bench takes about 50 s of processor time, the build included (49 s in the run of
98f5e74).
