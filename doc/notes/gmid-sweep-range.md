# gm/ID bench: sweep end point

## Seen
The first run of the gmid bench at tt_1v80_27 swept the NMOS devices and then stopped with
"&vmax: no such variable" and "Bad syntax! in .dc vgp 0 5m", so the PMOS tables were not written.

## Cause
The sweep end point was kept as a vector of the operating-point plot and read with `$&vmax`. Once
the NMOS sweep has run, its DC plot is the current plot, so the vector can no longer be found.

## Fix
The supply is copied into a shell variable (`set vmax = $&vmax`) right after the operating point,
and both sweeps end at `$vmax`. Variables do not belong to a plot, so the second sweep reads the
same value.
