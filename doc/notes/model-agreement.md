# Model against the transistor phase step

The model's agreement row compares the settling time of a 1 ns phase step to 100 ps, model
against the loop bench's settling run, with `measure.settling_time` on both. The settling run
keeps the DTC as transistors, so the PFD sees REF through the DTC's delay, and that delay is not
constant when the step comes (see below). The model's step in the loop bench therefore takes the
same path. A run of the DTC alone at the corner gives the REF to REFD delay of every cycle, and the
model moves each of its REFD edges by the change of that delay from the cycle on which the settling
run starts locked. The model's oscillator also starts off lock by the frequency error that the
settling pilot measures at the preset.

The DTC run holds the DTC at code 0 and its load code, with the bias, the PFD as the load on REFD
and the top's wire loads. It starts from the DTC state run's values, as the settling run's DTC
does (see the note on the DTC start in the closed-loop runs), and REF comes as the settling run
drives it, through 200 Ω with the 1 ns step at the same cycle. It runs to 25 cycles past the
step at the DTC bench's solver settings (trap, trtol 0.1, 200 ps maximum step), which the reference loop needs to
repeat within a picosecond a cycle. Its last ten cycles must stay within 10 ps, because the last
delay stands for every later cycle.

The bench checks the DTC run against the settling run itself. The REFD periods of the step run give
its REF to REFD delay changes without knowing its REF edges, because every REF period is 20 ns
except the one that ends at the step. When the two records differ by more than 25 ps on any cycle,
the model's step is not the loop's, and `model_error_pct` is withheld with a message, so that row
fails for want of a figure while the loop's other rows keep theirs.

| figure | meaning |
|---|---|
| `model_settle_us`, `model_undershoot_ps` | model step through the DTC run's path, started off lock as the settling run; the compared step |
| `model_fixed_path_settle_us`, `model_fixed_path_undershoot_ps` | model step with a fixed REF to REFD delay, started in lock |
| `dtc_locked_delay_ps`, `dtc_step_delay_ps`, `dtc_settled_delay_ps` | DTC run, delay on the locked cycle, on the step cycle and at its end |
| `dtc_move_after_step_ps` | DTC run, REFD moved later after the step by its settling |
| `dtc_path_difference_ps` | largest difference between the DTC run and the settling run's REFD moves |
| `transistor_settle_us`, `transistor_undershoot_ps` | settling run |
| `model_error_pct` | model against the settling run, settling time to 100 ps |

## Failure at ff_1v89_105 in an earlier sign-off run

In that run, where every loop run started the DTC from its operating point, the model settled in 0.48 µs and the settling run in 0.34 µs, a model error of
40.9%. The settling run undershot by 439 ps at cycle 11 and the model by 134 ps at cycle 15.

The DTC's reference loop had not settled when the step came. In the settling run (REF edges from
the deck's source, REFD edges from its record) the REF to REFD delay is 545 ps on cycles 1 to 3,
grows from cycle 4 on, passes 690 ps on the step cycle (cycle 9) and 1518 ps on cycle 22, and holds
1483 ps from about cycle 27. After the step REFD therefore moves up to 828 ps later and settles
793 ps later, and the loop, which follows REFD, sees a 917 ps step followed by a ramp back of most
of it. FB − REFD
falls faster than a step response and then undershoots. Before the step the loop followed the same
ramp, FB − REFD going from 48 to −101 ps over cycles 3 to 8, and the bench's check of a settled
start reads FB − REFD only, so it passed. The lead run, which has no step, shows the same delays within 10 ps on every
cycle, so the drift is the DTC's start from its operating point and not its reply to the shortened
period. The DTC design gives about 25 cycles for its reference loop to settle from the operating
point, and the settling run steps at cycle 9.

The settling run's oscillator also starts 584 ppm fast at the preset (`settling_start_frequency_error_ppm`
from its pilot). The loop corrects it over the first cycles, and it lowers FB − REFD by 25 to 40 ps
on the ten cycles after the step.

The other parts of the model agree with the blocks, apart from the pump's charge for each pulse (see
the section on the pump's charge below). The model's KVCO (2.2317 GHz/V from the ring
runs) is within 0.2% of the stand-in law's slope at its lock voltage (2.2275 GHz/V), and the law's
curvature moves the slope by 0.6% over the step's swing of VREG. R, C1, C2, the regulator's transfer
and the loop delay come from the same corner's block runs.

Results of the model with the DTC run, replayed with the bench's own functions on the sign-off
run's ff_1v89_105 record (schematic). The DTC run was made alone on the netlist of that run
(60 cycles, about 6 minutes of one ngspice process). The loop bench itself was not run again.

| cycle after the step | 0 | 2 | 4 | 6 | 8 | 11 | 16 | 20 | settling to 100 ps (µs) |
|---|---|---|---|---|---|---|---|---|---|
| settling run, FB − REFD (ps) | 884 | 471 | 106 | −145 | −313 | −439 | −101 | −14 | 0.34 |
| model, fixed path (ps) | 1000 | 634 | 317 | 106 | −19 | −108 | −133 | −118 | 0.48 |
| model, DTC run's path (ps) | 924 | 521 | 167 | −85 | −266 | −410 | −107 | −12 | 0.34 |
| model, DTC run's path and start error (ps) | 883 | 482 | 132 | −117 | −295 | −435 | −126 | −27 | 0.34 |

With the DTC run's path and the start error the model undershoots by 435 ps at cycle 11, against
439 ps at cycle 11 in the settling run, and both settle on the 17th cycle after the step, so the
model error is 0.0%. The two records differ by 31 ps at most, at cycle 5. The DTC
run and the settling run's REFD differ by 9.5 ps at most over the 60 cycles. The lead run agrees
as well: the model with the same path and start error gives its second swing of FB − REFD, 241 ps
at cycle 29 against 211 ps at cycle 28, where the fixed path peaks at 268 ps on cycle 15.

## Earlier run at tt_1v80_27

An earlier run of the loop bench at tt_1v80_27 (schematic, run looptt) gave 0.42 µs for the model
and 0.26 µs for the settling run, with FB − REFD of 941, 735, 504, 291 and 102 ps on cycles 0 to 4
and −302 ps at cycle 8. The same DTC run at tt_1v80_27 on the sign-off run's netlist gives a delay
of 672 ps on cycle 1, 812 ps on the step cycle and 1447 ps on cycle 18, and it holds 1417 ps from
about cycle 26. REFD moves 605 ps after the step. With that path, the sign-off run's tt picks and
gains and the regulator of its tt record, the model gives 918, 718, 495, 288 and 106 ps and −304 ps
at cycle 8, and 0.26 µs. The earlier explanation, a tail of the settling run's start, was this
drift. At ss_1v71_n40 the DTC run gives no REFD edge for the first REF edge, and its delay then falls
from 3.35 ns to 1.46 ns by cycle 12, so REFD moves 35 ps after the step there.

## With the DTC started settled

The loop bench now starts the DTC of every closed-loop run from its state run, so REFD no longer
drifts through the step. Loop bench at one corner each (`signoff sim ... loop`, schematic):

| corner | settling run: settle (µs), undershoot (ps) | model: settle (µs), undershoot (ps) | model error | DTC run against the settling run's REFD |
|---|---|---|---|---|
| tt_1v80_27 | 0.28, 100.3 | 0.42, 115.7 | 50.0% | 1.4 ps |
| ss_1v71_n40 | 0.12, 88.6 | 0.12, 98.3 | 0.0% | 2.4 ps |

The model's fixed-path step gives 0.42 µs and 113.0 ps at tt_1v80_27 and 0.14 µs and 97.1 ps at
ss_1v71_n40. The undershoot now lies near the 100 ps band, so the settling time jumps between the
first entry into the band and the end of the undershoot's tail when the undershoot crosses 100 ps.
At tt_1v80_27 the transistors' undershoot is 100.3 ps and the model's 115.7 ps; the two steps differ
by 24 ps at most (cycle 6, where the model lags), yet the settling times are 50% apart. At
ss_1v71_n40 they differ by 22 ps at most, also at cycle 6. In both the model runs slightly slower
and deeper than the transistors. The cause found is the pump's charge for each pulse, below; the
committed model does not carry it yet.

## Pump charge of short pulses

The pump does not deliver ICP times the time between REFD and FB. Its net charge for a cycle whose
error is past about 100 ps exceeds ICP times the error by a near constant amount of the pulse's own
sign, and the excess falls to zero through lock. The settling run shows it without saving the pump
current. Its charge per cycle follows from VCTRL alone, as C1 times the change of C1's voltage (VCTRL
integrated through R) plus C2 times the change of VCTRL, read 0.3 ns before each REFD edge with the
model's R, C1 and C2. On every cycle from the step to cycle 30 that charge exceeds ICP times FB −
REFD by 0.28 to 0.50 fC on UP cycles and 0.30 to 0.37 fC on DN cycles at tt_1v80_27, which is 16 to
28 ps and 17 to 20 ps of ICP. At ss_1v71_n40 it is 15 to 20 ps on UP cycles and 10 to 15 ps on DN
cycles. The model had none of it, so each pulse moved VCTRL too little and the model lagged.

The other paths agree. VREG, read back from the stand-in's frequency through its law, follows the
settling run's own VCTRL through the model's fitted regulator within 2.5 ps of oscillator phase at
tt_1v80_27 over the whole step (the model slightly slow). The model's KVCO is 0.15% above the
law's slope at lock, and moving td by 200 ps or KVCO by 0.15% changes no step by more than 1 ps.
R, C1 and C2 agree with the loop filter's resistor and capacitors as drawn, and an error in them
would scale the charge, not add a fixed amount to it.

A pump charge run was tried in the loop bench, which measured the charge with the PFD and pump at
the corner as the delay run drives them (REFD and FB through 200 Ω with 80 ps edges, bias and loop filter for the pump's references,
VOUT held at the lock voltage). One reference cycle is run for each FB − REFD from −1000 to 1000 ps
(17 widths), and the current into VOUT is integrated over each period. The run needs a 5 ps maximum
step, since the charge of one width scatters by 0.2 fC (10 ps of ICP) at 25 ps. The model's pump then
delivered ICP for the table's charge divided by ICP, counted from the width of zero net charge,
starting at the earlier delayed edge, while the bandwidth, phase margin and noise kept ICP. That
change was taken back out of the committed model, because the loop bench has not run with it and
it adds about 7 minutes of CPU a corner to a sign-off run that is already over its time.

| FB − REFD from lock (ps) | −1000 | −300 | −100 | −50 | −25 | 25 | 50 | 100 | 300 | 1000 |
|---|---|---|---|---|---|---|---|---|---|---|
| extra charge, tt_1v80_27 (ps of ICP) | −16.2 | −17.1 | −15.2 | −12.4 | −8.3 | 9.8 | 16.6 | 24.2 | 32.3 | 31.5 |
| extra charge, ss_1v71_n40 (ps of ICP) | −12.0 | −12.0 | −9.3 | −7.2 | −4.6 | 5.3 | 9.4 | 13.9 | 20.3 | 23.1 |

The pump charge runs were made alone on the netlists of the loop runs above (schematic, 370 ns at
each corner, about 7 minutes of one ngspice process). The loop bench itself was not run again, so
the figures below replay the bench's model with that table on the two records.

| corner | settling run: settle (µs), undershoot (ps) | model with ICP: settle, undershoot | model with the charge table: settle, undershoot | model error before, after | largest cycle difference before, after (ps) |
|---|---|---|---|---|---|
| tt_1v80_27 | 0.28, 100.3 | 0.42, 115.7 | 0.34, 106.2 | 50.0%, 21.4% | 24.1, 7.1 |
| ss_1v71_n40 | 0.12, 88.6 | 0.12, 98.3 | 0.12, 93.8 | 0.0%, 0.0% | 21.6, 8.9 |

With the charge table the model follows the settling run within 7.1 ps at tt_1v80_27 over the
record's 125 cycles (997, 639, 291, 72, −39, −86, −104, −106 ps on cycles 0 to 14 in steps of two,
against 1000, 643, 296, 76, −35, −80, −97, −99 ps). It still undershoots 6 ps deeper at tt_1v80_27
and 5 ps at ss_1v71_n40. On the DN cycles of the tail the block run gives 12 to 15 ps of extra
charge at tt_1v80_27 where the settling run shows 17 to 20 ps, and the regulator path accounts for
about 2.5 ps. At tt_1v80_27 the undershoot of 100.3 ps sits on the 100 ps band, so the remaining
6 ps still leave the model error at 21.4%, over the 20% row, even with the table.

## With the pump made linear

The pump's extra charge came from its steering pairs, not from the model: each dump switch opened
one stage before its VOUT switch closed, so a long pulse delivered the charge that the cascode
drains took up in the gap and a reset-width pulse did not (see the note on the pump's short-pulse
charge). With the VOUT switch now closing first and a longer PFD reset pulse, the committed model,
which delivers ICP for the time between the edges, needs no charge table. Loop bench at tt_1v80_27
while designing (`signoff sim ... loop`, schematic, pump before its dump capacitor grew from 0.4
to 1.6 pF): the settling run settled in 0.42 µs with an undershoot of 111.1 ps, the model in
0.44 µs with 115.7 ps, a model error of 4.8%.
