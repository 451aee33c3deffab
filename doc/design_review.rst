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
     - Every held or swept run starts from the centre measured in the same
       run, from a DEC and then an INC approached at 1 mV/us in the triangle
       (5 mV/us where only the centre is used) and the step measured at
       20 mV/us.
     - The shared centring of the triangle and ripple benches and of the
       full-scale, catch-up and hold records. The idle bench holds the input
       at its reset point, because it only needs a stretch with no event, and
       fails on any strobe.
   * - R8
     - Gate tunnelling of S1 and the input pair drifts the sum of the nodes,
       so a held input gives an event after about 0.15 ms.
     - Serious
     - S1 at minimum width, input pair in weak inversion, and a node-current
       budget of 10 pA at fast (see F1).
     - nodecurrent bench at every corner, and the hold record at fast. See
       also C2.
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
     - Holds. The pair bench gives a threshold-difference sigma of 1.60 mV
       on the extracted comparators (CI run of d8076bc), and the 30-sample
       mismatch triangle (make mismatch at fabe8c5) shows up and down steps
       apart by -6.7 % to +7.6 %, with 9 of 30 samples keeping exact counts.
       Even with no mismatch, the recorded full-scale sweep at tt ended one
       code high, its down steps 0.45 % larger than its up steps (Design
       failures, section 4.7). Open: the remedy is the start-up offset trim
       or chopping the comparators between halves, both an architecture
       change.
     - full-scale record (code return row, pending), and pending (model run
       with a 3-sigma threshold difference).
   * - C2
     - At fast, leakage of 5 to 30 pA brings a held node to its threshold in
       0.15 to 0.9 ms, inside the 6.5 ms timer range.
     - Serious
     - Holds. The node-current bench gives 20.9 pA into each node at fast
       on the extracted core (CI run of 6f16f71), down from 55 pA in the
       first converter (F1). Open: a refresh that restores X_P + X_N without
       moving X_P - X_N is an architecture change.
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

The first converter was reviewed as netlists, benches and waveforms, with its
node leakage measured on single devices at each corner, and its revised plan
was then worked once more by hand. The table gives each finding with the
state of the design that answers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At fast each node X took about 44 pA from its comparator's input
       device and 11 pA from the switches' PMOS diffusions, against a budget
       of 5 pA, later 10 pA.
     - Serious
     - Input pair's n-well on its common source, and each switch PMOS in its
       own n-well on its node or its reference. The node-current bench gives
       28.2 pA at fast, 5.8 pA at tt and 1.7 pA at slow. Open at fast: a
       replica mirror in sg13_lv NMOS leaks nanoamperes at fast, and the
       input device's shape is at its minimum (Design failures, section 2.8).
     - nodecurrent bench, rows node_current_p and node_current_n at every
       corner (pending at fast), and the hold record at fast.
   * - F2
     - Converter runs stopped with a time step too small, the triangle at
       slow 11.4 us into its step run. The kit's PSP103 has no Newton
       limiting, and a long step across a decoder edge runs away.
     - Serious
     - Maximum step of 0.2 ns with Gear integration at the default
       tolerances in every converter run.
     - triangle, ripple and release benches at every corner in CI.
   * - F3
     - When S1 closes, node X first sees only the input plate's 9 fF behind
       10 kOhm, so the sensor pins take a differential spike of about 20 mV
       and the non-firing node rises past its threshold while RST is held.
     - Moderate
     - The triangle prints the largest pin disturbance and the margin from
       the non-firing node's return below V_REF to RST release, and the
       datasheet states the disturbance.
     - triangle bench, rst_release_margin row (at least 10 ns) at every
       corner.
   * - F4
     - The comparator's gain device was 40 um long, outside the model card's
       0.13 to 10 um range.
     - Moderate
     - A series stack of four 10 um devices.
     - comparator bench at every corner.
   * - F5
     - Block files opened with performance tables.
     - Minor
     - Figures live in the datasheet, and block files keep their banner and
       the comments that a designer needs.
     - Read in the block files.
   * - F6
     - Just before an event the sum of the nodes stands 1/k times one gap's
       drift from its settled value, so at 22 pA and events 7 us apart the
       window loses about 6 mV.
     - Serious
     - The plan limits the event spacing that keeps the window, and the node
       current is cut where the kit allows (F1).
     - Pending (model SNDR at fast with the measured currents).
   * - F7
     - After its first spurious event a held input keeps firing at a rate set
       by the leakage.
     - Serious
     - The hold record prints the first event and the rate after it. The
       complete remedy, a common-mode servo, lies beyond the specification.
     - hold record at fast, and pending (model hold at every corner).
   * - F8
     - At about 16 s per simulated microsecond with 261 devices the
       full-scale sweep alone took about 44 minutes, over CI's 30.
     - Serious
     - A decoder of 79 transistors, converter benches that find the window
       centre in one paused run instead of three resets and start from the
       operating point, and a comparator tail drawn as two fingers. CI took
       19.4 minutes and its benches 99 minutes (clean-clone CI run of
       d8076bc). The full-scale sweep is the recorded run make fullscale.
     - CI duration and the README's bench times.
   * - F9
     - RST was released about 7 ns after S1 closed at fast, while the
       non-firing node stays above its threshold for 4 to 7 ns.
     - Serious
     - A hold cell of one I_REF unit, held at 18 ns or more at every corner
       and at fast process with 1.08 V.
     - decoder bench (hold_ns rows) and the triangle's release margin.
   * - F10
     - The node-current row alone can pass while a centred held input
       chatters after about 150 us.
     - Moderate
     - The hold time and the event rate after it are recorded beside the
       row.
     - hold record at fast, and pending (model hold at every corner).
   * - F11
     - An event model of the loop gives 56 dB at 12 pA per node and a
       collapsed SNDR from about 16 pA, because the window closes near the
       peaks of a full-scale sine.
     - Serious
     - Node current cut as in F1 (still 28.2 pA at fast), and the window
       centred above 1.5 steps at tt.
     - Pending (model SNDR at fast with the measured currents).
