# Logic: a count window without FB

## Seen

The regulator's start, measured on transistors from LDO_EN to VREG at 90% of VCTRL, is 1.75 µs at
tt_1v80_27, 2.61 µs at ss_1v71_n40 and 1.41 µs at ff at 1.89 V and −40 °C (not yet a committed
bench figure). The first band-search window's gate is high from 660 to 1300 ns after LDO_EN rises
(a scratch Icarus run of `benches/count_handshake.sv` with AUTO_CAL set and no FB), so from a cold
start FB never runs in it. With these starts as the plant's `start_s`, every cold start of the logic
bench on the RTL of commit 980d4ff dropped all four band bits, raised CAL_FAIL with the pump off
and never locked (run (a) below).

## Cause

The FB counter never saw the first window's gate, so its done flag never toggled, while
`count_window` toggled its expected value at the window's end. The count was lost, as it should
be, but the two stayed one toggle apart. Every later request then waited in STALE for an
acknowledgement that could not come, timed out as a lost count and opened no window, so the logic
could not count again until reset. The STALE wait guarded against a count left in an FB counter
whose FB stopped, which would otherwise run on into the next window, but it had no way out when
the done flag was behind rather than late.

## Fix

A lost count now clears the FB counter. When a count has not returned 16 REF cycles after its
window, `count_window` reports it lost as before and raises `clear`, a REF flop that resets every
FB flop of `fb_count` asynchronously (the same scheme as the reference watch's clear, because FB
may have stopped). The clear is held until the cleared done flag has come back through the two REF
flops, three REF cycles in all, and the expected value is then set to zero to match it. The gate
has been low since the window's end, so at the clear's release every FB flop's D equals its reset
value and an FB edge near the release can't change it. Every way into IDLE (reset, an acknowledged
count, a clear) now leaves the done flag and the expected value equal, so the STALE state is gone
and a request opens its window at once. A count frozen by a stopped FB is cleared before the next
window opens, so the guard is kept.

The clear adds one flop and five generic cells (2497 cells, 201 flops, no latch, Yosys 0.69 on
commit 530d26e). Lint is clean and the reset test reads no unknown output.

A lost count reaches the sequencer as a count of zero, which at VCAL low still passed the trim
law's bracket check cL ≤ 64 ≤ cH, so the RTL of commit ef58036 gave a wrong trim with CAL_DONE
(counts of 0, 64 and 90 at VCAL low, mid and high give trim 3 where 40, 64 and 90 give trim 12,
`trim_law` in Icarus) and failed a lost VCAL high count only after the VCAL mid count. Since
commit 37da368 the sequencer fails calibration on a lost count at each of the three trim stages as
soon as it is reported, which the logic bench's lost trim count cases check.

## Runs

The handshake test (`test_count_handshake_after_a_lost_count`, Icarus, `benches/count_handshake.sv`)
runs the logic closed with AUTO_CAL clear, so windows run back to back. FB is absent through the
first window, then runs at 16 ns (40 edges a window), stops 12 cycles into a window and stays off
through the next, and returns 5 cycles into an open window.

| RTL | result |
|---|---|
| commit 980d4ff | fails, no window opened after FB started, and a lost count every 18 REF cycles to the end of the 60 µs run |
| commit 530d26e | passes, counts 40, 40 and 40 once FB runs, two lost counts while it is stopped, then 34 in the window it returns to and 40 and 40 |

The logic bench's cold start and EN cycle cases of commit 530d26e were run with the corner files
copied and their `start_s` changed, through `LOGIC_CORNERS`. Run (a) takes the measured starts on
the RTL of commit 980d4ff, run (b) the measured starts on the RTL of commit 530d26e, and run (c)
0.5 µs at every corner on the RTL of commit 530d26e. The ff start was measured at −40 °C and is
used at ff_1v89_105.

| case | (a) | (b) | (c) |
|---|---|---|---|
| cold start tt_1v80_27 N = 11 | fails, bands 8, 4, 2 and 1 dropped, CAL_FAIL, no LOCK | fails, B3 dropped, band 7 (14 or 15 readable), LOCK after 12.78 µs | passes, band 15, LOCK after 11.32 µs |
| cold start tt_1v80_27 N = 16 | fails, as N = 11 | passes, band 6, LOCK after 11.52 µs | passes, band 6, LOCK after 11.30 µs |
| cold start ss_1v71_n40 N = 11 | fails, as tt | fails, B3 and B2 dropped, band 3 (15 readable), CAL_FAIL, no LOCK | passes, band 15, LOCK after 11.78 µs |
| cold start ss_1v71_n40 N = 16 | fails, as tt | fails, B3 and B2 dropped, band 3 (8 or 9 readable), LOCK after 13.84 µs | passes, band 8, LOCK after 11.34 µs |
| cold start ff_1v89_105 N = 11 | fails, as tt | fails, B3 dropped, band 7 (12 or 13 readable), LOCK after 11.92 µs | passes, band 13, LOCK after 11.32 µs |
| cold start ff_1v89_105 N = 16 | fails, as tt | passes, band 3, LOCK after 11.52 µs | passes, band 3, LOCK after 11.36 µs |
| EN cleared for 0.5 µs in lock | fails, no first LOCK | passes, band 6, LOCK 11.48 µs after EN was set again | passes, band 6, LOCK 11.28 µs after EN was set again |

With the mended RTL the logic counts again after the lost window, but the lost window still costs
its band bit. The second window is open from 1820 to 2460 ns after LDO_EN in the same scratch run,
so the measured starts lose B3 at tt and ff and B3 and B2 at ss. Where the right band needs a lost
bit the case fails, either with CAL_FAIL or locked in a band that the search rule does not give,
because the target still lies inside that band's counts. A regulator start shorter than 660 ns
keeps every window, as run (c) shows at 0.5 µs. The sequencer's waits are left as they are.

On the present corner files (`start_s` of 71.5 ns) the logic bench run of commit 530d26e passed
all 25 cases, with the same figures as the logic bench run of commit 980d4ff in every case that
the two share.
