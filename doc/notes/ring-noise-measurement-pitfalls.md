# Ring noise measurement: problems met

## Per-device noise missing

The first noise deck wrote only `inoise_spectrum` and `onoise_spectrum`, so no device's share could
be read. ngspice keeps the per-generator densities in the `noise1` plot only when `.noise` is given
its points-per-summary argument. The deck now ends the analysis line with `1`, and `copy_noise`
fails when a copy's total or `1overf` vector is missing.

## Values lost between runs

The kicks were placed with `alter` after the unkicked run, and every `alter` failed with "no such
variable". A vector made with `let` belongs to the plot that was current, and each `tran` makes a new
plot. The period, kick amplitude, delays and stop time are now copied into control variables with
`set name = "$&vector"` before the next run. A `meas ... from=first` also read `first` as a number
and averaged the ring current over 2 ps, which gave qmax = 0, so the deck writes `$&first`.

## Run length

A first deck with kicks three periods apart and a 2 ps step took 81 s for one 200 ns transient, and
the measurement needs two. The kicks are now 2.02 periods apart with a 2.5 ps step, which holds each
transient near 136 ns and the whole measurement under two minutes. Every kick is still read at least
0.75 period after it, and `isf_samples` fails when one is read sooner or moves the ring by more than
a tenth of a period.
