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
that made it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt / slow / fast
     - Source
     - Run
   * - INC and DEC events on the 24-level triangle
     - 24 and 24
     - 24, 24 / not measured / 24, 24
     - schematic
     - triangle, CI of 9e18405
   * - code return after the triangle
     - 0
     - 0 / not measured / 0
     - schematic
     - triangle, CI of 9e18405
   * - injected step spread
     - 0.2 LSB
     - 0.0055 / not measured / 0.0061 LSB
     - schematic
     - triangle, CI of 9e18405
   * - mean step at 20 mV/us
     - 10.0 to 11.2 mV
     - 10.95 / not measured / 10.91 mV
     - schematic
     - triangle, CI of 9e18405
   * - window of X_P - X_N
     - 1 to 2 steps
     - 1.64 / not measured / 1.42 steps
     - schematic
     - triangle, CI of 9e18405
   * - node gain g
     -
     - 0.82 / not measured / 0.80
     - schematic
     - triangle, CI of 9e18405
   * - comparator delay at 10 mV overdrive
     - 80 ns
     - 44.5 / 57.8 / 39.7 ns
     - schematic
     - comparator, CI of 9e18405
   * - comparator trip on a 9 mV/us ramp
     - 80 ns (tt), 120 ns
     - 105.8 / 155.2 / 81.6 ns
     - schematic
     - comparator, CI of 9e18405
   * - comparator systematic offset
     - 0.3 mV
     - 0.004 / -0.021 / 0.010 mV
     - schematic
     - comparator, CI of 9e18405
   * - gate current out of INP into node X
     - 5 pA (plan)
     - 8.4 / 2.2 / 44.2 pA
     - schematic
     - comparator, CI of 9e18405
   * - threshold-difference sigma, 30 samples
     - 2 mV
     - 1.66 mV (tt)
     - schematic
     - pair, CI of 9e18405
   * - events in 20 us of 25 MHz, 30 mV VDD ripple
     - 0
     - 0 / 0 / 0
     - schematic
     - ripple, CI of 9e18405
   * - static power, core alone
     - 15 uW
     - 6.99 uW (tt)
     - schematic
     - idle, CI of 9e18405
   * - bias current 20 us after a 1 us or 1 ms ramp
     - 100 nA
     - 203.6 / 133.7 / 393.5 nA
     - schematic
     - startup, CI of ae4e16f
   * - start-up DEC events, then events for 20 us
     - at least 1, then 0
     - 7, 0 / 7, 0 / 7, 0
     - schematic
     - release, CI of ae4e16f

The triangle run at slow stopped in ngspice with a time step too small, so
its figures are missing. The full-scale sweep did not finish within its
30-minute limit. Both stand open in the sign-off.

The plot below shows the triangle at tt from the same CI run, drawn by
doc/plots/triangle_plot.py. The code includes the seven start-up DEC events
after RESET_N rises at 4 us. The spikes on the input and on X_P - X_N at each
event are real. When S1 closes, node X is light at high frequency, because
the bottom plates see the sensor only through 10 kOhm, so both X and the input
pins jump toward the plate level and settle with a 10 ns time constant while
the comparators are still held reset.

.. image:: plots/triangle_tt.png


5. Blocks
=========

The blocks are hand-written SPICE subcircuits in ip/, one a file. Their
figures come from their own testbenches at each corner.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Key figures (schematic)
   * - csarray
     - nine 100 fF input units and a 94 fF injection unit a half, minimum
       transmission gates for S1 to S3
     - node gain 0.83, step fraction 0.09
   * - comparator
     - PMOS pair (27 um2 each), NMOS mirror, gain-limiting triode device,
       replica-biased second and third stages, two inverters, reset
     - delay 44 / 58 / 40 ns, offset within 0.03 mV, 2.7 uA at tt
   * - bias
     - weak-inversion beta multiplier, rhigh and rppd, capacitive start-up
     - 204 / 134 / 394 nA, 396 nA drawn at tt
   * - decoder
     - 198 transistors, event latch, direction latch, four current-starved
       delay cells, break-before-make switch drivers
     - loop 31 / 39 / 25 ns, gaps over 4.6 ns, strobe 64 / 73 / 53 ns

The three figures in a cell are tt, slow and fast, from the comparator,
startup and decoder benches of the sign-off run named in section 4.

6. Operation
============

6.1 Event
---------

A rising edge of INC or DEC starts an event and latches its direction. S1 opens
on both halves at once and RST resets both comparators. After the first gap,
the firing half's plate is precharged to V_L and the other to V_H. After the
second gap S1 closes, and RST is released about 35 ns later. A comparator whose
node is still past V_REF fires again after its own delay, so the loop catches
up with a fast input.

6.2 Start-up
------------

While RESET_N is low, S1, S2P and S3N are closed, so X_P sits at V_L and X_N at
V_H, and both comparators are held reset. After RESET_N rises, DEC fires a few
times (seven at tt) until the nodes are inside a window. The logic must ignore
events for 5 us after RESET_N rises.

7. Limitations
==============

The items below are known and listed as open in the sign-off.

* The gate current into each node X is 8 pA at tt and 44 pA at fast, far above
  the 5 pA budget, so a held input drifts toward an event.
* Up and down steps scale with the threshold of the comparator that fired, so
  a threshold difference makes the code walk on repeated full-scale cycles.
* The step grows with the input slope through the loop delay, so a slow rise
  and a fast fall of many levels can end off by a code.
* The comparator's trip on a 9 mV/us ramp is 106 ns at tt and 155 ns at slow,
  over the budget of 80 ns and 120 ns.
