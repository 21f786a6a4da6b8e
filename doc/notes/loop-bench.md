# Loop bench

The whole transistor deck needs about 211 s of CPU for 100 ns, so the closed loop is run in the
two-run form that the specification allows. After the shared calibration (band search and trim as
the logic does them, from the corner's own ring and pump runs), four runs go as parallel
single-thread ngspice processes, each bounded by its length and time step: the step run, the run
with FB leading and the transistor pair 75 ps either side of the settled phase.

Every run starts its DTC and PFD from a state run of the DTC with its bias, the PFD and the wire
loads on REFD (24 reference cycles from the operating point, FB a copy of REFD), taken so that the
DTC sees one reference period from its last edge in the state run to the run's first. The DTC's
reference loop starts from a preset and settles to 1 ps in 9 to 15 cycles from its operating point
at code 0, and a run that started it there would measure that settling rather than the loop. The
settling runs' first reference edge is moved into the first quarter of a period by starting the
stand-in divider's count later; the transistor divider's first FB comes about 19 ns after its reset,
so the transistor runs start with REF high.

The transistor pilot starts exactly as its pair does, with the reference already running, and places
REFD's first edge on the divider's first FB edge, corrected by its own FB period. The pair then
starts 75 ps either side of that placement and is judged from its first cycle. Either run peaking
past 100 ps fails the bench, because such a run did not start in lock.

The settling runs use stand-ins for the ring, output buffer and divider
(`behavioural/oscillator.spice`), fitted to the corner's own ring runs and checked against them for
FB's period, width and edge and the ring's current. The transistor runs read the pump's charge
through a 0 V source in series with its output, and the sign of each cycle is judged from the
difference between the two runs, so drift common to both cancels. A cycle with a missing REFD, FB or
CLK_OUT edge counts as an error. A pair with fewer than six judged cycles withholds its sign figure,
so the sign row fails, while the count and the settling runs' figures stand. The static phase error
is read at the end of the step run, the one settled there; the lock error is the worse of the two
settling runs.
