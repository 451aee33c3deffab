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
                  +------------------- S1, S2P..S3N phases ----------+
 [bias: beta multiplier + start-up] --> VBP, VBN to both comparators and the decoder
```

## Results

The table below gives every row of the specification that is measured so far,
from the run named beside it. All figures are schematic (transistors with
estimated wire and plate loads), none is extracted, and none comes from the
model, which does not exist yet. Rows not met or not built stand in
signoff/pending.

The runs are the clean-clone CI runs of commit 9e18405 (CI) and of commit
ae4e16f (CI2), which gave the same figures for every bench that both ran.
Three figures in one cell are tt / slow / fast.

| row | limit | figure | corners | bench | run |
|---|---|---|---|---|---|
| triangle INC / DEC events | 24 / 24 | 24 / 24 at tt and fast, slow stopped in ngspice | every | triangle | CI |
| triangle code return | 0 | 0 at tt and fast, slow stopped in ngspice | every | triangle | CI |
| injected step spread | at most 0.2 LSB | 0.0055 / stopped / 0.0061 LSB | every | triangle | CI |
| mean step at 20 mV/us (project) | 10.0 to 11.2 mV | 10.95 / stopped / 10.91 mV | every | triangle | CI |
| window in steps (project) | 1 to 2 | 1.64 / stopped / 1.42 | every | triangle | CI |
| full-scale code return and span | 0, 132 to 148 | not measured, the run exceeds 30 minutes | tt | fullscale | CI |
| comparator delay at 10 mV overdrive | at most 80 ns | 44.5 / 57.8 / 39.7 ns | every | comparator | CI |
| threshold-difference sigma | at most 2 mV | 1.66 mV over 30 samples | tt | pair | CI |
| events under 25 MHz VDD ripple | 0 | 0 / 0 / 0 | every | ripple | CI |
| static power, core alone | at most 15 uW | 6.99 uW | tt | idle | CI |
| bias current 20 us after the ramp | at least 100 nA | 203.6 / 133.7 / 393.5 nA | every, 1 us and 1 ms ramps | startup | CI2 |
| bias settling | at most 20 us | 3.5 / 4.4 / 2.5 us (1 us ramp), 0 (1 ms ramp) | every | startup | CI2 |
| start-up DEC events after RESET_N (project) | at least 1 | 7 / 7 / 7 | every | release | CI2 |
| events 5 to 25 us after RESET_N (project) | 0 | 0 / 0 / 0 | every | release | CI2 |
| comparator offset (project) | within 0.3 mV | 0.004 / -0.021 / 0.010 mV | every | comparator | CI |
| comparator trip on a 9 mV/us ramp (project) | 80 ns tt, 120 ns | 105.8 / 155.2 / 81.6 ns, not met | every | comparator | CI |
| decoder gaps (project) | at least 3 ns | 6.0 / 8.3 / 4.7 ns and 6.4 / 8.3 / 5.1 ns | every | decoder | CI |
| decoder strobe (project) | 40 to 100 ns | 64.5 / 72.7 / 52.6 ns | every | decoder | CI |
| SNDR, model agreement, logic, flow | | not built | | | |

The static power covers the converter core alone, because the counter and
timer logic does not exist yet. The planted fault (tests/faults/no_gap2.patch,
S1 closing without the second non-overlap gap) is caught by the decoder gap
row in the CI run.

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
The catch-up and hold records, which CI does not run, are `make catchup`
(slow corner) and `make hold` (fast corner), and their results are kept in
doc/records/.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top netlist seacross.sp |
| benches/ | ngspice testbenches, their shared includes, and events.py, which measures the converter runs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement, test cases, planted faults |
| doc/ | datasheet, plan review, design failures, records and plots |

## Bench run times

Wall times of one run at one corner on this machine, from the sign-off run
named in the results table.

| bench | wall time |
|---|---|
| triangle | 28 min at tt, 26 min at fast (stopped after 8 min at slow) |
| fullscale | stopped at the 30-minute limit |
| ripple | 11 to 12 min |
| idle | 7 min |
| release | about 8 min |
| decoder | 3 min |
| comparator | 45 s |
| pair | 6 s a sample, 30 samples |
| startup | a few seconds |

The whole CI run of commit ae4e16f took 37 minutes on 8 cores, most of it the
triangle and the time-out of the full-scale sweep. The converter runs need
tight ngspice tolerances, which make them slow.
