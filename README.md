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

RESULTS_TABLE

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

BENCH_TIMES
