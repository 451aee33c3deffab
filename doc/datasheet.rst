==================
Seacross datasheet
==================

1. Description
==============

Seacross is a level-crossing ADC core for a slow differential sensor in IHP
SG13G2. Each input half drives a floating node X through 900 fF. A 100 fF
injection plate is shared with X at every event, after being precharged to V_L
on the half that fired and to V_H on the other, so both nodes step back by
about half an LSB and stay within a few millivolts of V_REF. Two
continuous-time comparators watch the nodes against V_REF, a self-timed
decoder sequences the switches, and the strobes EV_UP and EV_DN mark each
event. Every figure in this datasheet is from schematic simulation with
estimated wire and plate loads. No figure is extracted or from the model yet.
Figures marked CI come from the clean-clone CI run of commit 4fcc9e0, and the
recorded runs name their own commit (doc/records/).

2. Ports
========

The top netlist seacross has the ports listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VINP, VINN
     - input
     - sensor, 10 kOhm source per side, 0.6 V common mode
   * - VREF
     - input
     - comparator reference, 0.35 V
   * - VH, VL
     - input
     - step levels, V_M plus and minus 45 mV
   * - RESET_N
     - input
     - start-up reset, active low
   * - INC, DEC
     - output
     - comparator outputs
   * - EV_UP, EV_DN
     - output
     - event strobes, high from S1 opening to the comparator reset release
   * - VDD, VSS
     - supply
     - 1.08 V to 1.32 V

3. Operating conditions
=======================

The core is specified over the conditions below. The mid level V_M of V_H and
V_L sets where the window of X_P - X_N sits against the thresholds, and its
error against V_REF moves the window by 4 mV per mV.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - supply
     - 1.08 V to 1.32 V
   * - temperature
     - 0 C to 100 C
   * - V_REF
     - 0.35 V
   * - V_H - V_L
     - 90 mV
   * - V_M = (V_H + V_L)/2
     - 346.6 mV, within 0.5 mV of V_REF - 3.4 mV
   * - sensor source impedance
     - 10 kOhm per side

4. Performance
==============

The table gives each measured figure with its limit, the corners and the run
that made it. Three figures in one cell are tt / slow / fast.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt / slow / fast
     - Source
     - Run
   * - INC and DEC events on the 24-level triangle
     - 24 and 24
     - 24, 24 at every corner
     - schematic
     - triangle, CI
   * - code return after the triangle
     - 0
     - 0 / 0 / 0
     - schematic
     - triangle, CI
   * - injected step spread
     - 0.2 LSB
     - 0.0053 / 0.0055 / 0.0079 LSB
     - schematic
     - triangle, CI
   * - mean step at 20 mV/us
     - 10.0 to 11.2 mV
     - 10.93 / 10.98 / 10.89 mV
     - schematic
     - triangle, CI
   * - window of X_P - X_N
     - 1 to 2 steps
     - 1.61 / 1.71 / 1.40 steps (17.6 / 18.8 / 15.2 mV)
     - schematic
     - triangle, CI
   * - node gain g
     -
     - 0.82 / 0.83 / 0.80
     - schematic
     - triangle, CI
   * - full-scale code return and span
     - 0, 132 to 148 (tt)
     - 0 and 135 (tt)
     - schematic
     - make fullscale at 4dd1e26
   * - comparator delay at 10 mV overdrive
     - 80 ns
     - 44.5 / 57.8 / 39.7 ns
     - schematic
     - comparator, CI
   * - comparator trip on a 9 mV/us ramp
     - 80 ns (tt), 120 ns
     - 105.8 / 155.1 / 81.5 ns
     - schematic
     - comparator, CI
   * - comparator systematic offset
     - 0.3 mV
     - 0.004 / -0.021 / 0.011 mV
     - schematic
     - comparator, CI
   * - gate current out of INP into node X
     -
     - 8.4 / 2.2 / 44.2 pA
     - schematic
     - comparator, CI
   * - threshold-difference sigma, 30 samples
     - 2 mV
     - 1.52 mV (tt)
     - schematic
     - pair, CI
   * - events in 20 us of 25 MHz, 30 mV VDD ripple
     - 0
     - 0 / 0 / 0
     - schematic
     - ripple, CI
   * - static power, core alone
     - 15 uW
     - 7.04 uW (tt)
     - schematic
     - idle, CI
   * - bias current 20 us after a 1 us or 1 ms ramp
     - 100 nA
     - 203.6 / 133.7 / 393.5 nA
     - schematic
     - startup, CI
   * - start-up DEC events, then events for 20 us
     - at least 1, then 0
     - 7, 0 / 7, 0 / 7, 0
     - schematic
     - release, CI
   * - events after input steps of 1.5, 2.5 and 3.5 LSB
     - 1, 2 and 3
     - 1, 2 and 3 (slow)
     - schematic
     - make catchup at 1e92cf0
   * - current into each node X on a held input
     -
     - 59 pA (fast)
     - schematic
     - make hold at 1e92cf0
   * - first event on a held input, then event rate
     -
     - 58 us, then 516 per ms (fast)
     - schematic
     - make hold at 1e92cf0

The full-scale sweep takes 68 minutes and is not part of CI, so its rows
stand open in the sign-off although the recorded run meets them.

The plot below shows the triangle at tt from the CI run, drawn by
doc/plots/triangle_plot.py. The code includes the seven start-up DEC events
after RESET_N rises at 4 us. The spikes on the input and on X_P - X_N at each
event are real. When S1 closes, node X is light at high frequency, because
the bottom plates see the sensor only through 10 kOhm, so both X and the input
pins jump toward the plate level and settle while the comparators are still
held reset.

.. image:: plots/triangle_tt.png


5. Blocks
=========

The blocks are hand-written SPICE subcircuits in ip/, one a file. Their
figures come from their own testbenches in the CI run.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Key figures (schematic)
   * - csarray
     - nine 100 fF input units and a 94 fF injection unit a half, minimum
       transmission gates for S1 to S3, 12 devices
     - node gain 0.82 (tt), step fraction 0.09
   * - comparator
     - PMOS pair (27 um2 each), NMOS mirror, gain-limiting triode device,
       replica-biased second and third stages, two inverters, reset of
       stage1, stage2 and stage3, 21 devices
     - delay 44 / 58 / 40 ns, offset within 0.03 mV, 2.7 uA at tt
   * - bias
     - weak-inversion beta multiplier, rhigh and rppd, capacitive start-up
     - 204 / 134 / 394 nA
   * - decoder
     - 94 devices: NAND event latch, NOR direction latch, four biased delay
       cells, one precharge line per direction for both halves
     - loop 30 / 41 / 25 ns, gaps of 4.0 ns or more, strobe 54 / 69 / 47 ns

The loop figure runs from the rising comparator output to S1 closing. The
decoder draws 1.8 / 1.1 / 72 nA at rest and 331 / 242 / 526 fC per event
(decoder bench, CI).

6. Operation
============

6.1 Event
---------

A rising edge of INC or DEC starts an event and latches its direction. S1 opens
on both halves at once and RST resets both comparators. After the first gap,
PRE_UP or PRE_DN precharges the firing half's plate to V_L and the other to
V_H. After the second gap S1 closes, and RST is released 25 / 30 / 22 ns
later, after the non-firing node has settled below its threshold. A
comparator whose node is still past V_REF fires again after its own delay,
so the loop catches up with a fast input.

6.2 Start-up
------------

While RESET_N is low, S1 and PRE_UP are closed, so X_P sits at V_L and X_N at
V_H, and both comparators are held reset. After RESET_N rises, DEC fires a few
times (seven at every corner) until the nodes are inside a window. The logic
must ignore events for 5 us after RESET_N rises. RESET_N should rise once the
bias has settled. Released 1 us earlier, at 3 us after a 1 us supply ramp,
the window measured at slow grew from 1.71 to 1.96 steps.

7. Limitations
==============

The items below are known and listed as open in the sign-off.

* About 59 pA flows into each node X at fast (hold record), mostly the gate
  current of the input device, so a held input fires 58 us after it stopped
  at the centre of its window and then keeps firing in INC and DEC pairs.
* Up and down steps scale with the threshold of the comparator that fired, so
  a threshold difference makes the code walk on repeated full-scale cycles.
* The step grows with the input slope through the loop delay, so a slow rise
  and a fast fall of many levels can end off by a code.
* The comparator's trip on a 9 mV/us ramp is 106 ns at tt and 155 ns at slow,
  over the budget of 80 ns and 120 ns.
