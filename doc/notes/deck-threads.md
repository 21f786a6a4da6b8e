# Decks ran on two threads

The ring, PFD and output buffer decks set `num_threads=1` in their control blocks, and the
command benches set it in every deck they write, but the DTC, pump, regulator, bias, filter,
divider and gm/ID decks did not. ngspice then evaluates the devices on two threads. A DTC sweep
cut to 0.3 us (extracted netlist, tt, run by hand) took 51.4 s of wall and 97.8 s of processor
time on two threads, and 52.8 s of wall and 52.4 s of processor time with `set num_threads=1` at
the top of its control block. So the second thread bought no wall time and doubled the processor
time of every such run, which the sign-off run's eight cores had to carry beside the loop benches.

Every deck now sets `num_threads=1` first in its control block. The second thread only shares
the device evaluation, so no figure should move by more than rounding; the two short runs above
were not compared figure by figure.
