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
     - Loop bench ``kvco_norm_per_v``, schematic: 2.78, 2.80 and 2.79 per volt at tt, ss and
       ff, and ring bench ``kvco_per_v`` 2.50 at tt. The gain is flat over corners as planned,
       but above the planned 1.2 to 1.7 window (open item ``kvco_window``). Model rows not yet
       built.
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
     - Not yet built (logic bench cases at 0.7 and 1.3 times the target, flow timing).
   * - R4
     - LOCK and STATUS in the REF domain stay high through a reference outage, and an outage in
       band search sends the search the wrong way.
     - serious
     - FB-domain reference watch clears LOCK, sets LOR and gates CP_EN; calibration restarts.
     - Not yet built (logic bench cases with REF stopping in lock and in band search).
   * - R5
     - The end-band test and the cover row judged different voltages, and the search never
       counted the all-zero code.
     - serious
     - A fifth count of the final code, CAL_FAIL only outside the band's VCAL-low and -high
       counts, band rows read between each corner's own VCAL low and high.
     - Band search and CAL_FAIL law in ``regstrobe/calibration.py`` with unit tests
       (``tests/test_calibration.py``: all-zero code, end band, target outside the counts); band
       rows at three corners on the ring bench (schematic). Logic bench not yet built.
   * - R6
     - 127 steps of 15 ps barely reach 1.9 ns, and a gate-at-VDD discharge spreads the LSB so far
       that code 127 fires after REF falls at ss_1v71_n40.
     - serious
     - Discharge current from a switched capacitor clocked by REF, range of 2.0 ns at the
       fastest point, code-127 edge before 0.35 TREF.
     - DTC bench (schematic): range 2.30, 2.41 and 2.22 ns and code-127 edge 3.73, 3.93 and
       3.71 ns at tt, ss and ff. In the sign-off run's mismatch samples one sample at tt and one
       at ss misfire, so the DTC rows are unmet and listed. The run at ff 1.89 V −40 °C is not
       recorded. The layout is not drawn yet.
   * - R7
     - The reset pulse of a gate chain reaches 370 ps at ss_1v71_n40, and the PFD's input skew was
       not budgeted, so static phase error came to 44 ps.
     - serious
     - Reset of 250 ps at ss_1v71_n40, split of 12 ps systematic, 3 ps skew and 15 ps for three
       sigma.
     - Loop bench settling run (schematic): 11.2, −28.4 and 10.1 ps at tt, ss and ff. Pump
       bench: sigma 8.9 ps over 30 samples at tt. The goal of the two is unmet (55 ps) and
       listed; the PFD's UP/DN width mismatch dominates the sigma.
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
     - PFD bench (PHASE_OK at ±2 ns). Logic not yet built.
   * - m8
     - res_high_po spread was overstated.
     - minor
     - Budget reworked. The kit's corner files were read for the filter and bias resistors.
     - Loop filter bench (R at three corners).
   * - m9
     - With C1/C2 = 40 the margin at 2.8 MHz fell to 53°.
     - minor
     - C1/C2 = 50 with the parasitics of VCTRL in C2, loop delay in the model.
     - Loop filter sizes. Model not yet built.
   * - m10
     - VREG decoupling was unsized.
     - minor
     - 100 pF of MIM.
     - Regulator bench PSRR.
   * - m11
     - A write to N while locked needs more VCTRL than the window holds.
     - minor
     - The write restarts calibration.
     - Not yet built (logic).
   * - m12
     - A DTC jump of 0 to 127 is up to 3 ns.
     - minor
     - LOL must stay low through it.
     - Not yet built (logic).
   * - m13
     - A cold calibration at ss drifts to about 0.70 V of VCTRL at 105 °C.
     - minor
     - Checked among the crossings.
     - Not yet run.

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
     - PFD bench PHASE_OK with FB leading by 2 ns. Logic bench case with FB 1% fast not yet built.
   * - S2
     - After a reference loss in lock, VCTRL floats, the ring can stop, and the reference watch
       then never releases CP_EN.
     - serious
     - Restart calibration from the REF domain after any loss of reference.
     - Not yet built (logic bench case with FB stopped before REF returns).
   * - S3
     - Pump current follows VCAL mid, which spreads ±16% over corners, and the trim did not
       cancel it.
     - serious
     - VCAL low and high are fixed fractions (0.84 and 1.16) of VCAL mid, so the measured gain
       carries the same factor and the trim law is free of VCAL mid and N.
     - Loop filter ladder ratios at three corners; trim law in ``regstrobe/calibration.py``
       with unit tests. Model bandwidth rows not yet built.
   * - S4
     - A DTC jump from 127 to 0 leaves UP high for 2.3 ns, so PHASE_OK fails and LOL is set in
       normal use.
     - serious
     - LOL only after 16 consecutive cycles with PHASE_OK low, or on a failed count; both jump
       directions tested.
     - Not yet built (logic).
   * - S5
     - The pump's range bit had no pin and the trim law was unstated.
     - minor
     - A RANGE pin, and ICP = (8 + TRIM) units, halved by RANGE.
     - Pump bench ICP at TRIM 0, 13 and 31 with RANGE low and high; the RTL's codes against the
       pump bench are not yet built.
