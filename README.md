# Seacross

Seacross is a level-crossing ADC for a slow differential on-die sensor, built
at transistor level in IHP SG13G2 (sg13_lv devices, cap_cmim, rhigh and rppd).
Each input half is AC-coupled onto a floating node X. When a node reaches the
fixed reference V_REF, its comparator fires, and a charge-sharing step of plus
or minus one LSB moves both nodes back, so the comparator inputs never leave
V_REF. A transistor-level decoder sequences the switches and emits INC and DEC
strobes (EV_UP, EV_DN). The counter and timer logic that turns the strobes
into an up/down code and intervals is not built yet.

```
 VINP --10k--+--[csarray, P half]-- XP --[comparator]-- INC --+            +-- EV_UP
             |                          (INM = VREF)          +--[decoder]-+
 VINN --10k--+--[csarray, N half]-- XN --[comparator]-- DEC --+  |   |     +-- EV_DN
                  ^  VH, VL                              RST <---+   |
                  +------------ S1, PRE_UP, PRE_DN lines ------------+
 [bias: beta multiplier + start-up] --> VBP, VBN to both comparators and the decoder
```

## Results

The table below gives every row of the specification that is measured so far,
with the run that made it. All figures are schematic (transistors with
estimated wire and plate loads), none is extracted, and none comes from the
model, which does not exist yet. Rows not met or not built stand in
signoff/pending. CI is the clean-clone CI run of commit 4fcc9e0, which ended
SIGNOFF OPEN with every failed item on the pending list. The clean-clone CI
run of commit f47bb1f, which changed only documents, comments and the
pending list, gave the same figures. Three figures in
one cell are tt / slow / fast.

| row | limit | figure | corners | bench | run |
|---|---|---|---|---|---|
| triangle INC / DEC events | 24 / 24 | 24 / 24 at every corner | every | triangle | CI |
| triangle code return | 0 | 0 / 0 / 0 | every | triangle | CI |
| injected step spread | at most 0.2 LSB | 0.0053 / 0.0055 / 0.0079 LSB | every | triangle | CI |
| mean step at 20 mV/us (project) | 10.0 to 11.2 mV | 10.93 / 10.98 / 10.89 mV | every | triangle | CI |
| window in steps (project) | 1 to 2 | 1.61 / 1.71 / 1.40 | every | triangle | CI |
| full-scale code return and span | 0, 132 to 148 | 0 and 135, met but outside CI | tt | fullscale | make fullscale at 4dd1e26 |
| comparator delay at 10 mV overdrive | at most 80 ns | 44.5 / 57.8 / 39.7 ns | every | comparator | CI |
| threshold-difference sigma | at most 2 mV | 1.52 mV over 30 samples | tt | pair | CI |
| events under 25 MHz VDD ripple | 0 | 0 / 0 / 0 | every | ripple | CI |
| static power, core alone | at most 15 uW | 7.04 uW | tt | idle | CI |
| bias current 20 us after the ramp | at least 100 nA | 203.6 / 133.7 / 393.5 nA | every, 1 us and 1 ms ramps | startup | CI |
| bias settling | at most 20 us | 3.5 / 4.4 / 2.5 us (1 us ramp), 0 (1 ms ramp) | every | startup | CI |
| start-up DEC events after RESET_N (project) | at least 1 | 7 / 7 / 7 | every | release | CI |
| events 5 to 25 us after RESET_N (project) | 0 | 0 / 0 / 0 | every | release | CI |
| comparator offset (project) | within 0.3 mV | 0.004 / -0.021 / 0.011 mV | every | comparator | CI |
| comparator recovery 0.5 mV below threshold (project) | no event | none at any corner | every | comparator | CI |
| comparator trip on a 9 mV/us ramp (project) | 80 ns tt, 120 ns | 105.8 / 155.1 / 81.5 ns, not met | every | comparator | CI |
| decoder gaps (project) | at least 3 ns | 6.1 / 9.9 / 4.0 ns and 7.5 / 9.0 / 7.3 ns | every | decoder | CI |
| RST hold after S1 closes (project) | at least 18 ns | 25.0 / 29.6 / 22.2 ns | every | decoder | CI |
| decoder strobe (project) | 40 to 100 ns | 54.5 / 69.2 / 46.7 ns | every | decoder | CI |
| SNDR, model agreement, logic, flow | | not built | | | |

The static power covers the converter core alone, because the counter and
timer logic does not exist yet. The idle run holds the input where RESET_N
found it and fails on any strobe. The two planted faults were caught in the
CI run: tests/faults/no_gap2.patch (S1 closing without the second
non-overlap gap) by the decoder gap row, and tests/faults/no_stage2_reset.patch
(the comparator's stage2 left out of its reset) by the recovery row. A
triangle with the gap fault applied still meets every triangle row
(doc/records/fault_no_gap2_triangle.txt).

The full-scale sweep simulates about 185 us of the converter and took 68
minutes, so it is a recorded run outside CI and its two rows stay on the
pending list. The catch-up run at slow gave 1, 2 and 3 events for steps of
1.5, 2.5 and 3.5 LSB, as the window allows. The hold run at fast measured
about 59 pA into each node X, which brought the first event 58 us into the
hold and then 516 events per ms. doc/records/ keeps these records.

## Sign-off

The project is judged by the machine's `signoff` command, which the project
needs and does not contain. `signoff run signoff/seacross.toml` runs every
bench at the corners of the locked limits and prints a verdict as its last
line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, signoff/pending, which CI prints.

Tools used from the machine: `signoff`, ngspice 45 with the kit's OSDI models,
the IHP SG13G2 kit 0.3.0 under `$PDK_ROOT`, GNU make and Python 3 with pytest
(installed by `.ci/run`).

## Use

Two commands cover the usual work. The first runs the converter on the
24-level triangle at the typical corner and prints its events, the second is
the test command that CI runs.

```
make triangle          # triangle at tt: inc_events, dec_events, code_return, step spread
make check             # unit tests, signoff run on every configuration, the pending list
```

One bench at one corner runs with `make sim BENCH=comparator CORNER=slow`.
The recorded runs, which CI does not run, are `make fullscale` (tt),
`make catchup` (slow) and `make hold` (fast). They use
records/records.toml and write their output to doc/records/.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top netlist seacross.sp |
| benches/ | ngspice testbenches, their shared includes, and events.py, which measures the converter runs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| records/ | the configuration of the recorded runs outside CI |
| tests/ | unit tests of the measurement, test cases, planted faults |
| doc/ | datasheet, plan review, design failures, records and plots |

## Bench run times

The table gives the wall time of each run in the clean-clone CI run of commit
f47bb1f on 8 cores, with nothing else running on the machine.

| bench | runs | wall time a run | sum |
|---|---|---|---|
| triangle | 3 corners | 18 to 19 min | 55.3 min |
| ripple | 3 corners | 16 to 17 min | 49.6 min |
| release | 3 corners | 8 to 9 min | 24.6 min |
| idle | tt | 2.5 min | 2.5 min |
| comparator | 3 corners | 0.8 min | 2.4 min |
| pair | 30 samples at tt | 4 s | 2.1 min |
| decoder | 3 corners | 0.6 min | 1.8 min |
| startup | 3 corners, 2 ramps | a few seconds | 0.1 min |
| planted faults | 2 rows at 3 corners | | 0.9 min |

The whole CI run took 20 minutes of wall time and 142 minutes of CPU time,
and the bench run times add up to about 139 minutes, within the 150 minutes
that let a 2-core machine finish inside CI's 120-minute limit. The earlier CI
run of commit 4fcc9e0 shared the machine with two recorded runs and took 25
minutes, with bench run times of about 186 minutes. A converter run costs
about 17 to 20 s per simulated microsecond, because every converter deck caps
the step at 0.2 ns (Design failures, section 4.2), and the triangle and ripple
runs spend about 30 of their 57 to 64 simulated microseconds finding the
window centre from two approaches at 1 mV/us.
