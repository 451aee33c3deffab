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
