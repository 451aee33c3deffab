=================
Recorded runs
=================

The runs below are too long for CI. Each file in this folder holds what the
run printed. The commit is the one the run was made from. Every run
simulates the array and the comparators from their extracted layouts, with
the bias and the decoder as schematics.

.. list-table::
   :header-rows: 1

   * - File
     - Command
     - Corner
     - Commit
     - Wall time
     - Result
   * - fullscale.txt
     - make fullscale
     - tt
     - b44393c
     - 82 min, machine shared
     - 135 INC and 134 DEC events, code return 1 (row missed), span 135
       (row met)
   * - catchup.txt
     - make catchup
     - slow
     - 8d9b684
     - 21 min, machine shared
     - 1, 2 and 3 INC events for steps of 1.5, 2.5 and 3.5 LSB from the
       window centre, the counts the window allows
   * - crossings.txt
     - make crossings
     - ss_cold_high, ff_hot_low, ff_passives_wcs, ss_passives_bcs
     - 411566a
     - 26 min
     - bias, comparator, decoder, tailcurrent, leakage, nodecurrent and
       cmservo benches: the threshold-referenced bias follows the MOS corner
       with its resistors, so where the two part the decoder's strobe
       (108.7 ns with ff devices and wcs passives, 36.7 ns with ss devices
       and bcs passives), the RST hold (17.7 ns with ss and bcs), the tail
       current (3.63 uA with ss and bcs) and the ramp trip (121.4 and
       122.8 ns) leave their rows; the servo's figures hold, and its
       mismatch rows miss as at the CI corners (on the pending list)
   * - hold.txt
     - make hold
     - fast
     - fabe8c5
     - 110 min, machine shared
     - input held at its window centre for 300 us: each node drifts by
       20.9 uV/us (about 23 pA on 1.1 pF), the first event comes 156 us
       into the hold, then 187 events per ms (28 in all)
   * - mismatch_triangle.txt
     - make mismatch
     - tt, 30 fixed-seed samples
     - fabe8c5
     - 113 min on 5 cores, machine shared
     - 24 INC events in every sample, 22 to 25 DEC, code return -1 to 2,
       window 1.003 to 2.056 steps, up and down steps apart by -6.7 % to
       +7.6 %; untrimmed yield 9 of 30 (three record rows missed, on the
       pending list)
   * - fault_no_gap2_triangle.txt
     - signoff sim signoff/seacross.toml triangle --corner tt, with
       tests/faults/no_gap2.patch applied
     - tt
     - 4dd1e26
     - 21 min
     - every triangle row met, so the triangle does not catch the missing
       second gap (schematic core of that commit)

The crossings are slow process at 0 C and 1.32 V, fast process at 100 C and
1.08 V, and fast and slow process at 1.2 V and 27 C with the passives at the
opposite corner (MIM and resistors at wcs with ff devices, at bcs with ss
devices). The first crossings run found the decoder's precharge, RST hold
and strobe too short at fast process and 1.08 V (Design failures, section
3.7). The decoder was mended and three project rows now hold that case in
CI. The file holds the run after the fix. The mid level V_M of the benches
was 346.6 mV for these runs, 346.9 mV from commit 8f4f7f9 and is 346.7 mV
since commit 74d5528, when the converter benches began to start from the
operating point with the supply up (Design failures, section 4.9).

The hold and mismatch records were made before the array's halves were
balanced (commit bfefb24). The hold record replaces a run that stopped before
the end of its hold (Design failures, section 4.8). Its window centre is found
at 5 mV/us, so the window it prints (18.0 mV) is wider than the 1 mV/us
triangle's by the comparators' delay on that slope.