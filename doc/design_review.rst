Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through it
(headroom, range, stability and start-up at the worst corner, the logic's sequences, the CPU time
of the longest run) and recomputing its budgets. A second review of the plan added the cases S1 to
S5. Each finding is listed with its failing case, its severity, the fix, and the test or run that
covers it. "Not yet built" names the part that will carry the test, and every such row is also in
``signoff/pending``.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - VCAL from a VDD ladder sat close to the ring's thresholds at ss_1v71_n40, so KVCO/f there
       was 2 to 6 per volt, and supply jitter, random jitter and bandwidth all missed.
     - serious
     - VCAL tracks the ring's lvt thresholds, KVCO is carried per corner, ICP spans 4 to 39 µA,
       regulator PSRR of 40 dB at 10 MHz.
     - Loop bench ``kvco_norm_at_lock_per_v`` in the sign-off run (schematic): 2.79, 2.85 and
       2.79 per volt at tt, ss and ff. The gain is flat over corners as planned, but above the
       planned 1.2 to 1.7 window (open item ``kvco_window``). Model bench in the sign-off run:
       bandwidth 1.80 to 1.96 MHz, margin 60.1 to 61.7° and random jitter 4.6 to 5.7 ps
       (estimate) at three corners.
   * - R2
     - A ring of pfet_01v8 at twice minimum length reached only 0.4 to 0.5 GHz at 1.3 V at
       ss −40 °C.
     - serious
     - nfet_01v8_lvt and pfet_01v8_lvt at minimum length.
     - ``band_cover_high`` on the ring bench (schematic): 1571 MHz at tt; at ss in CI.
   * - R3
     - FB counted by REF flops aliases, so a locked count reads 0 and band search can't tell fast
       from slow.
     - serious
     - FB-domain counter with a synchronised window and a toggle handshake, FB as a second clock
       in the flow.
     - Logic bench cases ``forced_fb`` (the plant's ring held at 0.7 and 1.3 times the target):
       COUNT reads 22 and 23, and 42, and the search steps through bands 8, 4, 2, 1 to band 0
       and 8, 12, 14, 15 to band 15 (logic bench, RTL in Verilator around the model's plant at tt_1v80_27). Flow timing of the FB domain not yet built.
   * - R4
     - LOCK and STATUS in the REF domain stay high through a reference outage, and an outage in
       band search sends the search the wrong way.
     - serious
     - FB-domain reference watch clears LOCK, sets LOR and gates CP_EN; calibration restarts.
     - Logic bench cases ``reference_lost_locked`` and ``reference_lost_searching``: with REF
       stopped for 40 cycles LOR is set, LOCK cleared and CP_EN low while REF is missing, and
       once REF returns band search restarts and the loop locks again after 10.7 and 10.6 µs
       (logic bench, RTL in Verilator around the model's plant at tt_1v80_27).
   * - R5
     - The end-band test and the cover row judged different voltages, and the search never
       counted the all-zero code.
     - serious
     - A fifth count of the final code, CAL_FAIL only outside the band's VCAL-low and -high
       counts, band rows read between each corner's own VCAL low and high.
     - Band search and CAL_FAIL law in ``regstrobe/calibration.py`` with unit tests
       (``tests/test_calibration.py``: all-zero code, end band, target outside the counts); band
       rows at three corners on the ring bench (schematic). Logic bench cases ``end_band``
       (every band's curve scaled so that the search must end at band 0, then at band 15) lock
       at those bands in 11.4 and 12.3 µs, and ``outside_every_band`` (band 0 at VCAL high a
       tenth short of the target) raises CAL_FAIL after 10.0 µs with CP_EN, LOCK and CAL_DONE
       low throughout (logic bench, RTL in Verilator around the model's plant at tt_1v80_27).
   * - R6
     - 127 steps of 15 ps barely reach 1.9 ns, and a gate-at-VDD discharge spreads the LSB so far
       that code 127 fires after REF falls at ss_1v71_n40.
     - serious
     - Discharge current from a switched capacitor clocked by REF, range of 2.0 ns at the
       fastest point, code-127 edge before 0.35 TREF.
     - DTC bench, sign-off run (schematic, five samples at each of tt, ss and ff): range 2.06 to
       2.54 ns, code-127 edge 3.40 to 3.97 ns. At ff 1.89 V −40 °C (nominal, a run of the deck
       made while designing) the range is 2.21 ns and the LSB 17.4 ps. The layout is not drawn
       yet.
   * - R7
     - The reset pulse of a gate chain reaches 370 ps at ss_1v71_n40, and the PFD's input skew was
       not budgeted, so static phase error came to 44 ps.
     - serious
     - Reset of 250 ps at ss_1v71_n40, split of 12 ps systematic, 3 ps skew and 15 ps for three
       sigma.
     - Loop bench settling run, sign-off run (schematic): 1.5 ps at ff; no figure at tt and ss,
       where the bench stopped. Pump bench: sigma 7.86 ps over 30 samples at tt. The goal stays
       open.
   * - R8
     - The closed loop on transistors was estimated at 20 to 40 CPU minutes a corner.
     - serious
     - Time the deck first, preset VCTRL within 0.5%, faults on short benches.
     - 100 ns of the whole deck took 211 s at tt and 154 s at ss, so the loop bench is built in
       the two-run form; it prints the CPU time of each run, and CI's wall time is in the
       README.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - m1
     - The start voltage fell with the code, so the delay fell too.
     - minor
     - The start voltage rises with the code.
     - ``dtc_monotonic`` (signed smallest step) on the DTC bench.
   * - m2
     - VCAL charged C1 through R (0.5 µs).
     - minor
     - The calibration switch drives VCTRL and the C1 node from 1 kΩ or less.
     - Loop filter bench settling time at three corners (schematic).
   * - m3
     - Band-switch gates driven from VDD bypass the regulator.
     - minor
     - Switch drivers on VREG; the supply bench ripples every block.
     - Ring bench ``supply_tie_pp_ps``.
   * - m4
     - A DTC on raw VDD moved 1 to 2 ps per mV.
     - minor
     - Switched-capacitor discharge current.
     - DTC bench ``supply_ps_per_mv``.
   * - m5
     - A one-stage error amplifier can't pull the pass gate low enough at VREG 1.3 V and 1.71 V.
     - minor
     - Two-stage amplifier.
     - Regulator bench offset at 1.3 V at ss_1v71_n40.
   * - m6
     - An inverter-type level restorer fights itself at ff with VDD − VREG above 1 V.
     - minor
     - Restoration over the whole window.
     - Output buffer bench at the window's ends.
   * - m7
     - LOCK checked only frequency.
     - minor
     - PHASE_OK from the PFD and two count windows.
     - PFD bench (PHASE_OK at ±2 ns). Logic bench: every lock case settles within 100 ps of
       phase error 64 cycles after LOCK, and ``fast_fb`` never locks on a slipping FB (logic bench, RTL in Verilator around the model's plant at tt_1v80_27).
   * - m8
     - res_high_po spread was overstated.
     - minor
     - Budget reworked. The kit's corner files were read for the filter and bias resistors.
     - Loop filter bench (R at three corners).
   * - m9
     - With C1/C2 = 40 the margin at 2.8 MHz fell to 53°.
     - minor
     - C1/C2 = 50 with the parasitics of VCTRL in C2, loop delay in the model.
     - Loop filter sizes; model bench phase margin 60.1 to 61.7° in the sign-off run.
   * - m10
     - VREG decoupling was unsized.
     - minor
     - 100 pF of MIM.
     - Regulator bench PSRR.
   * - m11
     - A write to N while locked needs more VCTRL than the window holds.
     - minor
     - The write restarts calibration.
     - Logic bench case ``divide_ratio_write``: N = 12 written in lock at N = 16 restarts band
       search with LOCK low, and the loop locks at N = 12 after 10.6 µs in the band that the
       model bench picks; ``divide_ratio_refused``: 10 and 17 are refused, DIV still reads 12 and
       calibration does not restart (logic bench, RTL in Verilator around the model's plant at tt_1v80_27).
   * - m12
     - A DTC jump of 0 to 127 is up to 3 ns.
     - minor
     - LOL must stay low through it.
     - Logic bench case ``dtc_jumps``: DTC code 0 to 127, then 127 to 0, in lock, REFD moved by the
       3 ns bound: LOL stays low and LOCK high over the 150 cycles after each jump, and the phase
       error is back within 6 ps (logic bench, RTL in Verilator around the model's plant at tt_1v80_27).
   * - m13
     - A cold calibration at ss drifts to about 0.70 V of VCTRL at 105 °C.
     - minor
     - Checked among the crossings.
     - ``make crossings`` holds the ring run at one end of the temperature range with the band
       chosen at the other (``benches/ring_temperature.py``), run at ss and ff at 1.71 and 1.89 V
       (crossings runs, schematic, nominal). A band chosen cold at ss locks at 105 °C at 0.999 and
       1.093 V of VREG (N = 11 and 16), not near 0.70 V, and every swap locks at least 207 mV inside
       the control window. In five of the eight cases the lock point lies outside the other end's
       calibration voltages (down to −16.2%), because VCAL mid moves 187 to 219 mV over temperature
       while a band's lock voltage moves far less (the crossings record, temperature swap).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - PHASE_OK sampled only UP after REFD, so with FB leading and slipping 1% a cycle LOCK could
       assert on a slipping clock.
     - serious
     - The PFD samples UP 1 ns after REFD and DN 1 ns after FB, and PHASE_OK needs both low.
     - PFD bench PHASE_OK with FB leading by 2 ns. Logic bench case ``fast_fb``: the plant's
       ring held 1% fast from the loop's closing, so FB leads and slips, and LOCK never asserts
       over 20 µs (logic bench, RTL in Verilator around the model's plant at tt_1v80_27).
   * - S2
     - After a reference loss in lock, VCTRL floats, the ring can stop, and the reference watch
       then never releases CP_EN.
     - serious
     - Restart calibration from the REF domain after any loss of reference.
     - Logic bench cases ``reference_lost_locked`` and ``reference_lost_searching``: after the
       reference watch has acted, VCTRL is discharged and the ring stopped, so no FB edge comes
       for 50 cycles before REF returns; calibration restarts from band search and the loop locks
       again (logic bench, RTL in Verilator around the model's plant at tt_1v80_27).
   * - S3
     - Pump current follows VCAL mid, which spreads ±16% over corners, and the trim did not
       cancel it.
     - serious
     - VCAL low and high are fixed fractions (0.84 and 1.16) of VCAL mid, so the measured gain
       carries the same factor and the trim law is free of VCAL mid and N.
     - Loop filter ladder ratios at three corners; trim law in ``regstrobe/calibration.py``
       with unit tests. Model bench bandwidth 1.80 to 1.96 MHz over N = 11 to 16 at three corners
       in the sign-off run.
   * - S4
     - A DTC jump from 127 to 0 leaves UP high for 2.3 ns, so PHASE_OK fails and LOL is set in
       normal use.
     - serious
     - LOL only after 16 consecutive cycles with PHASE_OK low, or on a failed count; both jump
       directions tested.
     - Logic bench case ``dtc_jumps`` (see m12): LOL stays low through both jump directions
       (logic bench, RTL in Verilator around the model's plant at tt_1v80_27).
   * - S5
     - The pump's range bit had no pin and the trim law was unstated.
     - minor
     - A RANGE pin, and ICP = (8 + TRIM) units, halved by RANGE.
     - Pump bench ICP at TRIM 0, 13 and 31 with RANGE low and high. Logic bench cases
       ``picks_typical``: at N = 11 to 16 the logic's band is one that the search reaches with
       either count reading of its windows, and its range and trim match the calibration law at
       that band within one trim code; it is the model bench's lower-count pick at N = 11, 12, 13
       and 15 and one band slower at 14 and 16 (logic bench, RTL in Verilator around the model's
       plant at tt_1v80_27). The model bench judges bandwidth and phase margin at every such
       band (see the note on the band count).

Review of the first closed loop
-------------------------------

Held when the first loop landed, by reading the netlists, benches, measurement code and notes,
with a few one-block runs at tt_1v80_27.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The TSPC PFD's first stage was precharged whenever its input was low, so DN ended when
       the divider's one-period FB pulse fell. With FB leading by more than 1.25 ns the detector
       gave net UP for a fast oscillator.
     - serious
     - UP and DN hold until reset whatever the input's duty; every stand-in reproduces the
       pulse widths of its block.
     - PFD bench ``wrong_sign_count`` (row ``pfd_wrong_sign``), FB high for one CLK period and REFD at the DTC's duty, 16 phases over ±TREF/2: 0 at tt, ss and ff in the sign-off run (schematic); the earlier netlist gave 7 on the same bench at tt. Loop bench second settling run with FB leading by 2 ns: locked at tt, ss and ff in the clean-clone run (lock error 25.1, 29.9 and 16.2 ps after 1.6 µs, settled to 100 ps in 0.74, 0.72 and 0.70 µs).
   * - R10
     - The DTC's reference loop had a false operating point with a source node at −2784 V, in
       which the range was 0.26 ns.
     - serious
     - An off nfet clamp on each source node, so no operating point with a source below ground can converge.
     - DTC bench prints the integrator and both source nodes after the operating point and its post script fails when one lies more than 10 mV outside the rails, at three corners on five samples in the sign-off run.
   * - R11
     - The ten-cycle transistor run measured the regulator's and the pump's start-up, compared
       the VCTRL change over ten cycles with the first cycle's lead, and was stopped by wall time.
     - serious
     - Start in lock with CP_EN high and the ring's current in the operating point, two runs
       50 ps either side judged cycle by cycle from the difference of their net pump charge,
       bounded by length.
     - Loop bench transistor runs, rows ``transistor_count``, ``transistor_sign`` and ``transistor_judged``, with the DTC and PFD started settled from a state run: 0 count errors at tt, ss and ff; 6 judged cycles and 0 sign errors at tt and ff; 5 judged cycles at ss, where the sign figure is withheld and none of the five has the wrong sign (clean-clone run, schematic; open items ``transistor_sign`` and ``transistor_judged``). With the pump made linear the pair's difference decays as the model's, and the sixth cycle lies within about 1 ps of the 10 ps band. Bounded by length, no wall-time stop.
   * - R12
     - The pump was judged at 21 µA while calibration picks 8 to 11 µA, where its charge errors
       are twice as large and the trim step is 5.5%.
     - serious
     - Filter moved to about 5 kΩ, 114 pF and 2.3 pF, so the loop runs near 18 µA; the pump is
       judged at the currents calibration picks.
     - Pump bench at the two trims that bracket calibration's picks (7 and 10 at tt, 5 and 8 at ss, 9 and 13 at ff), worse share reported; sigma 9.23 ps over 30 samples at tt in the clean-clone run (schematic), 7.86 ps before the PFD's reset pulse grew to make the pump linear. Model bench measures ICP at each N's chosen code.
   * - R13
     - The DTC's two sense capacitors were selected with 57 ps of overlap and sampled mid-swap,
       so the delay alternated between odd and even cycles.
     - serious
     - Break-before-make selection, sampling after the swap settles, a reset on the toggle.
     - DTC bench holds code 127 for 20 cycles and prints ``oddeven_ps``: 0.03 to 0.42 ps on the five samples run while designing (schematic), and 0.03 to 0.83 ps over the fifteen samples of the sign-off run.
   * - R14
     - The pump pulled its mirror gates to the rails while off and delivered half a microsecond
       after CP_EN, so the settling run showed start-up rather than a phase step.
     - serious
     - Mirrors stay biased while the pump is off and only its output is gated; the settling run
       starts from a steady state with the pump on.
     - Pump bench ``enable_ns`` (row ``pump_enable``, 5 ns): 0.27, 0.36 and 0.22 ns at tt, ss and ff in the clean-clone run. Loop bench settling run starts with the pump on and the DTC settled and prints ``excursion_ps``: 998.2, 1001.4 and 987.1 ps at tt, ss and ff against steps of 998.2, 1001.4 and 987.1 ps as REFD saw them, in the clean-clone run.
   * - R15
     - The regulator's output noise (27 nV/√Hz at 2 MHz at tt) was an estimated 11.5 ps rms on
       its own.
     - serious
     - A larger, higher-current input pair, the second stage's mirror at 1:2 with degenerated lvt devices, and the lag-lead zero moved to about 4.3 MHz.
     - Model bench ``regulator_noise_nv`` (row ``regulator_noise``, 10 nV/√Hz): 6.27, 5.55 and 7.67 at tt, ss and ff in the sign-off run; the model's regulator term of random jitter is 2.6, 2.1 and 3.3 ps.
   * - m14
     - The loop bench printed a gain at VCAL mid and a current at trim 13 under names that
       claimed the lock point and the loop's current.
     - minor
     - Both are measured where their names say.
     - Loop bench ``kvco_norm_at_lock_per_v`` (secant ±10 mV about the lock voltage) and ``icp_up_ua`` and ``icp_dn_ua`` at the chosen code.
   * - m15
     - With the ring stopped, the output buffer sat at its trip point and drew 171 µA.
     - minor
     - Not fixed. A VREG detector that stopped the buffer's replica cut the current to leakage on the buffer bench but stopped the ring bench at ff (time step too small at its node), so it was taken out.
     - Output buffer bench ``idd_stopped_ua_*``: 144, 50 and 272 µA at tt, ss and ff (schematic). Open item ``outbuf_stopped``.
   * - m16
     - The DTC moved about 1.8 ps/mV on a supply step before its reference loop followed.
     - minor
     - The DTC bench prints its own supply sensitivity.
     - DTC bench ``supply_now_ps_per_mv`` (immediate) beside the settled figure: immediate 0.6 to 1.9 ps/mV and settled −0.74 to 0.26 ps/mV over the fifteen samples of the sign-off run. Open item ``dtc_supply``.
   * - m17
     - The regulator's compensation zero left a doublet inside the loop bandwidth.
     - minor
     - The model carries the regulator's measured transfer.
     - Model bench measures VREG/VCTRL by ``.ac`` with the ring's averaged load at each N's lock point and uses the measured table for bandwidth and margin, a rational fit for the phase step.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Two settling runs, two transistor runs and the model's gains, run one after another,
       could take 35 to 75 minutes a corner.
     - serious
     - After the shared calibration the runs go as parallel single-thread processes, each timed.
     - Loop bench runs its four runs as parallel single-thread processes; 57 to 59 minutes a corner in the clean-clone run, where all three corners ran in full on a shared machine. The spec check took 86 minutes on 8 cores and the whole ``.ci/run`` 96 (open item ``ci_time``).
   * - P2
     - At about 9 µA a 50 ps error gives 0.45 fC a cycle, the size of the default charge
       tolerance, and the IP's top had no place to read the pump's current.
     - serious
     - A 0 V source in series with the pump's output in the bench's own top, a tight charge
       tolerance, and the difference of the +50 and −50 ps runs.
     - Loop bench top built from the IP's top by text with ``vsense`` in series with the pump's output; charge integrated with ``chgtol=1e-16`` and ``trtol=3`` (0.02 fC from the ``trtol=1`` result on a 30 ns cut at tt).
   * - P3
     - Missing edges, a stopped divider or a start inside the 10 ps band would leave fewer
       judged cycles rather than errors.
     - serious
     - A missing edge counts as an error, fewer than six judged cycles fails the bench, and a
       row holds the judged count.
     - ``measure`` tests feed a record with a missing REFD edge, a stopped FB and a start inside the 10 ps band; row ``transistor_judged`` holds at least six judged cycles. A pair with fewer withholds its sign figure, so the sign row fails while the count and settling figures stand.
   * - P4
     - At the loop's current the pump's sigma uses the whole 30 ps, and the PFD's UP and DN
       width mismatch had no budget line.
     - serious
     - The filter change, matched PFD output paths, and the static phase error budget's new
       lines.
     - Filter at 5 kΩ, 114 pF and 2.15 pF; PFD output paths matched (UP/DN width sigma 2.26 ps against 4.46 over 30 samples at tt on a zero-phase PFD bench copy); pump sigma 9.23 ps. The goal: the closed loop's worst static phase error, 4.22 ps at ff at the end of the step run, plus 27.7 ps of three sigma gives 31.9 ps, over 30 in the clean-clone run (open goal). With the earlier, non-linear pump and its 157 ps reset pulse it was 26.1 ps.
   * - P5
     - A closed-loop case with FB leading by 1 ns can't show the PFD's fault, because FB is
       still high when REFD rises.
     - minor
     - The case starts with FB leading by 2 ns.
     - Loop bench second settling run starts with FB leading REFD by 2 ns.

Review of the repairs
---------------------

Held when the repairs and the model landed, from a clean-clone ``.ci/run``, the pump, PFD and DTC
netlists, the loop bench, the crossings record and the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - Two clean-clone runs of ``.ci/run`` took 96 and 86 minutes of CI's 120, with the loop
       benches starting 20 to 26 minutes in behind the DTC's 15 sampled runs, each of which also
       ran the held code and the supply steps that no sampled row reads.
     - serious
     - The locked rows start with the closed loop. The DTC's sweep alone carries the samples, and
       the held code moves to the nominal ``dtc_hold`` bench. The DTC's reference loop starts
       from a preset. Every loop run is cut to the length its figure needs. Every run prints its
       processor time, and ``doc/ledger.py`` tables it.
     - Clean-clone run of commit 815311a: 82 minutes for the whole ``.ci/run`` on 8 cores (spec check 67, planted faults 14), against 96 and 86 before. The loop benches took 93 to 100 minutes of CPU each, of which the two transistor runs 44 to 46. The run's time is in the note on the results history, and the time stays open as ``ci_time``.
   * - R17
     - At 50 ps either side the transistor pair's difference decayed below the 10 ps band on the
       sixth cycle, so only five cycles were judged at ss_1v71_n40.
     - serious
     - The pilot starts as its pair does, the placement is not folded, and the pair starts 80 ps
       either side of the placement and is judged from cycle 0. Each run's peak error is printed
       and fails the bench above 100 ps.
     - Loop bench in the clean-clone run (schematic): 7, 7 and 8 judged cycles and 0 sign and count errors at tt, ss and ff (rows ``transistor_sign``, ``transistor_count``, ``transistor_judged``). First cycles +77.8/−82.4, +79.8/−81.3 and +77.1/−83.2 ps, peaks at most 84.5 ps.
   * - R18
     - The steering switches and their drive chains carried about 8.4 ps of the pump's 9.23 ps
       sigma, and the static phase error goal was 31.9 ps against 30.
     - serious
     - Steering pairs at about twice their gate area, with equal areas on both sides, drive
       stages twice as wide and XMIU3N retuned. Four times the area was tried in 22 recorded
       sizings on the pump bench and broke the linearity row or the share at some corner.
     - Pump bench in the clean-clone run (schematic): sigma 7.37 ps over 30 samples at tt (9.23 before), extra charge 1.77, 1.54 and 3.23 ps and enable 0.27, 0.36 and 0.23 ns at tt, ss and ff. Goal 5.69 + 3 × 7.37 = 27.8 ps (met). 30 samples at ss outside CI: 13.43 ps. Open item ``pump_sigma`` against the 4.2 ps budget.
   * - R19
     - At ff 1.89 V −40 °C the slowest band reached only 570 MHz at that point's VCAL low, and at
       ss 1.71 V 105 °C the supply TIE read 30.94 ps.
     - serious
     - Band units of 71 fF with 10 µm switches. The ring bench prints the ripple case's VREG,
       ripple and KVCO/f, which showed 8.6 ps pp of the 30.94 ps to be the ripple run's start,
       so the bench runs the lock point once without ripple from the same start and takes its
       edges from the ripple run's.
     - Ring bench at every crossing (``doc/crossings.md``, schematic, nominal): cover from
       506.84 MHz and overlap 63.84% at ff 1.89 V −40 °C, supply TIE 21.21 ps at ss 1.71 V
       105 °C. Ring bench at the CI corners in the clean-clone run: cover 317.6 to 2002 MHz, overlap at least 63.0%, TIE 17.30, 22.37 and 17.53 ps.
   * - m18
     - The DTC's DAC bits were single capacitor instances scaled by ``m``.
     - minor, withdrawn
     - Withdrawn. The sign-off loads the kit's combined models, whose cap_mim_m3_1 takes ``mult``
       and divides its mismatch sigma by the square root of the units, so ``m`` with ``mult``
       equal to it was right. The DAC keeps one instance per unit, as drawn, and the ring's banks
       carry ``mult`` equal to ``m``.
     - DTC bench over five samples at each CI corner in the clean-clone run (schematic): range 2.10 to 2.45 ns, smallest step 11.0 ps, INL at most 0.84 LSB. The DAC runs that showed the model's ``mult`` are in the note on the DAC's units.
   * - m19
     - The random jitter estimate left out the DTC, the PFD and the divider.
     - minor
     - Edge-time noise from ``.noise`` at each switching point, through N times the closed loop.
     - Model bench runs after the clean-clone run (schematic, model estimate): DTC, PFD and divider terms 1.76, 0.08 and 0.05 ps at tt, 1.64, 0.07 and 0.06 ps at ss and 2.10, 0.09 and 0.06 ps at ff, random jitter 5.57, 5.18 and 6.21 ps. The DTC's reference loop is bounded by hand (open item ``rj_dtc_reference_loop``).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P6
     - The first levers would not bring CI to 60 minutes, and later parts add 15 to 25.
     - serious
     - A CPU ledger of every bench and every run cut to its figure's length.
     - The ledger of the clean-clone run of 815311a: 288 CPU minutes in the three loop benches and, with the deck runs' processor time taken from their runs alone, about 540 in all, so 8 cores need at least about 67 minutes; open item ``ci_time``.
   * - P7
     - The ring bench can't be split, because four locked rows read it.
     - minor
     - The ring bench stays whole.
     - Ring bench unchanged in its rows.
   * - P8
     - A bench that no row reads never runs.
     - serious
     - ``dtc_hold`` carries the rows ``dtc_oddeven`` (3 ps), ``dtc_edge127`` (7 ns) and
       ``dtc_start`` (22 cycles), and the operating-point check stays on the sampled sweep.
     - ``dtc_hold`` bench in the clean-clone run: odd and even difference 0.19, 0.11 and 0.10 ps, edge 3.65, 3.81 and 3.63 ns, start-up 12, 20 and 19 cycles at tt, ss and ff.
   * - P9
     - A start 100 ps away is not a start in lock, and the pair's midpoint sat 18 to 36 ps below
       the settled phase.
     - serious
     - The pilot starts as its pair, the pair starts 80 ps either side of the placement, and each
       run's peak error is printed and failed above 100 ps.
     - Loop bench in the clean-clone run: midpoints −2.3, −0.7 and −3.0 ps on cycle 0, peaks 77.1 to 84.5 ps.
   * - P10
     - The supply row's miss was not where the first fix looked.
     - serious
     - The ripple case's VREG, VREG ripple and KVCO/f are printed, and the repair follows them.
     - Ring bench at ss 1.71 V 105 °C (crossings run, schematic): VREG 0.883 V with 0.300 mV pp
       of ripple (42.5 dB), KVCO/f 2.79 per volt, 13.8 ps pp of TIE at OSC from the ripple, about
       10.9 ps pp from the output buffer and 8.6 ps pp of the run's start.

Review of the drawn DTC
-----------------------

Held when the DTC's layout, the logic and the sign-off time cuts landed, from the clean-clone run
of 7e3301a (93 minutes, SIGNOFF OPEN, the DTC's own configuration SIGNOFF PASS, every planted
fault caught), read cycle by cycle from the ``dtc`` bench's edges and the loop bench's figures.
The findings below are R20 to R23 and R26 of its serious section and m20 and m21 of its minor
section (Design review of the architecture plan, Review of the drawn DTC). Each is covered by the
clean-clone run of this release, whose figures are entered when it has run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The DTC's reference loop rings on the extracted layout. Over the sweep's 16-cycle lead-in
       at code 0 the delay swings from +392 to −96 ps about its last value at tt_1v80_27, and at
       ss_1v71_n40 it still moves 20 to 27 ps at cycle 14 in three of five samples, with a period
       of about nine cycles (clean-clone run of 7e3301a, extracted). A first-order loop at 0.3 a
       cycle would decay without changing sign, so a second pole sits near the reference rate,
       in the hold node (19 fF against the sampled 106 fF, with 28 and 65 fF of wiring) or the
       amplifier's degenerated source nodes.
     - serious
     - The error amplifier sees the held sample only while the sample window is open and vref
       otherwise, so the gate moves once a cycle and the loop is first order; the hold device is
       gone. One fixed gain of about 0.35 a cycle (8 µA tails, 120 kΩ degeneration) settles the
       code-127 delay to 1 ps in 17, 18 and 17 cycles at tt_1v80_27, ss_1v71_n40 and ff_1v89_105
       (extracted, nominal, merge 4ff6820). The counted fast start of P14 was built and taken out
       (open item ``dtc_reference_gain``).
     - ``dtc_hold`` bench, row ``dtc_start`` (settling cycles at code 127) at three corners, with
       the loop's gain a cycle printed beside it. Clean-clone run of this release.
   * - R21
     - Cs1 and Cs2 take turns, so any difference between their paths alternates the discharge
       current, and the sweep's even codes fall on one capacitor and its odd codes on the other.
       The worst samples' mean even-to-odd and odd-to-even steps are 12.6 and 22.9 ps at
       tt_1v80_27 and 4.6 and 33.8 ps at ss_1v71_n40, where every step from code 112 to 126 of
       one sample is below zero (clean-clone run of 7e3301a, extracted). The nominal held-code
       bench sees only the systematic part (4.28 ps at tt_1v80_27), and the loop sees REFD
       alternate by about 16 ps at ff_1v89_105.
     - serious
     - Both selects now leave the sense node one inverter after the toggle, so the two
       capacitors spend equal time on it; the nominal difference is 2.64, 2.64 and 0.58 ps. With
       mismatch it is still up to 10.5 ps at ss_1v71_n40 and 4.9 ps at tt_1v80_27, so the sampled
       row stays open (``dtc_oddeven_samples``).
     - ``dtc`` bench, odd and even delay difference at code 127 read from the lead-in of every
       sample, with a row of 3 ps over the five samples at three corners; ``dtc_hold`` bench,
       row ``dtc_oddeven``. Clean-clone run of this release.
   * - R22
     - At ss_1v71_n40 the steps below zero and the largest steps (35 to 55 ps) of four samples,
       and the worst INL of every sample, fall at codes 0 to 6, so the monotonic and INL misses
       there come from the reference loop's start as much as from the DAC (clean-clone run of
       7e3301a, extracted).
     - serious
     - The sweep holds code 127 for a lead-in of 28 cycles (settling plus the 8 cycles read for
       the odd and even difference) and then steps down to code 0, so every code is read on a
       settled loop.
     - ``dtc`` bench, rows ``dtc_monotonic``, ``dtc_inl`` and ``dtc_range`` over five samples at
       three corners. Clean-clone run of this release.
   * - R23
     - The clean-clone runs of 3ada5eb and 7e3301a took 104 and 93 minutes, past the 90 that
       leave CI room to 120 on a slower machine. In the later run an extracted sweep takes about
       700 time points a cycle at 11 ms a point, and each loop bench 74 to 80 minutes of CPU.
     - serious
     - The DTC configuration reads its range from codes 0 and 127 held, the sample window chain
       is one slow stage, the output stage no longer drives the strip's long wire, the planted
       faults run on short benches (P13), and the sweep's lead-in follows the loop's settling.
     - Wall time of the clean-clone run of this release within 90 minutes, with its ledger by
       stage in the manual's Run time section. The clean-clone run of 7b37827 took 37.2 minutes.
   * - R26
     - REFD rises from 10 to 90% in 272, 326 and 246 ps at tt_1v80_27, ss_1v71_n40 and
       ff_1v89_105 against 60, 76 and 53 ps for FB, so the phase error read at 30, 50 and 70% of
       VDD is +51, +14 and −30 ps at tt_1v80_27 and +74, +29 and −28 ps at ss_1v71_n40 (step
       runs' last ten cycles, clean-clone run of 7e3301a, extracted DTC). The PFD switches low on
       REFD while the static phase error is read at half the supply, so most of the drawn DTC's
       settled offset is this edge.
     - serious
     - Four skewed inverters between the threshold inverter and OUT, the last drawn at the OUT
       port, and the run stack fed from a copy of the output, so OUT carries 11 fF of wiring
       instead of 62 fF. REFD rises in 55.9, 64.0 and 53.4 ps against FB's 59.9, 76.3 and 52.7 ps
       (loop bench, extracted). The three readings still span 5.4 to 11.4 ps (open item
       ``refd_phase_levels``).
     - Loop and ``dtc`` benches print the 10 to 90% times of both edges and the loop's phase
       error at the three levels; rows ``static_phase_error_loop_tt``, ``_ss`` and ``_ff`` on the
       loop bench. Clean-clone run of this release.
   * - m20
     - The loop bench's ``transistor_start_frequency_error_ppm`` is read from the pilot before its
       preset correction, so it equals that correction times KVCO/f (958, 406 and 1466 ppm) and
       says nothing of the pair's own start.
     - minor
     - Each transistor run's own start frequency is read from its first FB edges and printed as
       ``transistor_ahead_own_start_frequency_error_ppm`` and ``transistor_behind_...``; they show
       about +700 and −600 ppm (open item ``pair_common_drift``).
     - Loop bench figures at three corners (printed, no row) and the loop bench's unit tests. Clean-clone run of this release.
   * - m21
     - ``regstrobe/modelbench.py`` and ``regstrobe/pathnoise.py`` import each other for their deck
       helpers.
     - minor
     - The deck helpers that both use live in ``regstrobe/decks.py``, which imports neither.
     - Unit tests of the model bench and the path noise (``tests/test_modelbench.py``,
       ``tests/test_pathnoise.py``). Clean-clone run of this release.

Third review of the plan
------------------------

The plan as revised after the review of the drawn DTC, with the locked limits, was read again from
the records of the clean-clone run of 7e3301a, with nothing simulated. Its findings P12 to P14 are
listed below (Design review of the architecture plan, Third review of the plan).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P12
     - Over codes 96 to 127 the odd less even delay is −0.6, −1.0, +6.0, −6.3 and −2.8 ps over
       the samples at tt_1v80_27 and −6.3, −11.8, +7.6, −19.3 and −11.8 ps at ss_1v71_n40
       (clean-clone run of 7e3301a, extracted), changing sign from sample to sample, while the
       kit's MIM mismatch on a 7.1 µm square gives about 0.5 ps σ through the loop. The
       alternation is device mismatch between the two paths, which the nominal held-code bench
       can't judge.
     - serious
     - The sweep holds code 127 through its lead-in and then steps down, so the odd and even
       delays at code 127 are read in every sample at no extra cycles. The devices that the two
       paths don't share (connect, sample and recharge switches, select timing) are matched
       where the timing differed (the selects' departures). Both capacitors' voltages at the
       sampling instant were read in scratch runs at tt_1v80_27 and ss_1v71_n40 (26 mV apart
       before the selects were matched, see the note on the windowed reference loop); the
       committed benches do not print them.
     - ``dtc`` bench, the row of 3 ps on the odd and even difference at code 127 over the five
       samples at three corners (R21), and ``dtc_monotonic``. Clean-clone run of this release.
   * - P13
     - Sampling the pump at ss_1v71_n40 and ff_1v89_105 adds about 28 CPU minutes to the spec
       stage and the flow and bring-up tests about 20, against about 8 saved by a shorter
       lead-in. The DTC configuration runs beside the fault stage, so reading its range from
       held codes saves CPU there but no wall time.
     - serious
     - The band-bank fault fails ``band_overlap_bank`` on the ``ring_bank`` bench (bands 7 and 8
       at VCAL low and high, 14 to 16 s a run), the trim-mirror fault fails ``bandwidth_low_tt`` on
       the model bench at tt_1v80_27 alone, and the ledger is counted by stage. ``signoff run -j``
       was measured and not used: it counts a loop bench as one core whatever it starts, so a
       smaller count leaves the loop benches as crowded and idles cores once they end.
     - The ledger by stage of the clean-clone run of this release in the manual's Run time
       section, and the planted faults' rows in the same run. The clean-clone run of 7b37827 took 37.2 minutes, and its faults 3.9.
   * - P14
     - A first-order loop leaves (1 − g)^n of its first error. The preset leaves about 220 ps to
       1.1 ns at code 127, so 1 ps within 12 cycles needs g of 0.36 to 0.44, which passes
       g/(2 − g) = 0.22 to 0.28 of the two paths' difference, against 0.18 at 0.3. One gain
       can't serve the start and the alternation.
     - serious
     - Not built as planned. A counted fast start with tracking at about 0.1 was built, but the
       pair's systematic offset current left the delay 20 to 27 ps off at the change-over. One
       gain of about 0.35 settles within 20 cycles at every corner and passes about 0.21 of the
       paths' difference (open item ``dtc_reference_gain``).
     - ``dtc_hold`` bench, row ``dtc_start``, and the ``dtc`` bench's odd and even row over its
       samples, at three corners. Clean-clone run of this release.

Cold start
----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - From power-up VREG was not up at band search's first count, and the lost count stalled the
       counter.
     - serious
     - Bias-filter bypass and start pull-down, a 30-cycle wait, a lost count clears the FB counter.
     - ``coldstart`` and ``restart`` rows, logic bench cold starts.
