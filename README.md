# Seacross

Seacross is a level-crossing ADC for a slow differential on-die sensor, built
at transistor level in IHP SG13G2 (sg13_lv devices, cap_cmim, rhigh and rppd).
Each input half is AC-coupled onto a floating node X. When a node reaches the
fixed reference V_REF, its comparator fires, and a charge-sharing step of plus
or minus one LSB moves both nodes back, so the comparator inputs never leave
V_REF. A transistor-level decoder sequences the switches and emits INC and DEC
strobes (EV_UP, EV_DN). A real-number SystemVerilog model of the core
(model/) takes its parameters from the block benches at each corner and is
compared with the transistors on the 24-level triangle. The counter and timer
logic (rtl/) turns the strobes into an up/down code and the intervals between
records; it is synthesisable SystemVerilog, placed and routed on the kit's
standard cells through the OpenROAD flow (flow/), and its routed netlist is
simulated at transistor level beside the core for the idle power.

```
 VINP --10k--+--[csarray, P half]-- XP --[comparator]-- INC --+            +-- EV_UP
             |                          (INM = VREF)          +--[decoder]-+
 VINN --10k--+--[csarray, N half]-- XN --[comparator]-- DEC --+  |   |     +-- EV_DN
                  ^  VH, VL                              RST <---+   |
                  +------------ S1, PRE_UP, PRE_DN lines ------------+
 [bias: threshold-referenced + start-up] --> VBP, VBN to the comparators, the servo and the decoder
 XP, XN --[cmservo: node sum held at VH + VL, equal drain-side sinks on both nodes]

 EV_UP, EV_DN --[seacross_logic: Gray counters, synchronisers, code, timer]-- CODE, INTERVAL, VALID, INC, DEC
                  ^ CLK 10 MHz, RST_N
```

## Results

The table below gives every row of the specification that is measured so far,
with the run that made it. The charge-sharing array and the comparators are
drawn (layout/), and every converter and comparator figure comes from their
extracted netlists, with the bias and the decoder as schematics with
estimated wire loads. Model figures come from the real-number model with
the parameters of the block benches at the same corner in the same run, on
the same extracted blocks. Rows not met or not built stand in
signoff/pending. CI is the clean-clone CI run of commit 411566a, which ended
SIGNOFF OPEN with every failed item on the pending list, and SIGNOFF PASS
for the array and the comparator configurations. It also gave the bench
times below. Three figures in one cell are tt / slow / fast.

| row | limit | figure | corners | bench | run |
|---|---|---|---|---|---|
| triangle INC / DEC events | 24 / 24 | 24 / 24 at every corner | every, extracted | triangle | CI |
| triangle code return | 0 | 0 / 0 / 0 | every, extracted | triangle | CI |
| injected step spread | at most 0.2 LSB | 0.0062 / 0.0122 / 0.0065 LSB | every, extracted | triangle | CI |
| mean step at 20 mV/us (project) | 10.0 to 11.2 mV | 10.95 / 10.87 / 11.09 mV | every, extracted | triangle | CI |
| window in steps (project) | 1 to 2 | 1.65 / 1.65 / 1.70 | every, extracted | triangle | CI |
| RST release margin (project) | at least 10 ns | 25.7 / 24.8 / 40.3 ns | every, extracted | triangle | CI |
| full-scale code return | 0 | 1, not met | tt, extracted | fullscale | make fullscale at b44393c |
| full-scale code span | 132 to 148 | 135 | tt, extracted | fullscale | make fullscale at b44393c |
| comparator delay at 10 mV overdrive | at most 80 ns | 44.2 / 49.6 / 48.8 ns | every, extracted | comparator | CI |
| threshold-difference sigma | at most 2 mV | 1.47 mV over 30 samples | tt, extracted | pair | CI |
| events under 25 MHz VDD ripple | 0 | 0 / 0 / 0 | every, extracted | ripple | CI |
| static power, whole IP, logic clocked at 10 MHz | at most 15 uW | 12.76 uW | tt, core extracted, logic routed | idle | CI |
| static power, core alone and logic alone | | 7.82 and 4.93 uW | tt, core extracted, logic routed | idle | CI |
| bias current 20 us after the ramp | at least 100 nA | 206.7 / 195.6 / 198.4 nA | every, 1 us and 1 ms ramps | startup | CI |
| bias settling | at most 20 us | 3.1 / 3.4 / 2.4 us (1 us ramp), 0 (1 ms ramp) | every | startup | CI |
| start-up DEC events after RESET_N (project) | at least 1 | 7 / 8 / 8 | every, extracted | release | CI |
| events 5 to 25 us after RESET_N (project) | 0 | 0 / 0 / 0 | every, extracted | release | CI |
| net current into each node X, servo working (project) | at most 10 pA | 0.002 / 0.002 / 0.002 pA | every, extracted | nodecurrent | CI |
| difference of the nodes' net currents, servo working (project) | within 0.5 pA | 0.004 / 0.004 / 0.003 pA | every, extracted | nodecurrent | CI |
| node sum less V_H + V_L, settled (project) | within 1 mV | 0.23 / 0.32 / 0.18 mV | every, extracted | cmservo | CI |
| phase margin of the node-sum servo (project) | at least 60 degrees | 79.5 / 82.4 / 69.7 degrees | every, extracted | cmservo | CI |
| X_P - X_N at which the net currents balance, over mismatch (project) | within 1.4 mV | -15 to +23 mV (tt) and -16 to +19 mV (slow), not met | tt and slow, 30 samples | nodecurrent | CI |
| node sum's error over mismatch (project) | at most 1 mV sigma | 3.2 mV sigma, not met | tt, 30 samples | nodecurrent | CI |
| inflow into each node over mismatch (project) | above 0 | not shown: 5 of 30 operating points ran away | slow, 30 samples | leakage | CI |
| comparator tail current at fast (project) | at most 2.72 uA | 2.15 uA (2.27 at tt) | fast | tailcurrent | CI |
| comparator offset (project) | within 0.3 mV | 0.002 / 0.006 / -0.002 mV | every, extracted | comparator | CI |
| comparator recovery 0.5 mV below threshold (project) | no event | none at any corner | every, extracted | comparator | CI |
| comparator trip on a 9 mV/us ramp (project) | 80 ns tt, 120 ns | 106.9 / 118.7 / 115.7 ns, not met at tt | every, extracted | comparator | CI |
| decoder gaps (project) | at least 3 ns | 6.0 / 8.0 / 7.3 ns and 6.8 / 6.6 / 12.8 ns | every | decoder | CI |
| RST hold after S1 closes (project) | at least 18 ns | 29.8 / 30.4 / 43.9 ns, 32.3 ns at fast and 1.08 V | every | decoder | CI |
| decoder strobe (project) | 40 to 100 ns | 60.9 / 65.1 / 90.0 ns, 66.1 ns at fast and 1.08 V | every | decoder | CI |
| array held LSB (project) | 10.0 to 11.2 mV | 10.64 / 10.55 / 10.75 mV | every, extracted | csarray | CI |
| DRC and LVS of the array and the comparator | clean, match | clean, match | | csarray, comparator | CI |
| 24-level triangle over mismatch, untrimmed (project) | 24 / 24 events, code return 0, window 1 to 2 | 9 of 30 samples, not met | tt, extracted | triangle | make mismatch at fabe8c5 |
| held input at the window centre (record) | | first event after 156 us, then 187 per ms | fast, extracted | hold | make hold at fabe8c5 |
| SNDR, 1.1 kHz full scale | at least 44 dB (48 stretch) | 55.5 / 52.9 / 54.5 dB | every, model | model | CI |
| SNDR, 10.5 kHz full scale (stretch) | at least 42 dB | 45.9 / 45.4 / 45.5 dB from the model's exact event times, not the logic's records | every, model | model | CI |
| model against transistor event times on the triangle | at most 50 ns | 67.1 / 63.2 / 61.4 ns, not met | every, model and extracted | model | CI |
| SNDR with the node current raised by half (project) | at least 44 dB | 56.0 / 53.2 / 54.5 dB | every, model | modelcases | CI |
| worst SNDR over ten noise seeds (project) | at least 44 dB | 52.3 / 52.2 / 52.8 dB | every, model | modelcases | CI |
| SNDR, 112.5 Hz full scale (project) | at least 44 dB | 68.5 / 63.7 / 66.1 dB | every, model | modelcases | CI |
| code walk over ten 1.1 kHz cycles, thresholds 6 mV apart (project) | 0 | -161 / -158 / -165, not met | every, model | modelcases | CI |
| code walk over five sawtooth cycles, 1 and 20 mV/us (project) | 0 | 16 / 19 / 14, not met | every, model | modelcases | CI |
| events of an input held 8 ms at the window centre (project) | 0 | 0 / 0 / 0 | every, model | modelcases | CI |
| code after 10 LSB up at 0.2 LSB/ms and back (project) | 0 | 0 / 1 / -9, not met at slow and fast | every, model | modelcases | CI |
| codes spanned from a reset at -740 mV to +740 mV (project) | 132 to 148 | 135 / 137 / 134 | every, model | modelcases | CI |
| code after that sweep and back (project) | 0 | 2 / 2 / 1, not met | every, model | modelcases | CI |
| comparator trips the model saw late (project) | 0 | 0 at every corner | every, model | model, modelcases | CI |
| failed checks of the logic's testbench | 0 | 0 in 5890 records | RTL | logic | CI |
| outputs unknown after reset | 0 | 0 on the RTL and on the routed netlist | RTL, routed | logic | CI |
| setup slack of the logic, slow and fast | at least 0 ns | 18.870 ns (18.870 / 19.552) | routed | flow | CI |
| hold slack of the logic, slow and fast | at least 0 ns | 0.088 ns (0.207 / 0.088) | routed | flow | CI |
| derate in the flow's timing | at least 5 % | 5 % | routed | flow | CI |
| violations after detailed routing | 0 | 0 | routed | flow | CI |

The static power is that of the whole IP: the converter core's idle run,
which holds the input where RESET_N found it and fails on any strobe, and
beside it the routed logic at transistor level with its 10 MHz clock running
and no events, over one prescaler period after the 5 us hold (datasheet,
section 7.5). Six planted faults were caught in the CI
run: tests/faults/binary_event_counter.patch (event counters that count and
are read in binary, so a strobe at a clock edge can be taken with some bits
old and some new) by the logic's testbench, tests/faults/no_gap2.patch (S1 closing without the second non-overlap
gap) by the decoder gap row, tests/faults/no_stage2_reset.patch (the
comparator's stage2 clear device with its gate on VDD, in the schematic and
the layout) by the recovery row, tests/faults/clear_gate_on_vdd.patch (the
same slip in the layout alone) by LVS, and
tests/faults/wide_injection_unit.patch (the injection unit drawn at the
specification's 100 fF, forgetting the plate's wiring) by the model's span
row, and tests/faults/wide_node_sink.patch (the servo's XN sink drawn ten
times as wide as its XP sink) by the difference of the nodes' net currents.

Gate current flows into both nodes X, 4.6 / 1.6 / 14.3 pA each with nothing
to sink it, and the common-mode servo (ip/cmservo.sp) now holds their sum at
V_H + V_L with equal sinks on both nodes. With it the model's 1.1 kHz SNDR is
above 52 dB at every corner and a held input gives no event in 8 ms. The
servo's two sinks are matched by size alone, which over mismatch leaves
X_P - X_N anywhere within about 20 mV of the window centre, and that row and
the sum's spread over mismatch stay open. The model's code walks by one or
two codes on a full-scale cycle, because the array's halves share with
slightly different ratios, which is also why the recorded full-scale sweep
on the transistors returns one code high (datasheet, section 8).

The full-scale sweep simulates about 160 us of the converter and takes over an
hour, so it is a recorded run outside CI and its two rows stay on the
pending list. Its recorded run at tt returned one code high, because the sum
of the nodes settles higher on rising sweeps than on falling ones on the drawn
array, and two recorded attempts have not yet closed it (Design failures,
section 4.7). The mismatch record shows the same effect, far larger, from the
comparators' threshold difference: 9 of 30 samples keep exact counts without
an offset trim, which the specification leaves to later work. The catch-up
run at slow gave 1, 2 and 3 events for steps of 1.5, 2.5 and 3.5 LSB, as the
window allows, and the crossings run each block's short bench at the supply,
temperature and passive crossings.
doc/records/ keeps these records.

## Sign-off

The project is judged by the machine's `signoff` command, which the project
needs and does not contain. It has three configurations. signoff/seacross.toml
runs every converter and block bench at the corners of the locked limits, with
the array and the comparators simulated from their extracted layouts. Its
model and modelcases benches are commands (benches/model.py) that rerun the
block benches of their corner and write the model's parameters from them. The
model bench adds the transistor triangle and runs the model on the
triangle's own input and on the specification's sines, and modelcases runs
the plan review's long cases. The cases are a bench of their own so that the
planted array fault, which reruns its row at every corner, need not rerun the
12-minute transistor triangle.
signoff/csarray.toml and signoff/comparator.toml are the drawn blocks' own
configurations, with DRC, LVS, extraction and one row on each block alone.
`signoff run` prints a verdict as its last line. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending, which CI prints.

Tools used from the machine: `signoff`, ngspice 45 with the kit's OSDI models,
KLayout (PCells, DRC), Magic and Netgen (extraction and LVS, through
`signoff`), Verilator 5 (the model and the logic's testbench), Icarus
Verilog 13 (the logic's reset test), Yosys and OpenROAD through the
OpenROAD flow scripts in `$FLOW_HOME` (platform ihp-sg13g2; its `make lvs`
fails as installed and is not called), the IHP SG13G2 kit 0.3.0 under
`$PDK_ROOT`, GNU make and Python 3 with pytest and NumPy (installed by
`.ci/run`).

## Use

Two commands cover the usual work. The first runs the converter on the
24-level triangle at the typical corner and prints its events, the second is
the test command that CI runs.

```
make triangle          # triangle at tt: inc_events, dec_events, code_return, step spread
make check             # unit tests, layouts, the logic's flow, signoff run on every configuration, the pending list
```

One bench at one corner runs with `make sim BENCH=comparator CORNER=slow`,
`make layout` draws the array and the comparator into build/gds/, and
`make logic` takes the counter and timer through the flow and leaves its
routed netlist in build/logic/, which the idle bench and the reset test
read. The
recorded runs, which CI does not run, are `make fullscale` (tt),
`make catchup` (slow), `make hold` (fast), `make crossings` (each block's
short bench at the supply, temperature and passive crossings) and
`make mismatch` (the triangle on 30 mismatch samples at tt). They use
records/records.toml and write their output to doc/records/.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top netlist seacross.sp |
| rtl/ | the counter and timer logic, synthesisable SystemVerilog |
| flow/ | the OpenROAD flow's design configuration, constraints and report scripts for the logic |
| model/ | the real-number SystemVerilog model of the core, its testbench, and the SNDR measurement |
| layout/ | KLayout scripts that draw the array and the comparator from the kit's PCells |
| benches/ | ngspice testbenches, their shared includes, events.py, which measures the converter runs, model.py, the model bench, cmservo.py, the servo's settling and loop bench, the logic's testbenches (logic.py), the flow script (flow.py) and the idle bench (idle.py) |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| records/ | the configuration of the recorded runs outside CI |
| tests/ | unit tests of the measurement, test cases, planted faults |
| doc/ | datasheet, plan review, design failures, records and plots |

## Bench run times

The table gives the wall time of each run in the clean-clone CI run of commit
411566a on 8 cores, with nothing else running on the machine, read from the
first and last file that each run wrote in its folder.

| bench | runs | wall time a run | sum |
|---|---|---|---|
| model | 3 corners | 12.9 to 13.2 min | 39.3 min |
| triangle | 3 corners | 10.3 to 10.8 min | 31.8 min |
| idle | tt, core and logic side by side | 20.1 min | 20.1 min |
| release | 3 corners | 6.1 to 6.3 min | 18.6 min |
| ripple | 3 corners | 6.1 to 6.3 min | 18.5 min |
| modelcases | 3 corners | 2.7 to 2.8 min | 8.2 min |
| leakage | 30 samples at slow | about 16 s | 8.2 min |
| comparator | 3 corners | 1.2 to 1.4 min | 3.9 min |
| flow | once | 2.6 min | 2.6 min |
| nodecurrent | 3 corners and 30 samples at tt and at slow | about 2 s | 2.1 min |
| pair | 30 samples at tt | about 4 s | 2.0 min |
| decoder | 3 corners and fast at 1.08 V | 24 to 30 s | 1.6 min |
| cmservo | 3 corners | about 6 s | 0.3 min |
| logic | once | 18 s | 0.3 min |
| startup, tailcurrent | 3 corners, fast | a few seconds | 0.1 min |
| planted faults | 5 in seacross, 1 in comparator | | 9.1 min of wall time |
| csarray and comparator configurations | DRC, LVS, extraction, block bench | | about 1 min of wall time |

The CI run of 411566a took 37.0 minutes of wall time against the 45 allowed
and the 30 aimed at, and its bench run times add up to 158 minutes. The
clean-clone CI run of commit 185e999, with the same benches, took 51.3
minutes on a slower host, over the 45 allowed, and its bench run times add up
to 257 minutes (triangle 17.2 to 18.5 minutes a corner). The
node-sum servo added 47 devices to the core, and the converter benches ran
1.5 to 1.7 times as long as in the clean-clone CI run of commit 1f49dfd
(triangle 10.3 to 10.8 minutes a corner against 6.0 to 6.2). The model bench
reruns the block benches and the transistor triangle at each corner and is
the longest bench in all, and the idle bench is the longest single run: the
routed logic has 4432 devices, and its 7.3 us transient takes about 20
minutes with the step held to 0.2 ns for 2 ns after each clock edge (Design
failures, section 6.4). Every converter deck caps the step at 0.2 ns (Design
failures, section 4.2). The servo's own benches need no cap, because no
event fires in them. The converter benches start from the operating point
with the supply up and release RESET_N after 0.5 us, except the release
bench, which ramps the supply from 0 V. The triangle simulates 40 to 42 us:
start-up events, the two approaches at 1 mV/us that its window row is
measured on, and the 24-level triangle at 20 mV/us, which alone takes 27 us.
Its 10-minute budget stands in signoff/pending.
