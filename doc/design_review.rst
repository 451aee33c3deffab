=====================
Seacross plan review
=====================

1. Findings
===========

The plan was reviewed before circuit design by reviewers who saw only the
specification and the plan, and a second set of cases was raised later from
the same two documents. Each finding below was worked by hand against the
plan's equations. The table gives the failing case, its severity, the fix
taken into the plan or the design, and the run that covers it. A run named
as pending is not built yet and stands in the pending list of the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The step is 2k(T - V_L + v), and v grows with slope and loop delay. At
       20 mV/us and 100 ns each step is 1.9 % large, so a triangle sized from
       the held-input LSB gives 23 events.
     - Serious
     - Triangle height from the step measured on a 20 mV/us ramp in the same
       run. S1 opens straight from Change.
     - triangle bench (mean_step_mv, counts) at every corner. The model's
       slope term is pending.
   * - R2
     - A repeat decision read a saturated comparator after a catch-up, so
       false events followed.
     - Serious
     - RST resets both comparators from S1 opening until the nodes settle,
       and only a fresh rising edge starts an event.
     - decoder bench (extra_events) and comparator bench (recover_fires, a
       reset pulse that moves INP from 10 mV above to 0.5 mV below the
       threshold) at every corner. The catch-up record (1.5, 2.5 and 3.5 LSB
       steps at slow, make catchup) is in doc/records/catchup.txt.
   * - R3
     - At reset X_N = V_H lies above V_REF, so DEC was already high at
       release and no edge came.
     - Serious
     - The reset also holds both comparators reset, so release gives a fresh
       edge.
     - release bench (start-up DEC events, then none for 20 us), every corner.
   * - R4
     - An 8-bit code saturated on a full-scale swing from an arbitrary reset
       point.
     - Serious
     - 9-bit two's-complement code and an interval overflow record.
     - Pending with the counter and timer logic.
   * - R5
     - Static power exceeded 15 uW once a free-running 10 MHz logic was
       counted.
     - Serious
     - Core budget 9.6 uW, and the logic clock-gated but for a 4-bit
       prescaler.
     - idle bench (core only until the logic exists).
   * - R6
     - With the first systematic limits, about 25 % of parts chattered at a
       corner, and the PMOS half of each switch cancelled no NMOS charge.
     - Serious
     - Systematic limits of 0.3 mV per comparator and 15 aC per half, equal
       NMOS-dominated switches so that S1's closing charge cancels S2's or
       S3's opening charge.
     - triangle bench window_steps at every corner, comparator bench
       offset_mv. The 30-sample mismatch triangle is pending.
   * - R7
     - A start a quarter step past an INC is the window centre only for a
       window of exactly 1.5 steps. At 1.79 steps the falling half gave 23
       DEC.
     - Serious
     - Every held or swept run starts at the centre measured from an INC and
       a DEC approached at 1 mV/us.
     - Shared centring runs of the triangle and ripple benches, and of the
       full-scale, catch-up and hold records. The idle bench holds the input
       at its reset point, because it only needs a stretch with no event, and
       fails on any strobe.
   * - R8
     - Gate tunnelling of S1 and the input pair drifts the sum of the nodes,
       so a held input gives an event after about 0.15 ms.
     - Serious
     - S1 at minimum width, input pair in weak inversion, a 5 pA budget per
       node at fast.
     - hold record (make target, fast corner). See also C2.
   * - R9
     - Two strobes of one direction inside one clock read as none in a
       toggle synchroniser.
     - Moderate
     - 3-bit Gray counter per strobe, synchronised and differenced each
       clock.
     - Pending with the counter and timer logic.
   * - R10
     - No noise budget. kT/C of about 49 uV a event at 100 C walks the zero
       by about 1 LSB over 50 000 events.
     - Moderate
     - Seeded per-event charge error in the model, stated as an estimate.
     - Pending with the model.
   * - R11
     - The full-scale sweep and its print step were left out of the CI time.
     - Moderate
     - Explicit maximum step in every converter run, wall times recorded.
       The full-scale sweep is a recorded run outside CI (see F8).
     - CI duration, README bench times.
   * - C1
     - Up steps scale with T_INC - V_L and down steps with T_DEC - V_L. A
       1 mV threshold difference makes them differ by 2 %, so a full-scale
       cycle ends about 3 codes off and the error repeats every cycle.
     - Serious
     - Holds. The pair bench gives a threshold-difference sigma of 1.52 mV
       (CI run of 4fcc9e0), so at one sigma the two steps differ by about
       3 %. Open: the remedy is the
       start-up offset trim or chopping the comparators between halves, both
       an architecture change.
     - Pending (model run with a 3-sigma threshold difference).
   * - C2
     - At fast, leakage of 5 to 30 pA brings a held node to its threshold in
       0.15 to 0.9 ms, inside the 6.5 ms timer range.
     - Serious
     - Holds, and worse than the case: the comparator bench gives 44 pA of
       gate current out of INP at fast (CI run of 4fcc9e0), and the hold
       record measures about 59 pA into each node, with the first event
       58 us after the input stopped at the centre of its window.
       Open: a refresh that restores X_P + X_N without moving X_P - X_N is an
       architecture change.
     - hold record, and pending (model hold longer than the timer range).
   * - C3
     - A slow rise and a fast fall use different overshoots v, so the steps
       differ by about 1.5 % and a repeated sawtooth walks the code.
     - Serious
     - Holds for the plan. Open: a fixed-charge injection or an
       interval-based correction is an architecture change.
     - Pending (model sawtooth with unequal slopes).
   * - C4
     - A clock-gate enable taken from an unsynchronised strobe can go
       metastable and clock the synchronisers with a runt.
     - Serious
     - The enable must come from a two-flop wake-up synchroniser clocked
       continuously at 10 MHz.
     - Pending with the counter and timer logic, which carries the rule.

2. Review of the first converter
================================

The first converter was reviewed as netlists, benches and waveforms. Its
findings are taken in below as the design addresses them. The others (node
leakage, the pin disturbance, the gain device's length, the hold rate and
the leakage effect on the SNDR) are open and stand in the pending list under
the parts that will answer them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F2
     - Converter runs stopped with a time step too small, the triangle at
       slow 11.4 us into its step run. The kit's PSP103 has no Newton
       limiting, and a long step across a decoder edge runs away.
     - Serious
     - Maximum step of 0.2 ns with Gear integration at the default
       tolerances in every converter run.
     - triangle, ripple and release benches at every corner in CI.
   * - F8
     - At about 16 s per simulated microsecond with 261 devices the
       full-scale sweep alone takes about 44 minutes, over CI's 30.
     - Serious
     - A decoder of 94 devices and a core of 155, window approaches that
       stop at their strobe, a triangle that measures its step on its own
       rising half, and an idle run without centring. The full-scale sweep,
       still about an hour, is the recorded run make fullscale. CI then took
       20 minutes on 8 cores, and its bench run times add up to about 139
       minutes, with little margin under 150.
     - CI duration and the README's bench times.
   * - F9
     - RST was released about 7 ns after S1 closed at fast, while the
       non-firing node stays above its threshold for 4 to 7 ns.
     - Serious
     - A hold cell of one I_REF unit, 22 ns or more after S1 closes at every
       corner.
     - decoder bench (hold_ns, project row of at least 18 ns) at every
       corner.
