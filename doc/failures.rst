===============
Design failures
===============

Each note gives a failure met while designing, its cause and the fix. The run
that showed it is named where it matters.

1. Bias
=======

1.1 Current spread with rhigh alone
-----------------------------------

With the whole degeneration in rhigh the reference current was 500 nA at the
fast corner and 122 nA at the slow corner (startup bench). rhigh's negative
temperature coefficient adds to the PTAT rise of the beta multiplier, on top of
its sheet-resistance corners. Half of the resistance is now rppd, whose
temperature coefficient is near zero, which gives 394 nA and 134 nA.

1.2 Reading mirror at the supply
--------------------------------

A unit NMOS mirror with its drain at VDD read 264 nA while the diode carried
193 nA at tt, because the long unit still shows drain-induced barrier
lowering. The startup bench holds the reading mirror at a quarter of VDD, near
the diode's own drain voltage. Consumers of VBN must expect the same rise with
drain voltage.

1.3 MIM capacitors named as capacitors
--------------------------------------

cap_cmim is a subcircuit, so an instance named c... fails in plain ngspice
with an unknown parameter. Every MIM instance is named x....

1.4 Beta multiplier's current doubled at fast
---------------------------------------------

The beta multiplier's PTAT current over a falling resistor gave 1.93 times its
tt current at fast (393.5 against 203.6 nA, startup bench), and the
comparator's input devices ran at 2.1 uA against 1.1 uA. Their gate current
into node X follows the device current, which doubled the node current at
fast. The bias is now threshold-referenced: a follower holds the resistor at
the gate voltage of the unit that defines VBN, and VBN falls by about a third
from tt to fast as the rhigh and rppd string nearly does. The comparator tail
is 2.27 / 2.16 / 2.15 uA at tt / slow / fast (tailcurrent bench, runs outside
CI, and 2.15 uA at fast in the clean-clone CI run of commit 411566a), and
the node current at fast fell from 20.7 to 12.6 pA without the servo (a
node-current run outside CI).

1.5 Kick on VBP latched the threshold-referenced core
-----------------------------------------------------

The first start-up of the new core pulled VBP towards VSS as the old one did,
but VBP is also the follower's drain, so the core sat at about 3 nA with VBP
at VBN for 20 us at slow, and settling took 21.4 us against 20. The kick now
lifts the follower's gate through a source follower from VDD, which turns off
once the kick clears.

1.6 Follower loop with 30 to 38 degrees of margin
-------------------------------------------------

The follower loop has poles at the follower's gate and at VBN, which carries
600 fF of decoupling and the delay cells' gates, within about a factor of two
of each other. A 730 fF MIM capacitor on the follower's gate makes it the
dominant pole, for 65 / 63 / 74 degrees at tt / slow / fast in an .ac run
with the loop opened at that gate (a scratch run outside CI).

1.7 Decoder strobe of 99 ns at fast with a flat current
-------------------------------------------------------

With equal currents on VBP and VBN the decoder's strobe reached 99.2 ns at
fast, because its delay cells ramp down from VDD, a longer way at 1.32 V, and
the old current's doubling at fast had hidden that. The mirror that feeds the
VBN unit is now 1.2 units wide, and the strobe is 90.0 ns at fast (decoder
bench). A first rppd share left the slow ramp trip at 120.26 ns against 120,
and a larger share gives 118.7 ns.

2. Comparator
=============

2.1 Delay of 125 ns
-------------------

The first cut had a W=1.5 um L=16 um mirror and a 1.2 uA tail. Its slow mirror
pole had to reverse the current difference before stage1 could rise, so the
delay at 10 mV overdrive was 125 ns. A W=2 um L=9 um mirror and a 2.2 uA tail
bring it to 44 ns at tt (comparator bench).

2.2 Slow trip on a ramp
-----------------------

At the natural first-stage gain of about 85 the trip on a 9 mV/us ramp took 115
to 135 ns, set by the first stage's time constant. A long triode NMOS between
stage1 and the mirror node holds the gain near 15 and carries no current at the
trip point. The trip is still 106 ns at tt and 155 ns at slow against budgets of
80 ns and 120 ns (comparator bench). Three recorded attempts traded it against
matching:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Ramp trip tt / slow (ns)
     - Other result
   * - 1
     - short PMOS replica devices
     - 76 / 109
     - pair sigma 3.05 mV, over the 2 mV row
   * - 2
     - long PMOS current copies, separate third stage on VBN
     - 91 / 143
     - offset -0.69 mV at fast
   * - 3
     - attempt 2 with three second-stage copies
     - 85 / 133
     - offset -0.69 mV at fast
   * - kept
     - third stage from replica copies
     - 106 / 155
     - offsets within 0.02 mV

2.3 Offsets from the later stages
---------------------------------

A fixed-current second stage gave -0.87 mV of offset, and a W=0.3 um device
copying a W=0.15 um replica gave 1.5 mV through the narrow-width effect. The
later stages now take their current from a replica of the mirror, made of
identical unit devices.

2.4 Mirror headroom at fast
---------------------------

A W=1 um L=10 um mirror sat at 0.53 V and left the input pair only 0.07 V of
drain headroom at fast, which gave -0.73 mV of offset. The wider W=2 um mirror
sits near 0.37 V.

2.5 Replica spread
------------------

Minimum-size PMOS replica devices in weak inversion showed about 18 % current
ratio spread, and the pair bench gave a threshold-difference sigma of 3.05 mV.
L=1 um copies bring it to 1.69 mV.

2.6 Input well on the common source
-----------------------------------

With the n-well of the input pair on the common source, as planned, converter
runs stopped in ngspice with a time step too small while a comparator
switched (see 4.2). Moving the well to VDD did not cure that alone, but with a
1 ns maximum step a 14 us converter run took 163 s with the well at VDD and
289 s with the well on the common source, so the pair first shared the n-well
at VDD with the tail device. At the 0.2 ns step cap the difference is gone:
the triangle at tt with the well on the common source ran step for step with
the one with the well at VDD, side by side on the same machine. The well is
back on the common source, which takes the gate-to-bulk part out of the gate
current into node X.

2.7 Comparator that kept its decision through a reset
-----------------------------------------------------

To cut devices, the reset of stage2 and its inverter were taken out, leaving
RST to hold stage1 at balance and pull stage3 low. The catch-up run at slow
then gave two INC events for a 1.5 LSB step, three for 2.5 LSB and four INC
and a DEC for 3.5 LSB, one more than the window allows each time. Left at its
own balance through the pulse, stage2 kept the last decision, and a node
0.5 mV below the threshold fired again after RST fell (a reset pulse run at
slow and fast). The stage2 reset is back, and the comparator bench now moves
INP from 10 mV above to 0.5 mV below the threshold inside a reset pulse and
fails if OUT rises afterwards. Only the two second-stage drivers were merged
into one device of m=2.

2.8 Node leakage at the fast corner
-----------------------------------

The node-current bench holds both nodes 3 mV below V_REF with the converter
idle and reads the current into each from the operating point. The first
converter took 55 pA into each node at fast: 44 pA of gate current from the
input device and 11 pA from the p+ diffusions of the switches' PMOS halves
(block runs of the comparator and the array at fast). The plan budgets 10 pA.
Three attempts were made.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result at fast
   * - Input pair's n-well on its common source, and each switch PMOS in its own n-well (S1 on its node X, S2 on V_L, S3 on V_H)
     - 28.2 pA into each node, 5.8 pA at tt and 1.7 pA at slow (node-current bench, commit 535a090). The array's part fell from 10.9 to 1.9 pA, the comparator's from 44 to 26 pA. Kept.
   * - Replica of the input device with its well on its source, whose gate current a long NMOS diode copies out of node X
     - The mirror sinks 1.9 nA. An sg13_lv_nmos at zero gate voltage leaks 0.5 nA (0.15/0.13 um) to 2.2 nA (0.15/10 um) at fast with 0.35 V across it, far above the 20 to 30 pA that it must copy, so the diode never reaches a positive gate voltage. Not kept.
   * - Input device reshaped at equal area (12/2.24 um to 48/0.56 um), and at a smaller tail current
     - 24/1.12 um is the minimum at 27 um2 (26 pA; 12/2.24 um gives 34 pA, 48/0.56 um 33 pA). 24/0.75 um gives 22 pA at two thirds of the area, which the matching budget does not allow. Half the tail current gives 13 pA but slows a comparator whose ramp trip already misses its budget. Not kept.

On the extracted core the node-current bench gives 20.9 pA at fast, 4.5 pA
at tt and 1.4 pA at slow (clean-clone CI run of commit 6f16f71), because the
drawn input pair's diffusions differ from the schematic's estimate. The row
stays open at fast. A gate-current sink that works at fast needs
a device that is held below its threshold by a loop, for example a PMOS from
node X to ground whose gate a slow amplifier sets so that a replica's gate
node sits at V_REF, and that loop needs its own stability and start-up work.
A thick-oxide input pair, which has no gate tunnelling in the kit, lies
outside the sg13_lv devices that the specification names.

Note that the off-state NMOS halves of S2 and S3 leak about 0.3 nA each at
fast, from V_H into plate A and from plate A into V_L. They cancel while the
plate sits at the mid level of V_H and V_L, which is where node X sits at
the centre of the window, and away from it the difference pulls the node
back towards the mid level, with a time constant estimated at about 0.2 s
at fast from the measured off currents.

2.9 Tail drawn short of current
-------------------------------

To cut the extracted comparator from 48 devices to 39, the tail's eleven
2u/4u units were to be drawn as two 11 um fingers of the same total width.
Operating points of the kit's model against eleven copies of the bias unit,
drain at 0.65 to 0.8 V, gave 90 % of the unit current at every corner for
two 11 um fingers and 73 % for one 22 um finger, because the model's current
per micron falls with finger width. The tail is two 12.25 um fingers
(w=24.5u, ng=2), which carry 100 % at tt, 101.3 % at slow and 99.2 % at
fast, and the comparator's delay moved by less than 1 ns at every corner.

3. Decoder
==========

3.1 VBN sag during an event
---------------------------

VBN sagged by 43 mV over each event and the phases came out twice as long,
because the source of each starving device swung whenever its switch closed.
The switch now sits above the starving device, and VBN moves by about 8 mV.

3.2 Delay spread over corners
-----------------------------

Fixed-capacitor delay cells followed the 3 to 1 spread of the bias current, and
the fast-corner gaps fell under 3 ns. Each delay cell now senses its ramp with
an inverter whose trip sits near V_thn. The ramp then travels from VDD down to
V_thn, a distance that shrinks at slow (low VDD, high V_thn) and grows at fast,
which offsets part of the current spread. The first lean decoder gave 1.8 ns
for the first gap and 9.3 ns of precharge at fast (decoder bench), and the gap
and precharge cells were resized to 3 and 2 I_REF units.

3.3 Direction race
------------------

Change was first decoded straight from INC, so an event could start before Up
was valid on a slow input edge. The lean decoder latches the direction in a
NOR latch set by INC and cleared by DEC, which is settled two gates after the
edge and long before the first precharge line rises.

3.4 Reset during a precharge
----------------------------

RESET_N falling during a down precharge closed S1 and opened S3P at the same
gate depth. In the lean decoder RESET_N opens PRE_DN two gates after it falls,
PRE_UP closes one gate later, and S1 closes only once the event latch has
cleared, so neither reference is shorted to the other and no plate is shared
while tied to a reference.

3.5 RST released too early at fast
----------------------------------

The first decoder released RST about 7 ns after S1 closed at the fast corner,
while the non-firing node stays above its threshold for 4 to 7 ns after the
share. Its own hold cell scaled with the bias current. The hold cell of the
lean decoder has a single I_REF unit and gives 22.0 / 24.7 / 29.5 ns at fast /
tt / slow (decoder bench), held by a project row of at least 18 ns.

3.6 Run time set by the decoder
-------------------------------

The first decoder had 198 of the core's 261 transistors, and a converter run
cost about 16 s per simulated microsecond. The lean decoder has 94 devices: an
event latch of two NAND gates, a direction latch of two NOR gates, four delay
cells of five devices and one precharge line per direction that drives the
switches of both halves. With comparators of 21 devices the core has 155.
A converter run still costs about 20 s per simulated microsecond on the CI
machine, measured at 1.8 to 2.3 ms per Newton iteration with two iterations
per 0.2 ns step (release bench and a 2 us start-up run).

3.7 Short phases at fast process and low supply
-----------------------------------------------

The crossings run of the decoder bench at fast process, 100 C and 1.08 V gave
a precharge of 9.0 ns, an RST hold of 16.2 ns and a strobe of 34.1 ns, under
their rows of 10, 18 and 40 ns, and the RST hold at slow process with best-case
passives was 17.8 ns. Each delay cell ramps from VDD down to the sense
inverter's trip, so a low supply shortens every phase while the fast process
raises the current. The precharge capacitor went from 2 to 2.4 um square, the
hold capacitor from 1.5 to 2 um and the first gap's from 1.5 to 1.65 um. The
strobe now spans 40.4 ns at fast process and 1.08 V to 94.9 ns at fast
process with worst-case passives, inside its 40 to 100 ns row, and three
project rows hold the fast corner at 1.08 V.

4. Converter
============

4.1 LSB too large at 20 mV/us
-----------------------------

With a 100 fF MIM as the injection capacitor, the mean step on the triangle at
tt was 11.6 mV, above the 11.2 mV that the full-scale span allows. The 5 fF wire
estimate and the switch junctions on plate A add about 6 % to the shared
charge. The injection MIM is now 94 fF, so plate A holds 100 fF in all.

4.2 Time step too small in converter runs
------------------------------------------

Converter runs stopped in ngspice with a time step too small, mostly while a
comparator's third stage swung through the output inverter's threshold. The
node named in the message was always the first free node of the deck (V_REF,
then V_H or RESET_N once V_REF was tied to its source), so it did not point at
the cause. The following were tried on a 14 us run that stopped at 8.6 us, and
on whole benches.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - 2 pF on each reference, 1 ohm or 10 kOhm source, reference tied to its source
     - stops, same place
   * - trapezoidal integration
     - point-to-point ringing, then stops
   * - reltol 1e-3, vntol 1e-5, abstol 1e-10 or 1e-11, gmin 1e-10 or 1e-15, KLU, pivrel, maxord 2
     - stops, earlier or at the same place
   * - rshunt 1e9
     - completes, but 1 nS from node X to ground drains 0.35 nA, which the converter cannot tolerate
   * - rshunt 1e11 to 1e13
     - stops
   * - ideal resistors in the bias, linear capacitors in the decoder's delay cells, a wider output inverter
     - stops, same place (diagnosis only)
   * - 1 ns maximum step
     - completes that run, but the triangle stopped at every corner and the full-scale sweep at 16 us
   * - reltol 1e-5, or trtol 1, or maxord 1
     - completes that run at 2 to 10 times the run time
   * - abstol 1e-13 with chgtol 1e-16 and itl4 100
     - completes the triangle at tt and fast, about 28 minutes a corner, stops at slow

The cause is the kit's PSP103 model, which has no Newton voltage limiting.
When a large time step lands on a comparator trip and the decoder edges
behind it, an iteration runs away to node voltages of 1e2 V or more, the
junction model takes the square root of a negative number, and the NaN is
kept by every retry. A maximum step of 0.2 ns with Gear integration at the
default tolerances keeps every step small enough. With the lean decoder the
triangle then completes at every corner. A held-input run with a 1 ns maximum
step still stopped at the first event of the hold, 66 us in, at fast.

4.3 Start-up bench with the converter attached
----------------------------------------------

The bias start-up bench first carried the whole converter, so that the 1 ms
ramp was followed by the RESET_N release. At the converter tolerances all six
runs passed the 30-minute limit, and at the default tolerances the runs at tt
and slow stopped in ngspice just after the release. The start-up bench now
holds the bias and its loads alone, and the release bench counts the start-up
events of the whole converter after a 1 us ramp.

4.4 Window moved by an early reset release
-------------------------------------------

Releasing RESET_N at 3 us instead of 4 us, to shorten every converter run,
moved the window measured at slow from 1.71 to 1.96 steps (triangle bench,
window of 18.8 mV and then 21.6 mV), close to the two-step limit. The
start-up DEC events then run while the bias current is still about 40 %
above its final value at slow. A sum of the nodes about 1.2 mV below
V_H + V_L when the window edges are measured accounts for the shift, and
each later event recovers only a tenth of such an error. The per-event
charge at that moment was not measured. The release stays at 4 us,
when the bias is within 10 % at every corner.

4.5 Node current read during a transient
----------------------------------------

The first node-current bench read the current into each node 2 us after
RESET_N rose and gave 32.7 pA at fast for the first converter and -4.7 pA
after the well changes, against 55 pA and 28 pA from the operating point.
The bias still creeps at that time, and about 240 fF of gate capacitance
between node X and the tail turns a creep of 0.1 mV/us into 25 pA of
displacement current. The bench now takes the operating point with the bias
and the event latch started from their running states, and fails if the bias
is not running, the decoder is not idle or a strobe is high.

4.6 Plate capacitance of the drawn array
----------------------------------------

The schematic put 6 fF of wiring and junctions on plate A beside its 94 fF
injection unit. Extraction of the drawn array gave about 8 fF of wiring, and
the held LSB of the array bench rose from 10.2 mV on the schematic without
its estimates to 11.1 mV at tt and 11.19
mV at fast, against the 11.2 mV that the span allows before the slope term
is added. The injection unit is now 7.68 um square (90 fF), which gives
10.54 to 10.73 mV on the extracted array.

4.7 Full-scale code return of one
---------------------------------

The recorded full-scale sweep at tt (make fullscale, commit b44393c, the
extracted array and comparators, V_M of 346.6 mV) gave 135 INC and 134 DEC
events, a code return of 1 against the row's 0, with a span of 135. Its mean
up step was 10.938 mV and its mean down step 10.987 mV, 0.45 % apart, while
a 24-level triangle at tt from the same circuit gave 10.964 and 10.973 mV,
0.08 % apart, and the same window of 1.74 steps. Over 134 down steps the
difference adds up to about 6.6 mV, and the last DEC edge then lies about
5 mV below the end point, where a window of 1.74 steps leaves only 1.4 mV
between that edge and the centre. The earlier schematic sweep (commit
4dd1e26) returned to its start code. Binned by input level in 200 mV bins,
the sweep's up steps lie between 10.93 and 10.97 mV and its down steps
between 10.96 and 10.99 mV, so the split does not come from one part of the
input range but from something that differs between the sweep's 74 us ramps
and the triangle's shorter ones. A half-range variant of the sweep deck
(0 to +740 mV and back at tt, not committed) then gave mean up and down steps
of 10.875 and 10.914 mV, 0.36 % apart, on the extracted core, and 9.816 and
9.813 mV, 0.03 % apart, on the schematics without their wire estimates, both
with a code return of 0. The split therefore comes with the drawn array or
comparators.

The sum X_P + X_N, read from the sweeps' waveform files, settles about
0.4 mV higher on rising sweeps than on falling ones, and each share pulls it
back by only k of its error, so the offset takes about 11 events to build.
That is why long sweeps show the split and a 24-level triangle shows less of
it. The step at the nodes is k times the level difference plus twice the
distance from V_REF down to half the sum, so a sum that differs between the
directions gives steps that differ by the same amount. The attempts, all at
tt on a half-range sweep from -370 to +370 mV (a scratch copy of the sweep
deck, 37 us each way, not committed):

.. list-table::
   :header-rows: 1

   * - Change
     - Mean up and down steps
     - Split
   * - schematics, no wire estimates (reference)
     - 9.816 and 9.813 mV
     - -0.03 %
   * - schematics with the drawn array's P and N differences added as
       capacitors (XP to VSS 5.7 fF more, INN to XN 2.0 fF, plate N to VSS
       0.57 fF, INP to plate N 0.32 fF), a diagnosis
     - 9.848 and 9.885 mV
     - 0.375 %, code return 1
   * - attempt 1, commit bfefb24: each N row wired to the XN spine as the P
       rows are to XP, both spines to the top row, trim stubs of 15 um on XN
       and 4.4 um on plate P, so that each half's k and g match the other
       half's mirrored event within 0.014 % at every corner (array bench)
     - 10.939 and 10.969 mV extracted
     - 0.27 %
   * - a second diagnosis: the couplings of about 7 fF between neighbouring
       switch gate lines taken out of the extracted netlist, schematic
       comparators
     - 10.845 and 10.876 mV
     - 0.29 %
   * - attempt 2: VSS shields drawn between the gate-line pairs, extracted
       core (not kept)
     - 10.942 and 10.973 mV
     - 0.28 %

The full-scale sweep on attempt 1 (signoff sim records/records.toml
fullscale, tt, not kept in doc/records) still gave 135 INC and 134 DEC events,
with steps of 10.935 and 10.975 mV, 0.37 % apart against 0.45 % before. The
input-gain part of the split is gone, since the sum now drifts the same way
in both directions, but the sum still sits 0.39 mV higher on rising sweeps,
as an effective k of the N half about 0.4 % above that of the P half would
make it. The array bench does not show this, because it drives the switch
gates from ideal sources and holds the inputs still. Two suspects are left
untested: a 0.41 fF shortfall of X_P to plate P that was balanced against a
surplus of plate P to VSS, and the 0.32 fF from INP to plate N. The next step
is a bench of a few microseconds that runs INC and DEC events through the
decoder on the extracted array and reads the change of the sum per event.
The row stays open with its best figure, a code return of 1, after two
recorded attempts.

The array bench now also solves each half's k from two shares, with the
plates from V_H and from V_L, which takes out the switch charge that biased
the one-share figures. At tt it gives 0.091840 for the P half and 0.092083
for the N half, 0.26 % apart, at slow 0.092169 and 0.092392 and at fast
0.091126 and 0.091402. With the halves' k apart, the node sum settles at a
different level in up events than in down events, about 0.26 mV higher in
up events at tt, and the down steps come out larger by the same 0.26 %. The
model, which carries these figures and no other difference between the
directions, returns one code high after a full-scale sweep at every corner
(model_reset_return). The split therefore lies in the drawn array's share
ratios, and the N half's injection must come down by about 0.26 %, about
0.25 fF, which the sum-per-event bench is to confirm before the array is
redrawn.

4.8 Hold record cut short
-------------------------

The hold record at fast (make hold, commit b44393c) was lengthened from 200
to 300 us of hold, but the transient's stop time stayed at 260 us, so the run
ended 238 us into the hold and events.py refused the record, as it must. The
stop time is now 340 us and the record is to be run again. Read by hand from
the cut record, each node drifted by 20.9 uV/us over the first 20 us of the
hold, about 21 pA on 1 pF, and events.py, given the record's own end,
found the first event 158 us into the hold and 14 events in the 80 us after
it, 165 per ms. The held-input estimate of the datasheet gives about 0.18 ms
for that current and window. The rerun (make hold, commit fabe8c5) held for
the whole 300 us and gave 20.9 uV/us on each node, the first event 156 us
into the hold and 187 events per ms after it.

4.9 Window set while the bias was still settling
------------------------------------------------

The converter benches released RESET_N 4 us into a run that began with a 1 us
supply ramp, and at tt the bias settles only 3.5 us after VDD passes 90 %, so
the start-up events still ran on a moving bias (section 4.4). When the benches
were changed to start from the operating point with the supply up and RESET_N
released at 0.5 us, the tt triangle on the extracted core gave a window of
1.46 steps instead of 1.62 with the same levels (a single triangle run on the
benches of commit 74d5528 with vm still at 0.3469 V). The settled case is the
one the product sees, because RESET_N must rise once the bias has settled, so
vm was lowered from 0.3469 to 0.3467 V, which widens the window by four times
the change. The slow and fast triangles of commit 74d5528 then gave 1.55 and
1.50 steps. The release bench keeps the supply ramp and the 4 us release.

4.10 Operating point lost at slow
---------------------------------

After the comparator's tail was drawn as two 12.25 um fingers (commit
fabe8c5), the node-current bench's operating point ran away at slow, with
every node voltage NaN after gmin and source stepping, while tt and fast
still converged. The clean-clone CI run of commit bfefb24 showed it as an
error on the node-current rows, which the pending list held open for the
fast corner's figure. The array change alone (commit bfefb24 without the
tail) converged. A nodeset of VDD - 0.28 V on both comparator tails, near
their running level, brings the operating point back at every corner, and
the slow corner reads 1.39 pA into each node again.

5. Model
========

5.1 Input taken before the testbench drove it
---------------------------------------------

The first model runs gave no start-up events with a constant input. The
model's own initial block read the sensor ports at time zero before the
testbench had set them, so it took 0 V as the last input sample, and the
first update after RESET_N rose moved each node by g times 0.6 V. The model
now takes its input sample and slope afresh when RESET_N rises.

5.2 Leakage drift only at input changes
---------------------------------------

The nodes were advanced only when the input changed, so a held input froze
the nodes and a long quiet stretch was integrated in one step, with the
crossing time interpolated over it. A comparator trip then fell 272 ns in the
past. The model now also advances every 50 ns, and a project row counts any
trip that the model schedules in the past (model.late_trips and
modelcases.late_trips).

5.3 Phase processes at time zero
--------------------------------

The decoder's phase processes wake on a change of their event number, and the
simulator woke them once at time zero, which raised EV_DN for good. Each
process now acts only on the number of the event in progress.

5.4 Loop noise read as a voltage difference
-------------------------------------------

The charge that S1 leaves when it opens was first read from the .noise
integral of v(platep) - v(xp) with S1 closed, which gave 1.7 to 1.9 times
kT over the series capacitance. Above about 18 MHz the 10 kOhm source no
longer holds the input plate at AC ground, so node X moves with the plate
and the difference carries noise that no charge stands behind. The noise
bench now takes the plate's noise with S1 closed, less the part of its DC
bias resistors, times the plate capacitance over the series capacitance,
which gives kT/C within 0.1 % on an ideal RC copy.

5.5 Approach event read as a triangle event
-------------------------------------------

The triangle counts events from 10 ns after the INC that ends its 1 mV/us
approach. The model placed that INC 135 ns later than the transistors (a
0.06 mV difference at the node at that slope), where the input already rose
at 20 mV/us, so it stood inside the comparison and set the event-time error
(tt, 135 ns). The comparison now starts 0.3 us into the 20 mV/us rise,
before its first INC, and every event of the rise and the fall is compared.

5.6 Comparator left deaf above its threshold
--------------------------------------------

Some noise seeds gave SNDRs of 17 to 42 dB at slow where the others gave 53
dB, and the 10.5 kHz sine gave 13 to 16 dB at every corner. The records
showed gaps of 0.6 to 0.8 ms with no event while the input swung through
full scale. A node can step past its threshold when an input sample lands
at the same moment as an extrapolated update, by rounding alone, and the
crossing test skipped updates of zero length, so the comparator never saw
the crossing and stayed deaf until the other comparator fired. The test now
runs on every update and takes the slope from the input's own slope when the
update has no length. The seeds then gave 52.2 to 53.8 dB at slow and the
10.5 kHz sine 43 dB (the model of commit 679ab10 on the block and triangle
runs of each corner).

5.7 Input extrapolated past the end of a ramp
---------------------------------------------

Between input samples the model extrapolated the input from the slope of its
last two samples, and a constant input sends no further samples, so after a
ramp ended the model kept extrapolating it. A sweep that stopped at -740 mV
went on giving DEC events for the 20 us that the input was held. The source
now gives the slope of each stretch with its sample, and a held input gives a
slope of zero.

5.8 Array bench without the servo's load
----------------------------------------

With the node-sum servo in the core, the model's event times at fast parted
from the transistor triangle's by 369 ns against a limit of 50 ns (model
bench at fast, a run outside CI). The array bench, which gives the model its
node gain and share ratio, did not load the nodes with the servo's sense
gates, two 4/8 um NMOS a node, so the model's window stayed at 1.48 steps
while the transistors' grew to 1.71. The array bench now carries the servo
as a load.

6. Logic
========

6.1 Timer restarted by a record that no clock took
--------------------------------------------------

The first cut of the counter and timer reported an interval of 1 where the
testbench counted 4 periods, twice in 4000 bursts of strobes 40 ns apart. The
record that restarts the timer was decoded from the synchronised count and
the count last taken, and the free-running prescaler acted on it on every
clock. A strobe within the synchronisers' aperture was resolved as new by
the count's synchroniser and as old by the wake-up synchroniser, so the
event gate closed for one period with the new count already in the
synchroniser, and the timer restarted on that edge with no record. A record
now restarts the timer only on an edge that the event gate passes, and the
testbench ran with no failure on seeds 1 to 3.

6.2 Reset missed at time zero in two-state simulation
-----------------------------------------------------

The first run of the testbench showed the hold flag low during reset and
records inside the hold. Verilator starts every signal at zero, so an
asynchronous reset that is low from time zero has no falling edge, and the
flops behind the synchronised reset never took their reset value. The
testbench is built with --x-initial-edge, which gives the edge from unknown
to zero at time zero. The reset test in Icarus starts from unknown values
and shows no unknown output on the RTL or on the synthesised netlist.

6.3 Logic netlist read with its ports out of order
--------------------------------------------------

The first idle run of the routed logic drew 7 uA from the supply at the
operating point and failed its idle check. The routed netlist lists its
ports in alphabetical order, and the converter wrote the subcircuit's ports
in the order of the netlist's header while the idle deck connected them in
the order of the port table, so the clock drove rst_n and the outputs were
tied to inputs. The converter now writes the ports in an order that the
idle bench gives (clk, rst_n, ev_up, ev_dn, code, interval, valid, inc,
dec) and stops when the two sets of ports differ; the operating-point
current fell to 69 nA in a run of the deck at tt.

6.4 Clock edges of the routed logic at the 0.2 ns step cap
----------------------------------------------------------

The routed logic has about 4400 devices, and a transient of it at the 0.2 ns step
cap that the converter decks use would take over an hour for the 7.3 us that
the idle power needs (5 us of hold after reset, then one prescaler period).
With the step left free between edges, the run stopped at the first falling
clock edge with a time step too small, with the step capped at 10 ns and at
1 ns alike, as the kit's PSP103 has no Newton limiting. The idle deck now
holds the step to 0.2 ns for 2 ns after each clock edge with the breakpoints
of a guide source and leaves it free between edges; a 5 ns hold gave the
same power to 0.01 % over 0.5 to 1.3 us, and KLU cut the run time of a
0.6 us stretch to 56 % of the default solver's with the same time points
(runs of the deck at tt, before commit 1f49dfd, with the reset released at
0.2 us).

6.5 Clock tree that toggled in idle
-----------------------------------

The first idle run of the whole IP (signoff sim of the idle bench at tt on
the work tree that became commit 1f49dfd, before this change) gave
14.69 uW against 15 uW, of which the routed logic drew 7.58 uW with no
event. Only eight flops and the two clock gates sit on the free-running
clock, but the flow's clock tree gave them ten sg13g2_buf_4 buffers, three
of them delay buffers that match the flops' clock latency to that of the
flops behind the clock gates, and all ten toggled on every clock. The tree
is now built of sg13g2_buf_1 with no latency matching, so three buffers
toggle; hold repair added six delay cells on data paths for the skew, the
hold slack at fast fell from 0.111 ns to 0.088 ns, and the logic draws
4.93 uW idle and the whole IP 12.04 uW (clean-clone CI run of commit
1f49dfd).

7. Node-sum servo
=================

7.1 Integrator without a practical zero
---------------------------------------

The first servo integrated the sense current into a capacitor on the sinks'
gate with a series resistor for the zero. The node sum responds to the
sinks' gate at only about 80 rad/s per unit of gain at slow (1.4 pA on
1.1 pF), so a zero below the crossing needs a resistor of some hundreds of
megaohms or a capacitor of some hundreds of picofarads. The proportional
term now acts on the sinks' gates through two gain stages of about 6 each,
and the integrator, a small OTA on the first stage's outputs, trims the
gates' level through one PMOS. Its zero then sits far below the crossing,
and the margin is 79 / 82 / 70 degrees at tt / slow / fast.

7.2 NMOS mirrors out of saturation at fast
------------------------------------------

At fast, 100 C, a long sg13_lv_nmos passes about 25 nA per square at zero
gate voltage, so an NMOS diode at the servo's few nanoamperes stands 20 to
60 mV above VSS, below four thermal voltages. Mirrors and cross-coupled NMOS
loads there lost their ratio and most of their gain, and the first versions
left the sum 9 to 23 mV off at fast with 8 degrees of margin. The loads are
PMOS now, which hold about 0.15 V of gate drive at fast, so the sense pairs
are NMOS.

7.3 Copies 35 % apart at unequal drain voltages
-----------------------------------------------

A 0.5/10 um NMOS at nanoamperes carries 35 % more at 0.9 V of drain than at
0.14 V. An integrator whose two NMOS copies ended at different drain
voltages left the sum 2 to 9 mV off. No NMOS copy is compared with another
in the servo as drawn.

7.4 Floating node in the netlist
--------------------------------

A wire-estimate capacitor was left on a node that a revision had removed, so
every operating point of the servo failed with a singular matrix and fell
back to a transient one, which looked like a loop that would not settle.

7.5 Operating point of the series sinks
---------------------------------------

Each sink is four 0.15/10 um devices in series. An operating point left
their inner nodes near 20 mV, and the sinks then carried 11 pA at tt with
their gates at VSS. A transient moves the inner nodes to about 0.15 V within
a millisecond and the current to well under 1 pA. The servo and
node-current benches therefore take their figures from the end of a
transient, with the nodes held at V_M through bench switches for the
operating point only.

7.6 Node sinks matched by size alone
------------------------------------

X_P - X_N settles at the two sinks' difference current over the node
conductance, and that is the sinks' relative mismatch times about 150 mV.
Each sink is four 0.15/10 um NMOS in series, about 6 um2, which puts
X_P - X_N anywhere from -15 to +23 mV at tt and -16 to +19 mV at slow over
mismatch (nodecurrent bench, 30 samples each, clean-clone CI run of commit
411566a), against a fifth of the half window, 1.4 mV. The sinks cannot simply grow: their W/L
must stay near 0.004 for their gates to reach the fast corner's level above
VSS, and at that ratio an area of a few hundred square micrometres takes
dozens of series devices. This is the first attempt on the row
node_offset_mismatch. The next is to swap the two sinks between the nodes
faster than the node's time constant, which needs a slow clock in the
servo, or to trim them.

7.7 Sense tails
---------------

The node sum's error spreads by 3.2 mV sigma over mismatch at tt against a
budget of 1 mV (nodecurrent bench, 28 of 30 samples, clean-clone CI run of
commit 411566a). Each sense pair has a tail of its own, and a pair whose
inputs stand 45 mV apart turns a tail's relative error into about 58 mV of
the sum per unit, so the four 0.3/10 um NMOS tails, about 4.5 % sigma each,
dominate. This is the first attempt on the row servo_sum_sigma. Larger
tails, at the same current density, are next.
