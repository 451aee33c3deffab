=================
Recorded runs
=================

The runs below are too long for CI. Each file in this folder holds what the
run printed. The commit is the one the run was made from, and later commits
change none of the circuits these runs simulate unless the table says so.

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
     - 4dd1e26
     - 68 min
     - 135 INC and 135 DEC events, code return 0, span 135 (rows met)
   * - catchup.txt
     - signoff sim signoff/seacross.toml catchup --corner slow
     - slow
     - 1e92cf0
     - 20 min
     - 1, 2 and 3 INC events for steps of 1.5, 2.5 and 3.5 LSB from the
       window centre, the counts the window allows
   * - hold.txt
     - signoff sim signoff/seacross.toml hold --corner fast
     - fast
     - 1e92cf0
     - 77 min
     - 59 pA into each node X, first event 58 us into the hold, then INC and
       DEC in pairs at 516 events per ms
   * - fault_no_gap2_triangle.txt
     - signoff sim signoff/seacross.toml triangle --corner tt, with
       tests/faults/no_gap2.patch applied
     - tt
     - 4dd1e26
     - 21 min
     - every triangle row met, so the triangle does not catch the missing
       second gap

The catch-up and hold runs were made before those benches moved to
records/records.toml, with the same decks. The hold waveform was measured
again with events.py hold at the commit of this index, which adds the time
to the first event and the rate after it to the event count. Between 1e92cf0
and the commit of this index the converter runs changed only in the supply
ripple source, which is 0 V outside the ripple bench, and in the idle bench.
