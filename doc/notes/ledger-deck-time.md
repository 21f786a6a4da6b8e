# Ledger: ngspice's own run times are wall-clock

## Seen

The first ledger took each deck run's time from `rusage time`, and the clean-clone run of commit
815311a gave the DTC's five samples at tt_1v80_27 up to 2569 s each, while the process table read
9.0 to 9.4 minutes of processor time for them 40 minutes into their runs. A scratch deck pinned to
one core beside a busy loop printed 6.3 s of "Total analysis time" against 3.1 s of processor time.

## Cause

ngspice's analysis and elapsed times are wall-clock, so a run that shares its core with others
reads long. The loop benches' twelve processes shared eight cores with the DTC's samples.

## Fix

Every deck calls `benches/deck_cpu.sh` from its control block, which walks up to the ngspice
process and prints its user and system time from `/proc` as `deck_cpu_s`. The ledger prefers it
and marks a run that printed only ngspice's count as wall time. The pfd, pump and dtc_hold benches
printed it when run by hand at one corner each after the change.
