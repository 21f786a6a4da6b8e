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
drives it, through 200 Ω with the 1 ns step at the same cycle. It runs 34 cycles at the DTC
bench's solver settings (trap, trtol 0.1, 200 ps maximum step), which the reference loop needs to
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

The other parts of the model agree with the blocks. The model's KVCO (2.2317 GHz/V from the ring
runs) is within 0.2% of the stand-in law's slope at its lock voltage (2.2275 GHz/V), and the law's
curvature moves the slope by 0.6% over the step's swing of VREG. R, C1, C2, the regulator's transfer
and the loop delay come from the same corner's block runs. The settling run does not save the pump
current, so the charge per cycle was not compared directly.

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
and deeper than the transistors, which the steps alone do not explain. The row is held as it
stands.
