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
       slope term is covered by model.event_time_error_ns and
       model_c3_code_walk.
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
     - model_reset_span and model_reset_return (a start from reset at
       -740 mV and a full sweep up and back). In the clean-clone CI run of
       7f85886 the span of 135 / 135 / 134 codes fits a 9-bit code, and the
       return misses by one at every corner (pending, see G4). The logic
       bench drives 141 up then 141 down strobes in both orders and
       saturates the code at both ends (logic.failures).
   * - R5
     - Static power exceeded 15 uW once a free-running 10 MHz logic was
       counted.
     - Serious
     - Core budget 9.6 uW, and the logic clock-gated but for a 4-bit
       prescaler.
     - idle bench, with the routed logic at transistor level and its clock
       running beside the core (idle.power_uw, with idle.core_uw and
       idle.logic_uw).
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
     - logic bench: 4000 bursts of strobes 40 ns apart at random phase to
       the clock (seed 1), with the synchronisers' first stage taking a bit
       that changed less than 2 ns before the edge at random as old or new.
       The planted binary counter (tests/faults/binary_event_counter.patch)
       fails it.
   * - R10
     - No noise budget. kT/C of about 49 uV a event at 100 C walks the zero
       by about 1 LSB over 50 000 events.
     - Moderate
     - Seeded per-event charge error in the model, stated as an estimate.
     - model_sndr_seeds (modelcases.sndr_seeds_min_db, the worst of ten
       noise seeds, printed beside modelcases.sndr_quiet_db). It will miss
       at fast until cmservo holds the node sum, as the SNDR at fast does
       (G1).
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
     - model_c1_code_walk (ten full-scale cycles with a 6 mV threshold
       difference, three times the 2 mV sigma of the threshold row), and
       seacross:spec:fullscale_code_return and the mismatch rows, both
       pending.
   * - C2
     - At fast, leakage of 5 to 30 pA brings a held node to its threshold in
       0.15 to 0.9 ms, inside the 6.5 ms timer range.
     - Serious
     - Holds. The node-current bench gives 20.9 pA into each node at fast
       on the extracted core (CI run of 6f16f71), down from 55 pA in the
       first converter (F1). Open until block cmservo holds X_P + X_N
       without moving X_P - X_N (G12).
     - hold record at fast, model_hold_events (8 ms at the window centre,
       longer than the timer range) at every corner, and cmservo (pending).
   * - C3
     - A slow rise and a fast fall use different overshoots v, so the steps
       differ by about 1.5 % and a repeated sawtooth walks the code.
     - Serious
     - Holds for the plan. Open: a fixed-charge injection or an
       interval-based correction is an architecture change.
     - model_c3_code_walk (a repeated full-scale sawtooth, 1 mV/us up and
       20 mV/us down).
   * - C4
     - A clock-gate enable taken from an unsynchronised strobe can go
       metastable and clock the synchronisers with a runt.
     - Serious
     - The enable must come from a two-flop wake-up synchroniser clocked
       continuously at 10 MHz.
     - seacross_logic: the event gate's enable is the wake-up
       synchroniser's output or registered signals of the clock's own
       domain. The logic bench's bursts reach the case where the wake-up
       and count synchronisers resolve one strobe on different edges
       (Design failures, section 6.1).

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
     - model.sndr_db at every corner with the measured node currents, and
       model_sndr_margin. Both will miss at fast until cmservo holds the node
       sum (G1).
   * - F7
     - After its first spurious event a held input keeps firing at a rate set
       by the leakage.
     - Serious
     - The hold record prints the first event and the rate after it. The
       complete remedy, a common-mode servo first placed beyond the
       specification, is now block cmservo (G12).
     - hold record at fast, model_hold_events at every corner (time to the
       first event and the rate after it), and cmservo (pending).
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
     - hold record at fast, and model_hold_events at every corner.
   * - F11
     - An event model of the loop gives 56 dB at 12 pA per node and a
       collapsed SNDR from about 16 pA, because the window closes near the
       peaks of a full-scale sine.
     - Serious
     - Node current cut as in F1 (20.7 pA at fast on the extracted core,
       clean-clone CI run of d8076bc), and the window centred above 1.5
       steps at tt.
     - model.sndr_db at every corner and model_sndr_margin, which will miss
       at fast until cmservo holds the node sum (G1), and tail_fast
       (pending).

3. Review of the drawn core
===========================

The drawn core was reviewed as netlists, layouts, benches and waveforms, its
clean-clone CI run was repeated, and an event model of the loop was run at
the measured node currents and windows. The revised leakage plan and then the
common-mode servo were each worked once more by hand, which gave G8 to G11
and G13 to G17. The model benches (model and modelcases) are command benches
run at tt, slow and fast in CI on the extracted core, and their rows cover
every corner unless a corner is named. Figures are the review's own unless a
run is named. The table gives each finding with its covering run, or the
pending item that will cover it (sum_step_bench for the node sum read per
event).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At the drawn core's 20.7 pA a node at fast, the event model gives a
       full-scale 1.1 kHz sine 8.6 dB with a 1.45-step window, 1.8 dB at 1.7
       steps, 51 dB at 1.75 and 1.8 steps, and 0.3 dB at 1.8 steps with
       25 pA. At 11.5 to 13 pA it gives 48 to 56 dB. The SNDR falls off a
       cliff, so centring the window buys no margin.
     - Serious
     - Comparator tail held near its tt current at fast (G8), and the node
       sum held by a common-mode servo (G12).
     - model.sndr_db at every corner, and model_sndr_margin
       (modelcases.sndr_leak150_db, node current raised by half), with the
       servo in the model. tail_fast (tailcurrent bench) and the servo's rows
       (cmservo, nodecurrent and leakage benches).
   * - G2
     - The node current grows as the node falls. With the nodes held 3 and
       6 mV below V_REF the extracted core takes 20.74 and 21.20 pA at
       fast, 4.456 and 4.544 pA at tt and 1.387 and 1.404 pA at slow, which
       is 0.154 nS, 29 pS and about 6 pS, or about 7, 37 and 190 ms on
       1.1 pF. X_P - X_N relaxes with it, so an input slower than about
       1.2 mV/ms at fast (0.23 mV/ms at tt) settles inside the window and
       never fires.
     - Serious
     - The model carries the measured conductance, and the datasheet gives
       the node time constant and the slowest tracked input at each corner.
       A common-mode servo cannot remove it, because it acts on X_P - X_N
       too. A thick-oxide
       input pair is the remedy beyond the specification's devices.
     - model_slow_excursion (modelcases.slow_code_return) and model_slow_sine
       (modelcases.sndr_slow_db) at every corner, with the servo in the model,
       and the differential node conductance with the servo working
       (nodecurrent.conductance_ps), which the datasheet turns into the
       slowest tracked input.
   * - G3
     - The replica of F11 copied the input device's gate current through a
       long NMOS diode and sank 1.9 nA, because an sg13_lv_nmos at zero gate
       voltage conducts 0.5 to 2.2 nA at fast.
     - Serious
     - No mirror on the node. Sinks are held beyond threshold in the off
       direction, first in a replica scheme (G9 to G11) and now in the
       common-mode servo (G12).
     - node_current_p and node_current_n (nodecurrent bench, net current
       with the servo working) at every corner.
   * - G4
     - The full-scale sweep at tt returns one code high. The node sum settles
       about 0.39 mV higher on rising sweeps than on falling ones, the mean
       steps part by 0.37 %, and 134 down steps lose about 6 mV. A triangle
       hides it, because the offset takes about ten events to build. The
       recorded runs agree (make fullscale at b44393c, code return 1, and
       0.37 % after the halves were balanced in bfefb24, Design failures,
       section 4.7).
     - Serious (locked row)
     - A short bench on the extracted core reads the change of the node sum
       per up and per down event through the decoder, and the array is then
       mended to make them equal. Two recorded attempts that balanced the
       halves' gain and share ratio did not close it.
     - sum_step_bench (pending), then seacross:spec:fullscale_code_return
       (pending, recorded run make fullscale). The model's
       model_reset_return gives the same return of one at every corner from
       the halves' share ratios, which the array bench's two shares put
       0.26 % apart (pending).
   * - G5
     - Untrimmed, the code walks on most parts. The mismatch triangle (make
       mismatch at fabe8c5) parts the up and down steps by up to 7.6 %
       (case C1) and gives windows of 1.0 to 2.06 steps, so 9 of 30 samples
       keep exact counts.
     - Serious (product)
     - The start-up offset calibration, which the specification leaves to
       later work, is planned first beyond it.
     - mismatch_dec_events, mismatch_code_return and mismatch_window_steps
       (pending, recorded run make mismatch), and model_c1_code_walk.
   * - G6
     - A triangle corner takes 12.2 minutes against a budget of 10, and the
       model's own transistor triangle adds about 12 minutes a corner.
     - Moderate
     - CI is held within 45 minutes on 8 cores, aiming at 30, and the README
       keeps the time of every bench.
     - triangle_run_time (pending), CI duration and the README's bench
       table.
   * - G7
     - A node current that depends on the node's voltage pulls X_P - X_N
       towards the window centre between events, so slow inputs stop firing.
       No row saw it, because the triangle runs at 20 mV/us and the SNDR row
       at 1.1 kHz.
     - Serious
     - A model case of 10 LSB up at 0.2 LSB/ms and back at 20 mV/us at every
       corner, whose code must return, with the measured conductance in the
       model.
     - model_slow_excursion at every corner, which will miss until cmservo
       holds the node sum, and model_slow_sine.
   * - G8
     - The drawn core runs each input device at about 2.1 uA at fast against
       1.1 uA at tt, and the gate current follows the device current. The
       plan's floor of about 21 pA holds only at 2.1 uA, while at 1.1 uA the
       node takes about 10 to 13 pA.
     - Serious
     - The comparator tail at fast is held within 1.2 times its tt value
       (delay near 56 ns at fast, inside 80 ns) before the servo is sized.
     - tail_fast (tailcurrent bench, at most 2.72 uA at fast), and the
       open-loop node current of the leakage bench.
   * - G9
     - A subthreshold PMOS sink whose source is the node changes its current
       by e per thermal voltage, about 0.6 nS at 19 pA. Each node is then
       tied through about 2 GOhm to a fixed level, with a time constant of
       about 1.8 ms at fast, and inputs slower than about 5 mV/ms give no
       event.
     - Serious
     - The nodes sit on the sinks' drains, with NMOS sinks to a common
       source node held about 0.15 to 0.2 V above their gate. The rule
       carries over to cmservo's sinks (G12).
     - model_slow_excursion, and the nodecurrent bench's differential
       conductance with the servo working.
   * - G10
     - In the servo as first written the node sat on the diode side of a
       copied first stage, which is non-inverting to the output. A rise of
       the sensed level raised the sinks' gate and turned a source-side PMOS
       sink further off, so the loop latched with the sinks off or fully on.
     - Serious
     - A sink whose current rises with its gate, or an added inversion, and
       an .ac run of the loop at every corner with a phase-margin row.
     - servo_phase_margin (cmservo bench, .ac run with the loop opened at
       the sinks' gates around the settled state) at every corner.
   * - G11
     - With the replica's set point at V_REF while the nodes rest about 4 mV
       lower, the replica stage's offset and the sinks' mismatch left about
       3.7 pA mean and 2.2 pA sigma at fast, not 2 pA. The two node sinks
       differed by about 0.9 pA sigma, which walks a held input by one code
       every 11 ms.
     - Moderate
     - Set point at the nodes' resting level or budgeted, offset budgeted,
       large sinks, and a mismatch limit on the difference of the two node
       currents at fast (0.5 pA). Carried over to cmservo (G12, G14).
     - servo_sum_error (cmservo bench), node_offset at every corner and
       node_offset_mismatch and servo_sum_sigma over mismatch (nodecurrent
       bench), which stand in for the difference of the node currents.
   * - G12
     - An event model of slow excursions (10 LSB up at 0.2 LSB/ms, back at
       20 mV/us, measured node time constants) gave code returns of +2, +5,
       -3 and -9 at a common inflow of 0.5, 1, 1.4 and 4.5 pA, with 80 to
       900 chattering events where 10 were due, and no event at all with
       2 pA of outflow. The events are the sum's only restoring force, so a
       replica cancellation, whose residue has either sign, cannot fix it.
     - Serious
     - Block cmservo holds the node sum at V_H + V_L with equal drain-side
       sinks on both nodes, and the replica scheme (leakcomp) is dropped.
       G9 to G11 carry over to cmservo's sinks, loop sign and node
       difference.
     - model_slow_excursion and model_hold_events at every corner with the
       servo in the model, the servo's rows, and the hold record (pending,
       not rerun yet).
   * - G13
     - The sinks' gate must move by 0.15 to 0.3 V between slow-cold and
       fast-hot, so a proportional loop with a gain of about 0.7 (a 100 Hz
       crossing) leaves the sum 100 to 200 mV off, and a gain that holds
       1 mV needs microamperes in the amplifier.
     - Serious
     - An integrating amplifier with a zero, so the sum's static error is
       the offset of its sense alone. A resistor for the zero would need
       hundreds of megaohms (Design failures, section 7.1), so the
       proportional path drives the sinks' gates through two gain stages and
       a small integrator trims their level.
     - servo_sum_error (cmservo bench) at every corner, which also prints
       the sinks' gate and source levels at each corner.
   * - G14
     - X_P - X_N settles at the sinks' difference current over the node
       conductance, their relative mismatch times about 135, 154 and 235 mV
       at fast, tt and slow. A sink threshold mismatch of 1 mV (3.3 %) gives
       7.7 mV at slow, past the half window, so a held input fires and
       walks.
     - Serious
     - Sink mismatch near 0.2 mV of threshold, by size, by swapping the
       sinks between the nodes faster than the node's time constant, or by
       trim.
     - node_offset at every corner and node_offset_mismatch at tt and slow
       (nodecurrent bench). The sinks are matched by size only, which the
       mismatch row shows to be far from enough (pending).
   * - G15
     - Every sense of the sum has a cost. Devices on X_P and X_N need about
       26 um2 each for 1 mV sigma of the sum and add conductance. A V_M
       reference without degeneration reads about 3 mV low during each event
       spike and 40 to 50 mV low in reset. The comparators' tails carry
       their pairs' mean threshold and about 0.8 mV of the sum per 1 % of
       tail mismatch. An NMOS gate on X leaks out of the node, which at slow
       can cancel the only upward force.
     - Serious
     - One sense is chosen and its offset budgeted at 1 mV sigma of the sum
       with its load. Devices on X stay PMOS, and a row holds the net inflow
       positive at slow-cold over mismatch. As built the sense is four pairs
       crossed between the nodes and V_H and V_L, which balance exactly at
       the sum V_H + V_L whatever X_P - X_N is, and its devices on X are
       NMOS, so that its loads can be PMOS, which keep their gain at fast
       (Design failures, section 7.2). With its sinks at their floor the
       servo took 0.06 pA out of each node at tt and 0.3 pA at fast, against
       an inflow of 4.5 and 20.7 pA (a run outside CI, on the bias before
       tail_fast).
     - servo_sum_error and servo_sum_sigma, node_offset_mismatch, and
       node_inflow_p and node_inflow_n (leakage bench at slow over
       mismatch).
   * - G16
     - While RESET_N is low the nodes are driven and the loop is open, so the
       sinks' gate follows the sense error to a rail. At release a
       0.15/10 um sink at the rail takes about 0.3 uA, both nodes fall about
       0.3 mV/ns and pass V_REF before the start-up events end, and the
       inflow restores the sum at only about 2.5 mV/ms at slow.
     - Serious
     - The sinks' gate is clamped with the sinks off while RESET_N is low and
       until the bias runs, the sink's largest current is capped at a few
       times the fast inflow, the integrator has anti-windup, and the loop
       acquires from above.
     - The clamp pulls the sinks' gates to VSS while RESET_N is low, and the
       proportional path limits their largest current. The release bench
       runs the converter with the servo from RESET_N, and the integrator's
       range is bounded by its own supply. A separate acquisition row is not
       built yet (pending).
   * - G17
     - A loop time constant of 1.6 ms at fast and about 24 ms at slow needs
       6 to 95 ms of settling, hundreds of hours of converter simulation at
       18 s per simulated microsecond.
     - Moderate
     - A bench of the arrays, comparators and cmservo with no events and no
       step cap, an .ac run at each corner, the release burst in the
       start-up bench, and the long settling in the model.
     - The cmservo bench (20 ms with no events, then its .ac run) at every
       corner, the release bench, and the servo in the model.
