# Operating point of the whole transistor deck

Seen: the transistor runs of the loop bench at tt_1v80_27 failed dynamic gmin, true gmin and
source stepping on the whole deck, with or without `.ic` on the ring's first node, and fell back to
ngspice's transient operating point. That fallback is a 10 µs pseudo-transient with a 100 ns step,
and with the ring oscillating inside it the run spends many minutes before t = 0. This is the most
likely cause of the earlier transistor run that seemed to hang at typical.

Cause: the ring's only DC solution is its metastable point, and the divider's TSPC flops sit on a
clock at the buffer's trip point, so Newton steps from a cold start wander between the two.
Either part alone converges (the ring, buffer and divider by source stepping, the rest of the top
with the stand-ins by gmin stepping).

Fix: the bench gives the solver a starting guess (`.nodeset`) for every node of the top. The
nodes outside the ring, buffer and divider come from the operating point of the same top with the
stand-ins and VCTRL held at its preset, and those of the ring, buffer and divider from their own
operating point with VREG held at the lock voltage and the divider in reset. The divider is held
in reset through RESETB until 0.2 ns, so FB and the PFD start idle and the pump's output carries no
current at t = 0. With the guess the operating point converges at the first Newton iteration.

The calibration's ring runs (ring, buffer, divider and the PFD's input, VREG from a source) met the
same failure at ff_1v89_105, and converge at once with the divider held in reset through the
operating point, as in the transistor runs.

The ring starts from its metastable point with a 2 mA, 100 ps kick into OSC. A bench source on
VREG carries the difference between the ring's running current and its current at the operating
point (0.39 against 2.69 mA at tt_1v80_27), ramped to zero over the first nanosecond, so the
regulator's slow nodes (the lag-lead node, the ripple-cancellation gate and the bias filter) start
where they stand in lock.
