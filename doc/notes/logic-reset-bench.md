# Logic: reset bench and the asynchronous reset in simulation

## Seen

The first reset bench declared rst_n with an initial value of 0 and ran REF for 50 cycles with FB
low. LOR read X and every other output was known (Icarus, `benches/logic_reset.sv`).

## Cause

A flop with an asynchronous reset is simulated by a process that wakes on the reset's falling
edge or its clock's rising edge. An initial value in the declaration gives no edge, so only the REF
flops were reset, on their clock. The FB flops never saw an edge of either kind, the watch's lost
flag stayed X, and LOR is the OR of that flag and its sticky register.

## Fix

The bench leaves rst_n unknown and drives it low at 1 ns, as a power-up reset does, so every flop
sees the edge. The reset test then reads no unknown output. The RTL is unchanged, because the
silicon's reset acts on the level. A two-state simulator such as Verilator can't show the X, so
the reset test stays on Icarus.
