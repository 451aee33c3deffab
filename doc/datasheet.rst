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
event. A common-mode servo holds the sum of the two nodes at V_H + V_L
against the gate current that flows into them (section 7.3). The counter and timer logic, on the kit's standard cells, turns the
strobes into an up/down code and the interval between records (section
7.5). The charge-sharing array and the comparators are drawn, and every
converter and comparator figure below comes from their extracted netlists
(capacitance only), with the bias, the servo and the decoder as schematics
with estimated wire loads. The model figures of section 8 come from the
real-number model with the parameters of the block benches at the same
corner. Figures marked CI come from the clean-clone CI run of commit 411566a,
and the recorded runs name their own commit (doc/records/).

2. Ports
========

The top netlist seacross of the core has the ports listed below; those of
the counter and timer are in section 7.5.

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
     - 346.7 mV, within 0.5 mV of V_REF - 3.3 mV
   * - sensor source impedance
     - 10 kOhm per side

4. Performance
==============

The table gives each measured figure with its limit, the corners and the run
that made it. Three figures in one cell are tt / slow / fast. Extracted means
the array and the comparators from their layouts, the rest schematic.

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
     - extracted
     - triangle, CI
   * - code return after the triangle
     - 0
     - 0 / 0 / 0
     - extracted
     - triangle, CI
   * - injected step spread
     - 0.2 LSB
     - 0.0062 / 0.0122 / 0.0065 LSB
     - extracted
     - triangle, CI
   * - mean step at 20 mV/us
     - 10.0 to 11.2 mV
     - 10.95 / 10.87 / 11.09 mV
     - extracted
     - triangle, CI
   * - mean up and down steps at 20 mV/us
     -
     - 10.945 and 10.963 / 10.858 and 10.882 / 11.079 and 11.094 mV
     - extracted
     - triangle, CI
   * - window of X_P - X_N
     - 1 to 2 steps
     - 1.65 / 1.65 / 1.70 steps (18.1 / 18.0 / 18.9 mV)
     - extracted
     - triangle, CI
   * - node gain g
     -
     - 0.76 / 0.77 / 0.74
     - extracted
     - triangle, CI
   * - largest differential disturbance on the sensor pins in an event
     -
     - 18.6 / 13.2 / 19.2 mV
     - extracted
     - triangle, CI
   * - RST release after the non-firing node returns below V_REF
     - at least 10 ns
     - 25.7 / 24.8 / 40.3 ns
     - extracted
     - triangle, CI
   * - full-scale code return and span
     - 0, 132 to 148 (tt)
     - 1 (not met) and 135 (tt)
     - extracted
     - make fullscale at b44393c
   * - comparator delay at 10 mV overdrive
     - 80 ns
     - 44.2 / 49.6 / 48.8 ns
     - extracted
     - comparator, CI
   * - comparator trip on a 9 mV/us ramp
     - 80 ns (tt), 120 ns
     - 106.9 / 118.7 / 115.7 ns (not met at tt)
     - extracted
     - comparator, CI
   * - comparator systematic offset
     - 0.3 mV
     - 0.002 / 0.006 / -0.002 mV
     - extracted
     - comparator, CI
   * - threshold-difference sigma, 30 samples
     - 2 mV
     - 1.47 mV (tt)
     - extracted
     - pair, CI
   * - net current into each node X, servo working, nodes tied together
     - 10 pA
     - 0.002 / 0.002 / 0.002 pA
     - extracted
     - nodecurrent, CI
   * - difference of the two nodes' net currents, servo working
     - within 0.5 pA
     - 0.004 / 0.004 / 0.003 pA
     - extracted
     - nodecurrent, CI
   * - current into each node X with the servo's sinks at their floor
     -
     - 4.59 / 1.64 / 14.34 pA
     - extracted
     - leakage, CI
   * - node sum less V_H + V_L, settled with no events
     - within 1 mV
     - 0.23 / 0.32 / 0.18 mV
     - extracted
     - cmservo, CI
   * - phase margin of the node-sum servo, and its unity crossing
     - at least 60 degrees
     - 79.5 / 82.4 / 69.7 degrees at 5.6 / 2.7 / 11.0 kHz
     - extracted
     - cmservo, CI
   * - comparator tail current
     - at most 2.72 uA at fast
     - 2.15 uA at fast (2.27 and 2.16 uA at tt and slow, runs outside CI)
     - schematic
     - tailcurrent, CI
   * - events in 20 us of 25 MHz, 30 mV VDD ripple
     - 0
     - 0 / 0 / 0
     - extracted
     - ripple, CI
   * - static power of the whole IP, logic clocked at 10 MHz, no events
     - 15 uW
     - 12.76 uW (tt)
     - core extracted, logic routed
     - idle, CI
   * - static power, core alone and logic alone
     -
     - 7.82 and 4.93 uW (tt)
     - core extracted, logic routed
     - idle, CI
   * - failed checks of the counter and timer's testbench
     - 0
     - 0 in 5890 records
     - RTL
     - logic, CI
   * - unknown outputs after reset
     - 0
     - 0 on the RTL and on the routed netlist
     - RTL and routed netlist
     - logic, CI
   * - setup and hold slack of the logic, 5 % derate
     - at least 0
     - setup 18.870 / 19.552 ns, hold 0.207 / 0.088 ns (slow / fast)
     - routed
     - flow, CI
   * - violations after detailed routing
     - 0
     - 0
     - routed
     - flow, CI
   * - bias current 20 us after a 1 us or 1 ms ramp
     - 100 nA
     - 206.7 / 195.6 / 198.4 nA
     - schematic
     - startup, CI
   * - bias settling after a 1 us ramp
     - 20 us
     - 3.1 / 3.4 / 2.4 us
     - schematic
     - startup, CI
   * - start-up DEC events, then events from 5 to 25 us
     - at least 1, then 0
     - 7, 0 / 8, 0 / 8, 0
     - extracted
     - release, CI
   * - events after input steps of 1.5, 2.5 and 3.5 LSB
     - 1, 2 and 3
     - 1, 2 and 3 (slow)
     - extracted
     - make catchup at 8d9b684

The full-scale sweep takes over an hour and is not part of CI. Its recorded
run returns one code high, because its mean down step is 0.45 % larger than
its mean up step. The sum of the nodes settles higher on rising sweeps than
on falling ones, and it takes about 11 events to do so, which is why the
24-level triangle shows a smaller split (Design failures, section 4.7).

Each event kicks the sensor pins by the largest disturbance in the table, a
differential spike that settles with a time constant of about 2 ns. When S1
closes, node X is light at high frequency, because the input plates see the
sensor only through 10 kOhm, so both X and the pins jump toward the plate
level and settle while the comparators are still held reset. The plot below
shows an earlier triangle at tt (schematic, CI run of commit 4fcc9e0), drawn
by doc/plots/triangle_plot.py. The code includes the seven start-up DEC
events after RESET_N rises at 4 us.

.. image:: plots/triangle_tt.png

5. Drawn blocks
===============

The array and the comparator are drawn by KLayout scripts in layout/ from the
kit's PCells, with their own wiring. Each has an analog sign-off
configuration of its own (signoff/csarray.toml, signoff/comparator.toml),
which passes the kit's DRC with no error and matches its schematic in LVS.
The table gives the figures of the clean-clone CI run of commit 411566a.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Extracted wiring
     - Matching
     - Block row
   * - csarray
     - 7783 um2
     - 211 fF
     - twenty MIM units in rows P N N P, centroids of both halves at the
       array centre, a ring of 22 dummies on VSS; each PMOS half in its own
       n-well; both halves wired alike, with trim stubs on XN and plate P so
       that their share ratio and node gain match within 0.014 %
     - held LSB 10.64 / 10.55 / 10.75 mV (limit 10.0 to 11.2 mV)
   * - comparator
     - 1501 um2 (53.4 x 28.1 um)
     - 78 fF
     - input pair as one ten-finger device, dummy A A B B B B A A dummy, in an
       n-well on the common source; mirror pair d A B B A d; tail as two
       12.25 um fingers, matched to nothing
     - delay 44.9 / 58.1 / 39.6 ns at 10 mV overdrive (limit 80 ns)

.. image:: plots/csarray_layout.png

.. image:: plots/comparator_layout.png

6. Blocks
=========

The blocks are hand-written SPICE subcircuits in ip/, one a file.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Key figures
   * - csarray
     - nine 100 fF input units and a 90 fF injection unit a half, minimum
       transmission gates for S1 to S3, 12 devices
     - node gain 0.76 (tt) with the servo's load, share ratio about 0.08
   * - comparator
     - PMOS pair (27 um2 each), NMOS mirror, a gain-limiting stack of four
       10 um devices, replica-biased second and third stages, two inverters,
       reset of stage1, stage2 and stage3, 24 devices
     - delay 44 / 50 / 49 ns, offset within 0.01 mV, 2.9 uA at tt
   * - bias
     - threshold-referenced: a follower holds an rhigh and rppd string at the
       gate voltage of the unit that defines VBN; capacitive start-up that
       lifts the follower's gate; VBN's unit fed 1.2 times VBP's
     - comparator tail 2.15 uA at fast (CI), 2.27 and 2.16 uA at tt and slow
   * - cmservo
     - four NMOS pairs crossed between each node and V_L and V_H; two gain
       stages on cross-coupled PMOS loads onto the sinks' gates; an
       integrator that trims the gates' level; a source level of a PMOS
       diode less an NMOS threshold; four 0.15/10 um NMOS in series as each
       node's sink, the node on its drain; 47 devices and a 1 pF MIM
     - 0.29 / 0.21 / 0.37 uA; sum error 0.23 / 0.32 / 0.18 mV
   * - decoder
     - 94 devices: NAND event latch, NOR direction latch, four biased delay
       cells, one precharge line per direction for both halves
     - loop 32 / 36 / 46 ns, gaps of 6.0 ns or more, strobe 61 / 65 / 90 ns

The loop figure runs from the rising comparator output to S1 closing (decoder
bench, CI). At fast process, 100 C and 1.08 V its precharge is 17.9 ns, its
RST hold 32.3 ns and its strobe 66.1 ns. Since the bias holds its current
near the typical value at every corner, fast process at 1.32 V gives the
longest strobe, because the delay cells' ramps start at VDD.

7. Operation
============

7.1 Event
---------

A rising edge of INC or DEC starts an event and latches its direction. S1 opens
on both halves at once and RST resets both comparators. After the first gap,
PRE_UP or PRE_DN precharges the firing half's plate to V_L and the other to
V_H. After the second gap S1 closes, and RST is released 32 / 40 / 26 ns
later, after the non-firing node has settled below its threshold. A
comparator whose node is still past V_REF fires again after its own delay,
so the loop catches up with a fast input.

Because the window is wider than a step (W steps, section 4), the code is
hysteretic: the code of a held input depends on the direction of its last
event. An excursion that crosses a level and comes back returns one code away
from its start if it started more than (1 - W/2) step from its window's
centre, on the side it moved towards; an excursion from a window's centre
returns exactly.

7.2 Start-up
------------

While RESET_N is low, S1 and PRE_UP are closed, so X_P sits at V_L and X_N at
V_H, and both comparators are held reset. After RESET_N rises, DEC fires a few
times (seven at tt, eight at slow and fast) until the nodes are inside a window. The logic
must ignore events for 5 us after RESET_N rises. RESET_N should rise once the
bias has settled. Released 1 us earlier, at 3 us after a 1 us supply ramp,
the window measured at slow grew from 1.71 to 1.96 steps. The triangle and
ripple benches start from the operating point with the supply up and release
RESET_N after 0.5 us, the settled case, and V_M is set for that case.

7.3 Node sum and held input
---------------------------

Gate current of the comparators' input devices and of the switches flows into
both nodes X, 4.6 / 1.6 / 14.3 pA each at tt / slow / fast (leakage bench,
CI), and nothing but the events would pull their sum back. Block cmservo
holds the sum at V_H + V_L, the level at which the events also hold it, and
sinks an equal current from both nodes, so X_P - X_N is untouched. Four NMOS
pairs compare each node with V_L and with V_H. A pair whose inputs stand
45 mV apart is odd about that point, so their summed currents balance at
exactly X_P + X_N = V_H + V_L whatever X_P - X_N is. Two gain stages on
cross-coupled PMOS loads drive the sinks' gates at the level of an NMOS
diode, which follows the level the sinks need over the corners, and an
integrator trims that level, so the sum's static error is the offsets of the
sense and of the integrator. Each node is the drain of its sink, four
0.15/10 um NMOS in series whose sources sit at about 0.15 V, so the sink adds
no conductance of its own to the node. While RESET_N is low the sinks' gates
are held at VSS, and after the release the loop acquires from above.

The table gives the servo's figures (cmservo, nodecurrent and tailcurrent
benches, CI). The loop is opened at the sinks' gates around its settled
state for the .ac run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt / slow / fast
   * - node sum less V_H + V_L, settled
     - 0.23 / 0.32 / 0.18 mV
   * - sinks' gate and source levels
     - 0.160 and 0.148 / 0.218 and 0.128 / 0.060 and 0.173 V
   * - phase margin and unity crossing
     - 79.5 / 82.4 / 69.7 degrees at 5.6 / 2.7 / 11.0 kHz
   * - supply current of the servo
     - 294 / 212 / 369 nA
   * - difference of the nodes' net currents
     - 0.004 / 0.004 / 0.003 pA
   * - node conductance with the servo working
     - 41 / 1.1 / 183 pS

With the sum held, a held input no longer fires: the model holds the input
8 ms at the window centre with no event at any corner (section 8.2). What is
left is the difference of the two nodes' net currents, which X_P - X_N settles
at over the node conductance. Over mismatch the two sinks, about 6 um2 each,
differ by far more than the servo can stand: X_P - X_N settles anywhere from
-15 to +23 mV at tt and -16 to +19 mV at slow over the mismatch samples that
ran (nodecurrent bench, 30 samples each, CI), past the half window, so an
untrimmed part's held input fires and walks (section 9). The node
conductance at slow is at the edge of what the bench resolves.

7.4 Mismatch
------------

The threshold difference of the two comparators (sigma 1.6 mV) parts the up
and down steps, because each step is k times the level difference plus twice
the distance from the firing threshold to half the sum of the nodes. The
30-sample mismatch triangle at tt (make mismatch at commit fabe8c5,
extracted, doc/records/mismatch_triangle.txt) gives the figures below. Every
sample has 24 INC events, and nine of the thirty also meet the DEC count, the
code return and the window, which is the untrimmed yield.

.. list-table::
   :header-rows: 1

   * - Figure
     - Over 30 samples
   * - INC events on the rising half
     - 24 in every sample
   * - DEC events on the falling half
     - 22 to 25, 24 in 9 samples
   * - code return
     - -1 to 2, 0 in 9 samples
   * - window
     - 1.003 to 2.056 steps, 2 samples above 2
   * - mean down step over mean up step, less one
     - -6.7 % to +7.6 %
   * - untrimmed yield (24 and 24 events, code return 0, window 1 to 2 steps)
     - 9 of 30

7.5 Counter and timer
---------------------

The counter and timer seacross_logic (rtl/) turns the strobes into an
up/down code and the interval between records. Each strobe clocks its own
3-bit Gray counter, so two events of one direction inside one clock period
are both counted. The counts cross into the 10 MHz domain through two-flop
synchronisers, and each clock adds the up count's change and subtracts the
down count's change, so both directions are applied in the same clock. The
code saturates at 255 and -256. The logic ignores events for 5 us after
rst_n rises (50 clock periods), which covers the converter's start-up DEC
events. It has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - timer clock, 10 MHz
   * - rst_n
     - input
     - reset, active low, asserted at once and released on the clock
   * - ev_up, ev_dn
     - input
     - EV_UP and EV_DN of the core
   * - code[8:0]
     - output
     - code after the last record, two's complement
   * - interval[15:0]
     - output
     - clock periods from the previous record to this one, 1 to 65 535
   * - valid
     - output
     - high for one clock period with each record
   * - inc, dec
     - output
     - the record holds at least one up (down) event, high with valid

A record is made on the clock in which a count's change reaches the event
domain, 4 to 6 clock periods after the strobe with the event gate closed and
2 to 4 with it already open. A record may hold events of
both directions, and then inc and dec are both high and the code moves by
their difference. When 65 535 periods pass with no event, an overflow record
with neither inc nor dec is made, so the intervals always add up to the time
since the end of the hold.

Only a 4-bit prescaler and two synchronisers (reset and wake-up) run on every
clock. The upper twelve timer bits are clocked through a kit clock gate
(sg13g2_lgcp_1) on the prescaler's carry, and the synchronisers of the
counts, the code and the output registers through a second gate that is open
only while a count is pending, while valid is high, at an overflow and
during the hold. A count is pending while it differs from the count last
taken, and that asynchronous compare reaches the gate only through a
two-flop wake-up synchroniser clocked on every clock, so no strobe or Gray
bit drives the gate's enable directly.

The logic is checked by a Verilator testbench whose strobes come from the
real-number model of section 8, run with one fixed set of parameters taken
from the model bench's triangle at tt, so the testbench needs no analog run.
It drives a 1.1 kHz sine, 141 up events then 141 down events in both
orders, saturation at both ends, 4000 bursts of strobes 40 ns apart at a
seeded random phase and an interval overflow, and checks every record's
code, interval, inc and dec against its own count. The synchronisers'
aperture is modelled in simulation only: a bit that changed less than 2 ns
before a clock edge is taken at random as old or new. An Icarus test starts
from unknown inputs and flops and checks that no output is unknown from the
end of reset, on the RTL and on the routed netlist with the kit's cell
models.

The stock OpenROAD flow places and routes the logic on sg13g2_stdcell at
35 % utilisation and times it at the slow and fast corners with a 5 % early
and late derate. The 10 MHz clock and the two strobes, as 40 ns clocks, are
timed on their own, and the Gray counts reach the 10 MHz domain within a
20 ns maximum delay. The clock tree is built of sg13g2_buf_1, and the eight
flops and two clock gates on the free-running clock hang from three of them
with no delay buffers, so that little toggles when the logic is idle; hold
repair added six delay cells on data paths for the skew that this leaves. The flow's report, from the CI run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cells, of which flops
     - 407, 73 (two sg13g2_lgcp_1 clock gates)
   * - cell area
     - 6942 um2
   * - core area
     - 17845 um2
   * - power at typical, the flow's estimate
     - 48.8 uW: 37.5 sequential, 10.1 clock tree and 1.2 combinational, of which 0.11 leakage

The flow's power is a vectorless estimate that toggles every clock at its
defined rate, the strobes at 25 MHz and both clock gates open, so it is the
logic's power while events arrive every 40 ns, not its idle power. The idle
figure of section 4 is the routed netlist simulated at transistor level with
the kit's cell netlists (4432 devices) at tt, with the 10 MHz clock running
and no events, over one prescaler period after the hold; the clock's buffer
runs from a supply of its own and its power is not in the figure.

8. Model
========

8.1 Equations
-------------

The real-number model (model/seacross_model.sv) follows the plan's equations
with the parameters that the block benches give at the same corner. Each
node moves with its half of the sensor input by g, or by g / (1 - k) while
S1 is open, and by its own current I(x) less the servo's sink current
i_s over its capacitance C_X. The servo takes the mean of the two nodes'
currents plus w C e / 2, where e is the node sum less V_H + V_L and the
servo's measured offset, and w is 2 pi times its measured unity crossing, so
the sum returns to its set level at the loop's rate; i_s never goes below
zero or above four times the larger node current, and it is zero while
RESET_N is low. The measured difference of the nodes' net currents is added
to node P and taken from node N, half each. A
comparator fires a delay after its node crosses its threshold, and the delay
is read from the measured trip times on ramps of the node's slope at the
crossing. The decoder opens S1, precharges the plates and closes S1 at the
delays measured for that direction, and at S1 closing each node becomes
x + k (a - x) + delta at the node voltage of that moment, so the step
carries the input's movement since the crossing. A node still past its
threshold when RST falls fires after the delay measured for that overdrive.
Each share adds a seeded Gaussian charge error to each node. Two command
benches run the model (benches/model.py). Each runs the block benches through
the corner's header and the extracted cells, writes the parameters and runs
the model in Verilator. The model bench also runs the transistor triangle and
the specification's sines, and modelcases runs the plan review's long cases.
The table lists where each parameter comes from.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Bench and figures
   * - thresholds T_INC, T_DEC
     - comparator (offset_mv), V_REF from the corner
   * - trip delay against node slope
     - comparator, ramps of 1, 3, 9 and 27 mV/us, interpolated in log slope,
       below 1 mV/us by the power law of the two slowest
   * - delay against overdrive after RST
     - comparator, steps of 3, 10 and 30 mV
   * - input gain g, share ratio k, offset delta
     - csarray, each half, k and delta from two shares with the plates from
       V_H and from V_L
   * - node capacitance C_X
     - csarray, a 2 fC test charge with S1 closed
   * - phase delays per direction
     - decoder, from the comparator edge to the strobe, S1 opening and
       closing, RST release and the strobe's end
   * - node current I(x)
     - leakage, linear through the currents 3 and 6 mV below V_REF with the
       servo's sinks at their floor
   * - servo: sum's offset, loop crossing
     - cmservo (sum_error_mv, crossing_hz)
   * - servo: difference of the nodes' net currents
     - nodecurrent (diff_pa)
   * - charge error per event
     - noise (.noise, an estimate), k times the plate's kT/C noise and k
       (1 - k) times the series charge noise left when S1 opens
   * - V_H, V_L
     - the bench's mid level V_M plus and minus V_STEP/2

The SNDR reconstructs the input at 51.2 kS/s by four-point Lagrange
interpolation through the levels the events crossed, code minus direction
times (1 - W/2) in LSB with W the model's window in steps. A 4096-point
record from 2 ms after a start at the sine's zero crossing is windowed by a
4-term Blackman-Harris window. The signal is the fundamental's bin plus and
minus four, DC and its four bins are left out, and every other bin up to
Nyquist counts as noise and distortion. 1.1 kHz and 10.5 kHz fall on bins
88 and 840. The event times are the model's exact ones, not the logic's 10 MHz
records, whose 100 ns interval counts and latency of 2 to 6 clock periods
after the strobe make a reconstruction from them miss the 42 dB stretch row
at 10.5 kHz.

8.2 Figures
-----------

The table gives the model's figures. Each run starts at the centre of a
window found from a DEC and two INC on a 1 mV/us approach, except the SNDR
records, which start from the reset. The cases are the plan review's (doc/
design_review.rst). Figures come from the model and modelcases benches of
the clean-clone CI run of commit 411566a, on the extracted core, with the
node-sum servo in the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt / slow / fast
   * - event time against the transistor triangle, largest difference
     - 50 ns
     - 67.1 / 63.2 / 61.4 ns (not met)
   * - SNDR, 1.1 kHz full scale
     - 44 dB (48 dB stretch)
     - 55.5 / 52.9 / 54.5 dB
   * - SNDR, 10.5 kHz full scale
     - 42 dB (stretch)
     - 45.9 / 45.4 / 45.5 dB
   * - SNDR, 1.1 kHz, no charge noise
     -
     - 59.9 / 56.1 / 65.3 dB
   * - SNDR, 1.1 kHz, worst and mean of ten noise seeds
     - 44 dB
     - 52.3 and 54.2 / 52.2 and 53.0 / 52.8 and 54.8 dB
   * - SNDR, 1.1 kHz, node current raised by half
     - 44 dB
     - 56.0 / 53.2 / 54.5 dB
   * - SNDR, 112.5 Hz full scale
     - 44 dB
     - 68.5 / 63.7 / 66.1 dB
   * - code after ten 1.1 kHz cycles, thresholds 6 mV apart
     - 0
     - -161 / -158 / -165 (not met)
   * - code after five sawtooth cycles, 1 mV/us up, 20 mV/us down
     - 0
     - 16 / 19 / 14 (not met)
   * - events while held 8 ms at the window centre
     - 0
     - 0 / 0 / 0
   * - code after 10 LSB up at 0.2 LSB/ms and back at 20 mV/us
     - 0
     - 0 / 1 / -9 (not met at slow and fast)
   * - codes spanned from a reset at -740 mV to +740 mV
     - 132 to 148
     - 135 / 137 / 134
   * - code after that sweep and back
     - 0
     - 2 / 2 / 1 (not met)
   * - charge error per event and node, 1 sigma (estimate)
     -
     - 24.9 / 22.4 / 29.5 uV
   * - node time constant C_X / G, shortest of the two nodes
     -
     - 20.5 / 66.0 / 2.3 ms
   * - slowest input that reaches a window edge, W / (2 g tau)
     -
     - 0.43 / 0.13 / 3.9 mV/ms

With the node sum held by the servo the 1.1 kHz SNDR holds above 52 dB at
every corner, a held input gives no event in 8 ms, and the 112.5 Hz sine
converts. The slow excursion still misses at fast: the node conductance,
which the servo leaves alone because it acts on X_P - X_N as well, pulls
X_P - X_N back towards the window centre before the slow climb reaches an
edge, so the climb gives no event and the fast return then counts ten. The
model takes the conductance from the leakage bench, with the servo's sinks
at their floor (0.49 nS a node at fast), against 0.18 nS from the
nodecurrent bench with the servo working, so the model's figure at fast is
on the pessimistic side.

The code walks by one or two codes after a full-scale sweep up and down at
20 mV/us, at every corner. The halves' share ratios differ on the drawn
array, so the node sum settles higher in up events than in down events, and
the down steps come out larger. The recorded full-scale sweep on the
transistors ends one code high for the same reason (section 4). The model's
event times part from the transistors' by more than 50 ns with the servo in
the core: the model's window is 1.63 steps at fast against the transistors'
1.70, so it misses part of the servo's load on the nodes.

8.3 What the model leaves out
-----------------------------

The transistors show the effects below, which the model does not carry.

* The sensor pins' kick at each event and the non-firing node's overshoot
  past its threshold while RST is held. The model's input is the sensor
  source, and each node goes straight to its shared level.
* The comparator's kickback onto node X, other than what the array bench's
  offset delta holds.
* A trip delay that follows the node's slope during the delay. The model
  takes the slope at the crossing, and drops a trip whose node has fallen
  back below the threshold by its trip time.
* The node current's split between node and plate while S1 is open. The node
  takes all of it.
* Supply ripple, the bias settling after start-up and the decoder's delays
  against the comparator's own output edge.
* Mismatch, except the threshold split of the C1 case. The measured
  differences between the halves' g, k and delta are carried.
* Noise other than the charge sampled at each event, whose size is a .noise
  estimate, since ngspice's devices are silent in a transient.

9. Limitations
==============

The items below are known and listed as open in the sign-off.

* The two node sinks of the servo are matched by size alone, about 6 um2
  each, so over mismatch X_P - X_N settles anywhere from -15 to +23 mV at tt
  and -16 to +19 mV at slow (nodecurrent bench over mismatch, CI), past the
  half window of about 9 mV. An untrimmed part's held input then fires and
  walks. Swapping the sinks between the nodes, or a trim, is the next step.
* The servo holds the node sum within 0.3 mV without mismatch, but its sense
  tails' mismatch spreads that by 3.2 mV sigma at tt (nodecurrent bench over
  mismatch, CI), against a budget of 1 mV, which moves the window by about
  0.6 step sigma.
* The node conductance draws X_P - X_N back to the window centre with a
  time constant of about 2.3 ms at fast and 21 ms at tt in the model, so
  inputs slower than about 3.9 mV/ms at fast and 0.43 mV/ms at tt give no
  event (section 8.2). The servo does not remove it, and a thick-oxide input
  pair, beyond the specification's devices, is its remedy.
* Up and down steps scale with the threshold of the comparator that fired, so
  a threshold difference makes the code walk on repeated full-scale cycles,
  by about 16 codes a cycle for 6 mV in the model (section 8.2). Without
  mismatch, the recorded full-scale sweep at tt still ends one code high,
  and the model one or two codes high, because the halves' share ratios
  differ and the node sum settles higher in up events than in down events.
* The step grows with the input slope through the loop delay, so a slow rise
  and a fast fall of many levels end off by a few codes, about three a
  full-scale sawtooth cycle of 1 mV/us up and 20 mV/us down in the model
  (section 8.2).
* The comparator's trip on a 9 mV/us ramp is 107 ns at tt, over the budget
  of 80 ns.
* The bias follows the MOS corner with its resistors, and where the two
  corners part the decoder's strobe, its RST hold and the tail current leave
  their rows (make crossings, outside CI).
* The untrimmed yield of the 24-level triangle over mismatch is 9 of 30
  samples at tt (a record made before the servo and the new bias), because
  the comparators' threshold difference parts the up and down steps. Offset
  calibration at start-up, later work, is needed for an exact count.
