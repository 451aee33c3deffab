* bias.sp
* ============================================================================
* bias.sp -- threshold-referenced current source with start-up
* ============================================================================

.subckt bias VBP VBN VDD VSS

* core
* The reference is VBN over R. VBN falls by about a third from tt to fast
* and rises by a fifth at slow, and R nearly follows it, so the current stays
* within about 5 % of its typical value at slow and fast.
* xm3 is 1.2 units, so a delay-cell unit on VBN carries a fifth more than a
* comparator unit on VBP. The delay cells' ramps start at VDD, and with equal
* currents their strobe reached 99 ns at fast.
xm1    drive    VBN      VSS      VSS  sg13_lv_nmos w=1u    l=4u    ng=1  $ unit, its gate voltage sets the current
xm2    VBP      drive    VBN      VSS  sg13_lv_nmos w=4u    l=1u    ng=1  $ follower, drive from 0.24 V (fast) to 0.60 V (slow)
xm3    drive    VBP      VDD      VDD  sg13_lv_pmos w=2.4u  l=4u    ng=1  $ 1.2 units
xm4    VBP      VBP      VDD      VDD  sg13_lv_pmos w=2u    l=4u    ng=1  $ unit diode, defines VBP

* resistor
* rhigh falls with temperature and process as VBN does, and rppd hardly
* moves, so the share of rppd trims fast against slow.
xrh    VBN      midpoint VSS  rhigh  w=0.5u l=17.1u b=15                    $ 16 x 17.1 um, about 0.92 MOhm
xrp    midpoint VSS      VSS  rppd   w=0.5u l=60u   b=11                    $ 12 x 60 um, about 370 kOhm

* compensation
* The loop from xm1 through xm2 has its second pole at VBN, which carries the
* decoupling and the delay cells' gates, so drive is made the dominant pole.
xcdrive drive    VSS      cap_cmim w=22u l=22u                              $ about 730 fF, 62 degrees of margin or more

* start-up
* A rising VDD lifts kick through its capacitor, and xms1 lifts drive until
* VBN is high enough for xms3 to clear kick. Once kick is low, xms1 sits with
* its gate below its source and leaks next to nothing into drive.
* Note that the kick must not pull VBP down, because VBP is also the drain of
* xm2. The core then sat at 3 nA with VBP at VBN for 20 us at slow.
xms1   VDD      kick     drive    VSS  sg13_lv_nmos w=0.3u  l=2u    ng=1  $ long, weak pull-up of drive
xms2   kick     VDD      VDD      VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ held off, leakage keeper only
xms3   kick     VBN      VSS      VSS  sg13_lv_nmos w=0.15u l=4u    ng=1  $ 0.15 of a unit, clears kick
xckick kick     VDD      cap_cmim w=6u  l=6u

* decoupling
xcdecn VBN      VSS      cap_cmim w=20u l=20u
xcdecp VBP      VDD      cap_cmim w=20u l=20u

* wire estimates
cw_drive    drive    VSS 5f
cw_midpoint midpoint VSS 5f
cw_kick     kick     VSS 5f

.ends bias
