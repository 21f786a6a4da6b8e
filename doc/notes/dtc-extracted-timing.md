# DTC: timing on the extracted layout

The first extracted DTC ran its internal sequence about five times slower than the schematic. The
delay chain from `early` to `late`, the sample window chain and the select drivers were
minimum-size inverters, sized against gate loads alone. The layout gives each stage's node about
12 fF of wiring (a met2 stub from each terminal to its met3 track in the channel), and the nets
that fan out along the strip carry 50 to 100 fF (late_b 96, release 79, late 78, charge_b 74,
in_b 69, sample 68, late13 66, toggle 64, mid 56). Read at mid-supply after the rise of REF at tt
(extracted against schematic, nominal, first 0.39 us of the code sweep), `mid` moved at 1.17
against 0.27 ns, `late` at 2.04 against 0.45 ns, `late13` at 4.48 against 0.83 ns and the
precharge gate `charge_b` at 2.22 against 0.50 ns.

The code-127 edge then came 4.95 to 5.42 ns after REF (3.65 ns on the schematic), and the held
code's delay alternated between odd and even cycles, because the two reference capacitors' select
and sample edges moved late and unequally.

The drivers of the long nets are now sized for their wiring (in_b, mid, late_b, late, late13,
toggle, toggle_b, sample, charge, charge_b, park, join_b: two to four times their first width),
and every stage of the two delay chains is four times minimum, so that a stage's wiring is a
small part of its load. The schematic keeps its timing, since each stage drives a stage scaled
by the same factor: on the dtc_hold bench at tt (schematic, nominal) the code-127 edge is 3.65 ns
(3.65 before), the odd and even difference 0.36 ps (0.19) and the start-up 10 cycles (12).
