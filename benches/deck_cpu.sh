#!/bin/sh
# prints the processor time of the ngspice run that calls it (from its control block, by shell),
# for the sign-off ledger; ngspice's own rusage times are wall-clock
pid=$$
while [ "$pid" -gt 1 ]; do
    pid=$(awk '{print $4}' "/proc/$pid/stat" 2>/dev/null) || exit 0
    [ -n "$pid" ] || exit 0
    if [ "$(cat "/proc/$pid/comm" 2>/dev/null)" = "ngspice" ]; then
        awk -v tick="$(getconf CLK_TCK)" '{printf "\ndeck_cpu_s = %.1f\n", ($14 + $15) / tick}' "/proc/$pid/stat"
        exit 0
    fi
done
